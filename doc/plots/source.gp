# ==============================================================================
# source.gp   Efficiency against the generator's source resistance at tt
# ==============================================================================

if (!exists("input") || !exists("output")) {
    print "usage: gnuplot -e \"input='source.csv'; output='source.png'\" source.gp"
    exit status 1
}
if (system(sprintf("test -r '%s' && echo readable", input)) ne "readable") {
    print sprintf("cannot read %s", input)
    exit status 1
}

set datafile separator comma
set datafile columnheaders

# one line a locked point, told apart by its amplitude
efficiency(a) = abs(column("amp") - a) < 1e-6 ? column("efficiency_pct") : NaN

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5 noenhanced
set output output

set xlabel "Source resistance (kOhm)"
set ylabel "Efficiency (%)"
set offsets 0.2, 0.2, 0.2, 0.2
set grid
set key bottom left title "tt, 500 Hz"

plot input using (column("rsrc") / 1000):(efficiency(2.75)) with linespoints pointtype 7 pointsize 0.7 \
         lc rgb "#1f77b4" title "2.75 V peak, 20 kOhm", \
     input using (column("rsrc") / 1000):(efficiency(2.0)) with linespoints pointtype 7 pointsize 0.7 \
         lc rgb "#d62728" title "2.0 V peak, 50 kOhm"
