load "doc/plot_common.gp"
file = sprintf("%s/loadstep/spec/%s/tt_vdd_1.8/%s.dat", data, bench, bench)
set output "doc/loadstep.png"
if (!readable(file)) { print "no data file ", file; exit status 1 }

set multiplot title sprintf("Load step, %s (%s bench)", source, bench)
set lmargin 10
set autoscale xfix

set size 1, 0.62
set origin 0, 0.36
set ylabel "VOUT (V)"
set format x ""
plot file using ($1 * 1e6):2 with lines ls 1 title "VOUT"

set size 1, 0.36
set origin 0, 0
set ylabel "Load (mA)"
set xlabel "Time (us)"
set format x "%g"
set yrange [-0.2:2.2]
set ytics 0, 1, 2
plot file using ($1 * 1e6):($3 * 1e3) with lines ls 2 title "Load current"
unset multiplot
