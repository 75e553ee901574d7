# ==============================================================================
# curves.test   Datasheet curves and tables from run folders
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testing::root measure curves.tcl]

# A signoff sim output folder with one run a dict of params and figures
proc make_runs {label runs} {
    set folder [testing::scratch $label]
    set index 0
    foreach run $runs {
        lassign $run params figures
        set directory [file join $folder spec rectify run$index]
        file mkdir $directory
        set deck ".param amp = 2.75\n.param rload = 20k\n"
        dict for {name value} $params {
            append deck ".param $name=$value\n"
        }
        set stream [open [file join $directory run.sp] w]
        puts -nonewline $stream $deck
        close $stream
        set stream [open [file join $directory post.log] w]
        dict for {name value} $figures {
            puts $stream "$name = $value"
        }
        close $stream
        incr index
    }
    return $folder
}

proc record {args} {
    dict create line test {*}$args
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test curves-param-last "a deck's last .param line sets the value" -body {
    set folder [make_runs param {{{rload 5000} {}}}]
    curves::run_param [file join $folder spec rectify run0 run.sp] rload
} -result 5000.0

test curves-collect "runs come back sorted by their parameter" -body {
    set folder [make_runs collect {
        {{rload 50000} {efficiency_pct 94.0}}
        {{rload 5000} {efficiency_pct 90.5}}
    }]
    curves::collect {rload} {efficiency_pct} 0 [list tt $folder]
} -result {{tt 5000.0 90.5} {tt 50000.0 94.0}}

test curves-collect-missing "a figure that a run does not print fails" -body {
    set folder [make_runs missing {{{rload 5000} {vout_v 2.2}}}]
    curves::collect {rload} {efficiency_pct} 0 [list tt $folder]
} -returnCodes error -match glob -result {*prints no efficiency_pct}

test curves-collect-optional "an optional figure that a run does not print is empty" -body {
    set folder [make_runs optional {{{amp 1.2} {drift_mv 3.1}}}]
    curves::collect {amp} {pulses} 1 [list tt $folder]
} -result {{tt 1.2 {}}}

test curves-collect-twice "two runs at the same parameters fail" -body {
    set folder [make_runs twice {
        {{rload 5000} {efficiency_pct 90.0}}
        {{rload 5000} {efficiency_pct 91.0}}
    }]
    curves::collect {rload} {efficiency_pct} 0 [list tt $folder]
} -returnCodes error -match glob -result {*holds two runs at tt 5000.0}

test curves-collect-empty "a folder without runs fails" -body {
    curves::collect {rload} {efficiency_pct} 0 [list tt [testing::scratch empty]]
} -returnCodes error -match glob -result {no runs in *}

# ------------------------------------------------------------------------------
# Lowest working amplitude
# ------------------------------------------------------------------------------

test curves-lowest "the last working amplitude from the top, and the first below it" -body {
    curves::lowest [list \
        [record corner tt amp_v 2.0 pulses 2 reverse_pct 0.1] \
        [record corner tt amp_v 1.4 pulses 2 reverse_pct 0.5] \
        [record corner tt amp_v 1.8 pulses 2 reverse_pct 1.0] \
        [record corner tt amp_v 1.6 pulses 1 reverse_pct 0.0]] 0.2
} -result {{tt 1.8 0.2 1.6 1 0.0}}

test curves-lowest-reverse "more than 5 % reverse charge does not work" -body {
    curves::lowest [list \
        [record corner tt amp_v 2.0 pulses 2 reverse_pct 0.1] \
        [record corner tt amp_v 1.9 pulses 2 reverse_pct 5.5]] 0.1
} -result {{tt 2.0 0.1 1.9 2 5.5}}

test curves-lowest-nofigure "a point that printed no figure does not work" -body {
    curves::lowest [list \
        [record corner ss_cold amp_v 2.0 pulses 2 reverse_pct 0.1] \
        [record corner ss_cold amp_v 1.9 pulses {} reverse_pct {}]] 0.1
} -result {{ss_cold 2.0 0.1 1.9 {} {}}}

test curves-lowest-all "every point working ends the search at its lowest point" -body {
    curves::lowest [list \
        [record corner tt amp_v 2.0 pulses 2 reverse_pct 0.1] \
        [record corner tt amp_v 1.0 pulses 2 reverse_pct 0.1]] 1.0
} -result {{tt 1.0 1.0 {} {} {}}}

test curves-lowest-top "a corner that fails at its highest amplitude fails" -body {
    curves::lowest [list [record corner tt amp_v 2.0 pulses 3 reverse_pct 0.1]] 0.1
} -returnCodes error -result {tt does not work at its highest amplitude, 2.0 V}

# ------------------------------------------------------------------------------
# Hold time
# ------------------------------------------------------------------------------

test curves-hold-constant "a constant current gives C dV / I" -body {
    lassign [lindex [curves::hold [list \
        [record corner tt vdd 1.6 iq_ua 1.0] \
        [record corner tt vdd 1.9 iq_ua 1.0] \
        [record corner tt vdd 2.2 iq_ua 1.0]] 10e-6 2.2 1.6] 0] corner low high seconds
    list $corner $low $high [format %.6f $seconds]
} -result {tt 1.0 1.0 6.000000}

test curves-hold-trapezoid "the integral of 1 / I is taken by trapezoids" -body {
    set seconds [lindex [curves::hold [list \
        [record corner tt vdd 2.2 iq_ua 2.2] \
        [record corner tt vdd 1.6 iq_ua 1.6] \
        [record corner tt vdd 3.3 iq_ua 9.9]] 10e-6 2.2 1.6] 0 3]
    format %.4f $seconds
} -result 3.2386

test curves-hold-ends "a corner without a point at each end fails" -body {
    curves::hold [list [record corner ff_hot vdd 1.6 iq_ua 1.0] [record corner ff_hot vdd 2.0 iq_ua 1.0]] 10e-6 2.2 1.6
} -returnCodes error -result {ff_hot has no quiescent current at both 1.6 and 2.2 V}

cleanupTests
