load "doc/plot_common.gp"
set output "doc/psrr_5ma.png"
file = sprintf("%s/psrr_5ma/spec/psrr/tt_iload_5m_range_1.0_vdd_1.8/psrr.dat", data)
if (!readable(file)) { print "no data file ", file; exit status 1 }

set title sprintf("Supply rejection, RANGE high, 5 mA, %s", source)
set logscale x
set xrange [100:1e7]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set key bottom left

# the 5 mA rows hold the specification's limits
$limits << EOD
1e3 40
1e5 20
EOD

plot file using 1:(-$2) with lines ls 2 title "5 mA", \
     $limits using 1:2 with points pt 9 ps 1.5 lc rgb "black" title "Limit"
