# ==============================================================================
# rectify.test   Rectifier period reduction
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# The cases are vin = A sin(wt), iin = I sin(wt - lag), out = V + r sin(2wt)
# + D t/T and iout = L + l sin(2wt), measured over their last period.

proc known {name figure} {
    set shape [dict get $cases::rectify $name]
    dict with shape {}
    set omega [expr {2 * $cases::pi / $period}]
    set end $span
    set begin [expr {$span - $period}]

    switch -- $figure {
        efficiency {
            set input [expr {$amplitude * $current * cos($lag) * $period / 2}]

            # integral of t sin(2wt) over the period
            set rate [expr {2 * $omega}]
            set moment [expr {($begin * cos($rate * $begin) - $end * cos($rate * $end)) / $rate
                              + (sin($rate * $end) - sin($rate * $begin)) / ($rate * $rate)}]

            set output [expr {$period * ($out * $load + $ripple * $load_ripple / 2)
                              + $drift / $period * ($load * ($end ** 2 - $begin ** 2) / 2
                                                    + $load_ripple * $moment)}]
            return [expr {100 * $output / $input}]
        }
        reverse {
            # reverse over forward charge: (1 - cos(lag)) / (1 + cos(lag))
            return [expr {100 * tan($lag / 2) ** 2}]
        }
        vout {
            return [expr {$out + $drift * ($begin + $end) / (2 * $period)}]
        }
        drift {
            return [expr {1000 * $drift}]
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set data [testing::load rectify_base {vin iin vout iout gate}]

test rectify-efficiency "efficiency of the base period" -body {
    wave::efficiency $data 2e-3
} -match within -result [list [known rectify_base efficiency] 1e-2]

test rectify-reverse "reverse charge of the base period" -body {
    wave::reverse $data 2e-3
} -match within -result [list [known rectify_base reverse] 5e-4]

test rectify-vout "time-weighted out of the base period" -body {
    wave::average $data vout 2e-3
} -match within -result [list [known rectify_base vout] 2e-5]

test rectify-pulses-two "two turn-ons in the base period" -body {
    wave::gate_falls $data 2e-3
} -result 2

test rectify-drift-base "out does not drift in the base period" -body {
    wave::drift $data vout 2e-3
} -match within -result {0.0 1e-6}

test rectify-pulses-four "four turn-ons, one shallow, a glitch ignored" -body {
    wave::gate_falls [testing::load rectify_four {vin iin vout iout gate}] 2e-3
} -result 4

test rectify-drift-efficiency "efficiency is still known on a drifting out" -body {
    wave::efficiency [testing::load rectify_drift {vin iin vout iout gate}] 2e-3
} -match within -result [list [known rectify_drift efficiency] 1e-2]

test rectify-dead "negative input energy is refused" -body {
    wave::efficiency [testing::load rectify_dead {vin iin vout iout gate}] 2e-3
} -returnCodes error -match glob -result "input energy over the period is not positive*"

# ------------------------------------------------------------------------------
# Several periods
# ------------------------------------------------------------------------------
# A gate held at out with 0.1 ms low pulses at the given times (ms), over
# two 2 ms periods.

proc pulsed {starts} {
    set times {}
    set gates {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 1e-5}]
        set gate 2.0
        foreach start $starts {
            if {$time >= 1e-3 * $start && $time < 1e-3 * ($start + 0.1)} {
                set gate 0.0
            }
        }
        lappend times $time
        lappend gates $gate
    }
    dict create time $times gate $gates vout [lrepeat [llength $times] 2.0]
}

test rectify-range-late "most pulses in the later period" -body {
    wave::pulse_range [pulsed {0.5 2.5 3.0 3.5}] 2e-3 2
} -result {3 1}

test rectify-range-early "most pulses in the earlier period" -body {
    wave::pulse_range [pulsed {0.5 1.0 1.5 2.5}] 2e-3 2
} -result {3 1}

test rectify-range-one "one period counts every pulse" -body {
    wave::pulse_range [pulsed {2.5 3.0 3.5}] 2e-3 1
} -result {3 3}

test rectify-script-halves "two half periods of the base case" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base] 1e-3 2] 0 [list \
        [list efficiency_pct [known rectify_base efficiency] 1e-2] \
        [list reverse_pct    [known rectify_base reverse]    5e-4] \
        [list vout_v         [known rectify_base vout]       2e-5] \
        {pulses 1 0} \
        {pulses_fewest 1 0} \
        {drift_mv 0 1e-6}]
} -result ok

test rectify-script-count "a fractional count of periods fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base] 1e-3 1.5] 1 {
        {Error "PERIODS must be a whole number, got 1.5"}
    }
} -result ok

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test rectify-script-base "script prints every figure of the base period" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base] 2e-3 1] 0 [list \
        [list efficiency_pct [known rectify_base efficiency] 1e-2] \
        [list reverse_pct    [known rectify_base reverse]    5e-4] \
        [list vout_v         [known rectify_base vout]       2e-5] \
        {pulses 2 0} \
        {drift_mv 0 1e-6}]
} -result ok

test rectify-script-four "small drift still gives every figure" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_four] 2e-3 1] 0 [list \
        [list efficiency_pct [known rectify_four efficiency] 1e-2] \
        [list reverse_pct    [known rectify_four reverse]    5e-4] \
        [list vout_v         [known rectify_four vout]       2e-5] \
        {pulses 4 0} \
        [list drift_mv       [known rectify_four drift]      1e-5]]
} -result ok

test rectify-script-drift "a drift of 1 mV leaves no figure" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_drift] 2e-3 1] 0 {
        {drift_mv 1 1e-5}
        {note "out drifted 1.000 mV over the measured period, no figure"}
    }
} -result ok

test rectify-script-sag "a falling out is judged by the size of its drift" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_sag] 2e-3 1] 0 {
        {drift_mv -0.5 1e-5}
        {note "out drifted -0.500 mV over the measured period, no figure"}
    }
} -result ok

test rectify-script-missing "a missing file fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case absent] 2e-3 1] 1 {
        {Error "no waveform file *absent.dat"}
    }
} -result ok

test rectify-script-garbled "a garbled field fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_garbled] 2e-3 1] 1 {
        {Error "*line 23: '1.2.3' is not a number"}
    }
} -result ok

test rectify-script-column "a missing column fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case coldstart_dip] 2e-3 1] 1 {
        {Error "*has no column 'vin'"}
    }
} -result ok

test rectify-script-long "a period longer than the data fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base] 3e-3 1] 1 {
        {Error "period of 0.003 s is longer than the data*"}
    }
} -result ok

test rectify-script-arguments "a missing argument fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base]] 1 {
        {Error "usage: tclsh rectify.tcl FILE PERIOD PERIODS"}
    }
} -result ok

test rectify-script-period "a period with a unit fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base] 2ms 1] 1 {
        {Error "PERIOD must be a number, got '2ms'"}
    }
} -result ok

cleanupTests
