# ==============================================================================
# load.gp   Efficiency and output power against load, one line a corner
# ==============================================================================

if (!exists("input") || !exists("output")) {
    print "usage: gnuplot -e \"input='load.csv'; output='load.png'\" load.gp"
    exit status 1
}
if (system(sprintf("test -r '%s' && echo readable", input)) ne "readable") {
    print sprintf("cannot read %s", input)
    exit status 1
}

set datafile separator comma
set datafile columnheaders

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# A corner's rows stand together in the table, so a value left undefined for
# the other corners breaks no line of its own.

corners = "tt ss_cold ff_hot"
colors = "#1f77b4 #2ca02c #d62728"
efficiency(c) = strcol("corner") eq c ? column("efficiency_pct") : NaN
power_uw(c) = strcol("corner") eq c ? column("vout_v") ** 2 / column("rload") * 1e6 : NaN

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,420 font "sans,10" linewidth 1.5 noenhanced
set output output

set logscale x
set logscale y2
set xlabel "Load (kOhm)"
set ylabel "Efficiency (%)"
set y2label "Output power (uW), dashed"
set ytics nomirror
set y2tics
set autoscale xfix
set offsets graph 0.05, graph 0.05, graph 0.04, graph 0.04
set grid
set key outside bottom center horizontal title "2.75 V peak, 500 Hz, 1 kOhm source"

plot for [k = 1:words(corners)] input using (column("rload") / 1000):(efficiency(word(corners, k))) \
         with linespoints pointtype 7 pointsize 0.7 lc rgb word(colors, k) title word(corners, k), \
     for [k = 1:words(corners)] input using (column("rload") / 1000):(power_uw(word(corners, k))) axes x1y2 \
         with lines dashtype 2 lc rgb word(colors, k) notitle
