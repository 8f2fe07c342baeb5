load "doc/plot_common.gp"
set output "doc/load.png"
set datafile separator ","
file = sprintf("%s/load/spec/values.csv", data)

if (!readable(file)) { print "no data file ", file; exit status 1 }

# the dc bench's regulation_corners row, printed at every load and supply of the sweep
setting(where, name) = (field = "", \
    sum [k = 1:words(where)] (strstrt(word(where, k), name . "=") == 1 ? (field = word(where, k)[strlen(name) + 2:], 0) : 0), \
    field)
wanted(row, where, supply) = row eq "regulation_corners" && real(setting(where, "vdd")) == supply

set title sprintf("Output against load, %s", source)
set xlabel "Load (mA)"
set ylabel "VOUT (V)"
set xrange [0:2]
set key bottom left

# the sweep is gathered into one table, a block for each supply
do for [supply in "1.6 1.8 1.95"] {
    set table $sweep append
    plot file skip 1 using (si(setting(strcol(2), "iload")) * 1e3):3 with table \
        if (wanted(strcol(1), strcol(2), real(supply)))
    unset table
    set print $sweep append
    print ""
    print ""
    unset print
}

set datafile separator whitespace
set format y "%.4f"
plot for [k = 0:2] $sweep index k using 1:2 smooth unique with linespoints ls (k == 0 ? 1 : k == 1 ? 3 : 2) pt 7 ps 0.6 \
    title sprintf("VIN %s V", word("1.6 1.8 1.95", k + 1))
