# ==============================================================================
# efficiency.gp   Efficiency over amplitude and frequency
# ==============================================================================

if (!exists("input") || !exists("output")) {
    print "usage: gnuplot -e \"input='sweep.csv'; output='efficiency.png'\" efficiency.gp"
    exit status 1
}
if (system(sprintf("test -r '%s' && echo readable", input)) ne "readable") {
    print sprintf("cannot read %s", input)
    exit status 1
}

set datafile separator comma
set datafile columnheaders

# ------------------------------------------------------------------------------
# Frequencies
# ------------------------------------------------------------------------------
# The assignment inside note() runs once a row, so stats collects every
# frequency of the table in the order of its first row.

frequencies = " "
note(f) = (strstrt(frequencies, sprintf(" %g ", f)) ? 0 : frequencies = frequencies . sprintf("%g ", f), f)
stats input using (note(column("freq_hz"))) nooutput

# ------------------------------------------------------------------------------
# One block a frequency
# ------------------------------------------------------------------------------
# A filtered point left undefined breaks a line even under smooth, so the
# points of each frequency are copied into a block of their own.

$curves << EOD
EOD
do for [frequency in frequencies] {
    set table $curves append
    plot input using "amp_v":"efficiency_pct" with table if (column("freq_hz") == real(frequency))
    unset table
    set print $curves append
    print ""
    print ""
    unset print
}
set datafile separator whitespace
set datafile nocolumnheaders

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5
set output output

set xlabel "Amplitude (V peak)"
set ylabel "Efficiency (%)"
set grid
set key bottom right title "Frequency"
set offsets 0.05, 0.05, 0.2, 0.2

plot for [index = 1:words(frequencies)] $curves index (index - 1) using 1:2 smooth unique \
         with linespoints pointtype 7 pointsize 0.8 title sprintf("%s Hz", word(frequencies, index))
