set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#d8d8d8"
set key top right box opaque
set border lw 1
set tics nomirror
set style line 1 lc rgb "#1f5fa8" lw 1.5
set style line 2 lc rgb "#c0392b" lw 1.5
set style line 3 lc rgb "#2e8b57" lw 1.5
set style line 4 lc rgb "#7f7f7f" lw 1 dt 2

# si suffixes as signoff writes them in the folder and row names
si(text) = (suffix = text[strlen(text):strlen(text)], \
    suffix eq "m" ? real(text[1:strlen(text) - 1]) * 1e-3 : \
    suffix eq "u" ? real(text[1:strlen(text) - 1]) * 1e-6 : \
    suffix eq "n" ? real(text[1:strlen(text) - 1]) * 1e-9 : real(text))

# gnuplot only warns about a missing data file, so each script checks its inputs first
readable(path) = system(sprintf("test -s '%s' && echo yes", path)) eq "yes"

source = sprintf("tt, extracted core, make plots at %s", run)
