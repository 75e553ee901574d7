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

# The gate-low share of reverse charge that a script prints is the
# procedure's, whose own known answers are below.
proc reverse_on {name period} {
    lindex [wave::reverse_split [testing::load $name {vin iin vout iout gate}] $period] 1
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
# Reverse charge while the switch conducts
# ------------------------------------------------------------------------------
# vin = sin(wt) and iin = sin(wt - 0.4) over one 2 ms period, so reverse
# charge flows just after each zero crossing of vin and is tan(0.2)^2 of the
# forward charge. The gate is low over one quarter period only.

proc lagging {low_from low_to} {
    set period 2e-3
    set omega [expr {2 * $cases::pi / $period}]
    foreach name {time vin iin gate vout} {
        set $name {}
    }
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * $period / 4000}]
        lappend time $t
        lappend vin [expr {sin($omega * $t)}]
        lappend iin [expr {1e-3 * sin($omega * $t - 0.4)}]
        lappend gate [expr {$t >= $low_from && $t < $low_to ? 0.0 : 2.0}]
        lappend vout 2.0
    }
    dict create time $time vin $vin iin $iin gate $gate vout $vout
}

set reverse_all [expr {100 * tan(0.2) ** 2}]

test rectify-reverse-on-first "gate low over the first reverse interval" -body {
    wave::reverse_split [lagging 0 0.5e-3] 2e-3
} -match within2 -result [list $reverse_all [expr {$reverse_all / 2}] 1e-3]

test rectify-reverse-on-second "gate low over the second reverse interval" -body {
    wave::reverse_split [lagging 1e-3 1.5e-3] 2e-3
} -match within2 -result [list $reverse_all [expr {$reverse_all / 2}] 1e-3]

test rectify-reverse-on-none "gate low where the current is forward" -body {
    wave::reverse_split [lagging 0.5e-3 1e-3] 2e-3
} -match within2 -result [list $reverse_all 0.0 1e-3]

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
    testing::expect [testing::run rectify.tcl [testing::case rectify_halves]] 0 [list \
        [list efficiency_pct [known rectify_halves efficiency] 1e-2] \
        [list reverse_pct    [known rectify_halves reverse]    5e-4] \
        [list reverse_on_pct [reverse_on rectify_halves 2e-3]  1e-6] \
        [list vout_v         [known rectify_halves vout]       2e-5] \
        {pulses 1 0} \
        {pulses_fewest 1 0} \
        {drift_mv 0 1e-6}]
} -result ok

test rectify-script-count "a fractional count of periods fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_fraction]] 1 {
        {Error "periods must be a whole number, got 1.5"}
    }
} -result ok

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test rectify-script-base "script prints every figure of the base period" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base]] 0 [list \
        [list efficiency_pct [known rectify_base efficiency] 1e-2] \
        [list reverse_pct    [known rectify_base reverse]    5e-4] \
        [list reverse_on_pct [reverse_on rectify_base 2e-3]  1e-6] \
        [list vout_v         [known rectify_base vout]       2e-5] \
        {pulses 2 0} \
        {drift_mv 0 1e-6}]
} -result ok

test rectify-script-four "small drift still gives every figure" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_four]] 0 [list \
        [list efficiency_pct [known rectify_four efficiency] 1e-2] \
        [list reverse_pct    [known rectify_four reverse]    5e-4] \
        [list reverse_on_pct [reverse_on rectify_four 2e-3]  1e-6] \
        [list vout_v         [known rectify_four vout]       2e-5] \
        {pulses 4 0} \
        [list drift_mv       [known rectify_four drift]      1e-5]]
} -result ok

test rectify-script-drift "a drift of 1 mV leaves no figure" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_drift]] 0 {
        {drift_mv 1 1e-5}
        {note "out drifted 1.000 mV over the measured period, no figure"}
    }
} -result ok

test rectify-script-sag "a falling out is judged by the size of its drift" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_sag]] 0 {
        {drift_mv -0.5 1e-5}
        {note "out drifted -0.500 mV over the measured period, no figure"}
    }
} -result ok

test rectify-script-missing "a missing file fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case absent]] 1 {
        {Error "no waveform file *absent.dat"}
    }
} -result ok

test rectify-script-garbled "a garbled field fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_garbled]] 1 {
        {Error "*line 23: '1.2.3' is not a number"}
    }
} -result ok

test rectify-script-column "a missing column fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case coldstart_dip]] 1 {
        {Error "*has no column 'vin'"}
    }
} -result ok

test rectify-script-long "a period longer than the data fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_long]] 1 {
        {Error "period of 0.003 s is longer than the data*"}
    }
} -result ok

test rectify-script-arguments "a missing argument fails" -body {
    testing::expect [testing::run rectify.tcl] 1 {
        {Error "usage: tclsh rectify.tcl FILE"}
    }
} -result ok

test rectify-script-extra "a period given as an argument fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_base] 2e-3 1] 1 {
        {Error "usage: tclsh rectify.tcl FILE"}
    }
} -result ok

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

test rectify-setting-constant "a constant column gives its value" -body {
    wave::setting [dict create period {2e-3 2e-3 2e-3}] period
} -result 2e-3

test rectify-setting-varied "a column that changes fails" -body {
    wave::setting [dict create period {2e-3 2e-3 1e-3}] period
} -returnCodes error -result "column 'period' is not constant: 2e-3 and 1e-3"

test rectify-setting-negative "a negative period fails" -body {
    wave::setting [dict create period {-2e-3 -2e-3}] period
} -returnCodes error -result "column 'period' must be positive, got -2e-3"

test rectify-script-settings "a file without the period column fails" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_old]] 1 {
        {Error "*has no column 'period'"}
    }
} -result ok

cleanupTests
