load "doc/plot_common.gp"
set output "doc/psrr.png"
file(load) = sprintf("%s/psrr/spec/psrr/tt_iload_%s_vdd_1.8/psrr.dat", data, load)

do for [load in "10u 200u 2m"] {
    if (!readable(file(load))) { print "no data file ", file(load); exit status 1 }
}

set title sprintf("Supply rejection, %s", source)
set logscale x
set xrange [100:1e7]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set key bottom left

# limits of the specification, at 2 mA
$limits << EOD
1e3 40
1e5 20
EOD

plot file("10u") using 1:(-$2) with lines ls 1 title "10 uA", \
     file("200u") using 1:(-$2) with lines ls 3 title "200 uA", \
     file("2m") using 1:(-$2) with lines ls 2 title "2 mA", \
     $limits using 1:2 with points pt 9 ps 1.5 lc rgb "black" title "Limit at 2 mA"
