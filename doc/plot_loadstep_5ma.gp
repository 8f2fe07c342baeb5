load "doc/plot_common.gp"
file = sprintf("%s/loadstep_5ma/spec/loadstep/tt_edge_2.5u_high_5m_range_1.0_vdd_1.8/loadstep.dat", data)
set output "doc/loadstep_5ma.png"
if (!readable(file)) { print "no data file ", file; exit status 1 }

set multiplot title sprintf("Load step, RANGE high, 2.5 us edges, %s", source)
set lmargin 10
set autoscale xfix

set size 1, 0.62
set origin 0, 0.36
set ylabel "VOUT (V)"
set format x ""
set offsets 0, 0, 0.02, 0.02
plot file using ($1 * 1e6):2 with lines ls 1 title "VOUT"

set size 1, 0.36
set origin 0, 0
set offsets 0, 0, 0, 0
set ylabel "Load (mA)"
set xlabel "Time (us)"
set format x "%g"
set yrange [-0.5:5.5]
set ytics 0, 1, 5
plot file using ($1 * 1e6):($3 * 1e3) with lines ls 2 title "Load current"
unset multiplot
