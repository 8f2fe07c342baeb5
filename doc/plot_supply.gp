load "doc/plot_common.gp"
file = sprintf("%s/supply/spec/supply/tt_edge_100n_iload_2m/supply.dat", data)
set output "doc/supply.png"
if (!readable(file)) { print "no data file ", file; exit status 1 }

set multiplot title sprintf("Input step 1.6 V to 1.95 V and back, 100 ns edges, 2 mA, %s", source)
set lmargin 10
set xrange [15:100]

set size 1, 0.62
set origin 0, 0.36
set ylabel "VOUT (V)"
set format x ""
plot file using ($1 * 1e6):2 with lines ls 1 title "VOUT"

set size 1, 0.36
set origin 0, 0
set ylabel "VIN (V)"
set xlabel "Time (us)"
set format x "%g"
set yrange [1.5:2.05]
plot file using ($1 * 1e6):3 with lines ls 2 title "VIN"
unset multiplot
