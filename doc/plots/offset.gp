# ==============================================================================
# offset.gp   Turn-off trip over mismatch samples
# ==============================================================================

if (!exists("input") || !exists("output")) {
    print "usage: gnuplot -e \"input='offset.dat'; output='offset.png'\" offset.gp"
    exit status 1
}
if (system(sprintf("test -r '%s' && echo readable", input)) ne "readable") {
    print sprintf("cannot read %s", input)
    exit status 1
}

set datafile columnheaders

# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------
# The square root of the sample count in bins across six sigma, so 30 and 300
# samples both give a readable histogram.

stats input using "offset_mv" name "offset" nooutput
if (offset_records < 2) {
    print sprintf("%s holds %d samples, at least 2 are needed", input, offset_records)
    exit status 1
}
sigma = offset_ssd > 0 ? offset_ssd : 1
width = 6 * sigma / sqrt(offset_records)
bin(x) = width * floor(x / width) + width / 2

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5
set output output

set xlabel "Turn-off trip offset (mV)"
set ylabel "Samples"
set grid ytics
unset key
set style fill solid 0.6 border lc rgb "#1f77b4"
set boxwidth width
low = offset_min - width < offset_mean - 4.5 * sigma ? offset_min - width : offset_mean - 4.5 * sigma
high = offset_max + width > offset_mean + 4.5 * sigma ? offset_max + width : offset_mean + 4.5 * sigma
set xrange [low:high]
set yrange [0:*]
set offsets 0, 0, 1, 0
set title sprintf("%d samples, mean %.2f mV, sigma %.2f mV", offset_records, offset_mean, offset_ssd) offset 0, 0.8

do for [side = -1:1] {
    place = offset_mean + 3 * side * offset_ssd
    set arrow from place, graph 0 to place, graph 1 nohead dt 2 lc rgb "#d62728"
    set label (side < 0 ? "-3 sigma" : side > 0 ? "+3 sigma" : "mean") at place, graph 1 \
        offset 0, 0.6 center font ",9" textcolor rgb "#d62728"
}

plot input using (bin(column("offset_mv"))):(1) smooth frequency with boxes lc rgb "#1f77b4"
