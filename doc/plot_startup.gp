load "doc/plot_common.gp"
set output "doc/startup.png"
file(load) = sprintf("%s/startup/spec/startup/tt_iload_%s_vdd_1.8/startup.dat", data, load)

do for [load in "10u 2m"] {
    if (!readable(file(load))) { print "no data file ", file(load); exit status 1 }
}

set title sprintf("Start-up from EN, %s", source)
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set xrange [0:45]
set yrange [-0.1:2.0]
set key bottom right

plot file("10u") using ($1 * 1e6):3 with lines ls 4 title "EN", \
     file("10u") using ($1 * 1e6):2 with lines ls 1 title "VOUT, 10 uA", \
     file("2m") using ($1 * 1e6):2 with lines ls 2 title "VOUT, 2 mA"
