# ==============================================================================
# coldstart.gp   Buffer and gate from an empty buffer
# ==============================================================================

if (!exists("input") || !exists("output")) {
    print "usage: gnuplot -e \"input='coldstart.dat'; output='coldstart.png'\" coldstart.gp"
    exit status 1
}
if (system(sprintf("test -r '%s' && echo readable", input)) ne "readable") {
    print sprintf("cannot read %s", input)
    exit status 1
}

set datafile columnheaders
level = 1.6

# ------------------------------------------------------------------------------
# Start time
# ------------------------------------------------------------------------------
# The assignment inside reach() keeps the first time at which out is above
# the level.

start = -1
reach(t, v) = (start < 0 && v >= level ? start = t : 0, t)
stats input using (reach(column("time"), column("vout"))) name "time" nooutput
span = start > 0 && 10 * start < time_max ? 10 * start : time_max

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5
set output output

set xlabel "Time (ms)"
set ylabel "Voltage (V)"
set grid
set key bottom right
set xrange [0:span * 1e3]
set yrange [-0.1:*]
set offsets 0, 0, 0.1, 0
if (start > 0) {
    set arrow from start * 1e3, graph 0 to start * 1e3, graph 1 nohead dt 3 lc rgb "#555555"
    set label sprintf(" start %.2f ms", start * 1e3) at start * 1e3, graph 0.08 left
}

plot input using (column("time") * 1e3):"gate" with lines lc rgb "#ff7f0e" title "gate", \
     input using (column("time") * 1e3):"vout" with lines lc rgb "#2ca02c" title "out", \
     level with lines dt 2 lc rgb "#555555" title sprintf("%.1f V", level)
