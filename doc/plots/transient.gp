# ==============================================================================
# transient.gp   Last rectified period at the typical corner
# ==============================================================================

if (!exists("input") || !exists("output")) {
    print "usage: gnuplot -e \"input='rectify.dat'; output='transient.png'\" transient.gp"
    exit status 1
}
if (system(sprintf("test -r '%s' && echo readable", input)) ne "readable") {
    print sprintf("cannot read %s", input)
    exit status 1
}

set datafile columnheaders

# ------------------------------------------------------------------------------
# Last period
# ------------------------------------------------------------------------------

stats input using "time" name "time" nooutput
stats input using "period" name "period" nooutput
start = time_max - period_max

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5
set output output

set xlabel "Time in the last period (ms)"
set ylabel "Voltage (V)"
set y2label "Input current (mA)"
set xrange [0:period_max * 1e3]
set ytics nomirror
set y2tics
set grid xtics ytics
set key outside top center horizontal maxrows 1

late(t) = t >= start ? (t - start) * 1e3 : NaN

plot input using (late(column("time"))):"vin"  with lines lc rgb "#1f77b4" title "inp - inn", \
     input using (late(column("time"))):"vout" with lines lc rgb "#2ca02c" title "out", \
     input using (late(column("time"))):"gate" with lines lc rgb "#ff7f0e" title "gate", \
     input using (late(column("time"))):(column("iin") * 1e3) axes x1y2 \
         with lines dt 2 lc rgb "#d62728" title "input current"
