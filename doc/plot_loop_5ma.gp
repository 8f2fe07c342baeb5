load "doc/plot_common.gp"
set angles degrees
set output "doc/loop_5ma.png"

# loop gain from the two probe runs, as in plot_loop.gp
gain(vr, vi, ir, ii) = ((vr + {0,1} * vi) - (ir + {0,1} * ii)) / (1 + (ir + {0,1} * ii) - (vr + {0,1} * vi))
magnitude_db(t) = 20 * log10(abs(t))
unwrap(phase) = (step = phase - previous, step = step - 360 * floor(step / 360.0 + 0.5), \
    total = first ? phase : total + step, previous = phase, first = 0, total)

# signoff writes range=1 into the folder name as 1.0
file(load) = sprintf("%s/loop_5ma/spec/loop/tt_iload_%s_range_1.0_vdd_1.8/loop.dat", data, load)

do for [load in "10u 5m"] {
    if (!readable(file(load))) { print "no data file ", file(load); exit status 1 }
}

set multiplot title sprintf("Loop gain, RANGE high, broken at the pass gate, %s", source)
set lmargin 10
set logscale x
set xrange [100:1e9]
set format x ""

set size 1, 0.5
set origin 0, 0.47
set ylabel "Gain (dB)"
plot file("10u") using 1:(magnitude_db(gain($2, $3, $8, $9))) with lines ls 1 title "10 uA", \
     file("5m") using 1:(magnitude_db(gain($2, $3, $8, $9))) with lines ls 2 title "5 mA", \
     0 with lines ls 4 notitle

set size 1, 0.47
set origin 0, 0
set ylabel "Phase (deg)"
set xlabel "Frequency (Hz)"
set format x "%.0s%c"
set yrange [-270:45]
set ytics -270, 45, 45
plot first = 1, previous = 0, total = 0, \
     file("10u") using 1:(unwrap(arg(gain($2, $3, $8, $9)))) with lines ls 1 title "10 uA", \
     first = 1, \
     file("5m") using 1:(unwrap(arg(gain($2, $3, $8, $9)))) with lines ls 2 title "5 mA", \
     -180 with lines ls 4 notitle
unset multiplot
