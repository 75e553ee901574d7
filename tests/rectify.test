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
        forward_on {
            # Every pulse is centred on a peak of vin and holds the gate
            # below out/2 for half_width either side, which carries
            # 2 sin(half_width) cos(lag) of the 1 + cos(lag) of forward
            # charge in a half period.
            lassign [lindex $pulses 0] start end depth
            set half_width [expr {($end - $start) / 2 - $edge / (2 * $depth)}]
            return [expr {100 * 2 * sin($half_width) * cos($lag) / (1 + cos($lag))}]
        }
    }
}

# The gate-low shares of charge that a script prints for the split pulses
# are the procedure's, whose own known answers are below.
proc split_share {name period index} {
    lindex [wave::charge_split [testing::load $name {vin iin vout iout gate}] $period] $index
}

proc reverse_on {name period} {
    split_share $name $period 1
}

proc forward_on {name period} {
    split_share $name $period 2
}

# Expected result is {values tolerance}, for a list of figures
proc within_each {expected actual} {
    lassign $expected values tolerance
    if {[llength $actual] != [llength $values]} {
        return 0
    }
    foreach value $values found $actual {
        if {![testing::within [list $value $tolerance] $found]} {
            return 0
        }
    }
    return 1
}

tcltest::customMatch within_each within_each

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
# Charge while the switch conducts
# ------------------------------------------------------------------------------
# vin = sin(wt) and iin = sin(wt - 0.4) over one 2 ms period, so reverse
# charge flows just after each zero crossing of vin and is tan(0.2)^2 of the
# forward charge. The gate is low over one quarter period only. It sits at
# exactly out/2 on the sample at each edge, so the edges fall on samples.

proc lagging {low_from low_to} {
    set period 2e-3
    set steps 4000
    set omega [expr {2 * $cases::pi / $period}]
    set from [expr {round($low_from / $period * $steps)}]
    set to [expr {round($low_to / $period * $steps)}]
    foreach name {time vin iin gate vout} {
        set $name {}
    }
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * $period / $steps}]
        lappend time $t
        lappend vin [expr {sin($omega * $t)}]
        lappend iin [expr {1e-3 * sin($omega * $t - 0.4)}]
        if {$step == $from || $step == $to} {
            lappend gate 1.0
        } elseif {$step > $from && $step < $to} {
            lappend gate 0.0
        } else {
            lappend gate 2.0
        }
        lappend vout 2.0
    }
    dict create time $time vin $vin iin $iin gate $gate vout $vout
}

# Forward charge is 2 (1 + cos(0.4)) a period. A quarter period from a zero
# crossing of vin holds 1 - sin(0.4) of it, the next quarter sin(0.4) + cos(0.4).
set reverse_all [expr {100 * tan(0.2) ** 2}]
set forward_all [expr {2 * (1 + cos(0.4))}]
set forward_rising [expr {100 * (1 - sin(0.4)) / $forward_all}]
set forward_falling [expr {100 * (sin(0.4) + cos(0.4)) / $forward_all}]

test rectify-reverse-on-first "gate low over the first reverse interval" -body {
    wave::charge_split [lagging 0 0.5e-3] 2e-3
} -match within_each -result [list [list $reverse_all [expr {$reverse_all / 2}] $forward_rising] 1e-3]

test rectify-reverse-on-second "gate low over the second reverse interval" -body {
    wave::charge_split [lagging 1e-3 1.5e-3] 2e-3
} -match within_each -result [list [list $reverse_all [expr {$reverse_all / 2}] $forward_rising] 1e-3]

test rectify-reverse-on-none "gate low where the current is forward" -body {
    wave::charge_split [lagging 0.5e-3 1e-3] 2e-3
} -match within_each -result [list [list $reverse_all 0.0 $forward_falling] 1e-3]

test rectify-forward-on-never "a gate that stays high carries nothing" -body {
    wave::charge_split [lagging 0 0] 2e-3
} -match within_each -result [list [list $reverse_all 0.0 0.0] 1e-3]

# ------------------------------------------------------------------------------
# Forward charge while the switch conducts
# ------------------------------------------------------------------------------
# A first half wave of {ms uA V} rows of time, iin and gate at vin = 2 V and
# out = 2 V, then the same half wave 1 ms later with vin and iin negated. All
# columns are piecewise linear and every gate edge is a repeated time point,
# so trapezoids are exact. Each half wave carries 100 uA ms forward and, in
# its first 0.25 ms, 12.5 uA ms reverse.

proc mirrored {rows} {
    foreach name {time vin iin gate vout} {
        set $name {}
    }
    foreach {shift sign} {0.0 1.0 1e-3 -1.0} {
        foreach row $rows {
            lassign $row ms microamps volts
            lappend time [expr {$shift + 1e-3 * $ms}]
            lappend vin [expr {2.0 * $sign}]
            lappend iin [expr {1e-6 * $microamps * $sign}]
            lappend gate $volts
            lappend vout 2.0
        }
    }
    dict create time $time vin $vin iin $iin gate $gate vout $vout
}

# the current of every half wave, at the given gates
proc half_wave {gates} {
    lmap row {{0 -100} {0.1 -60} {0.1 -60} {0.25 0} {0.5 200} {0.5 200} {0.75 200} {0.75 200} {1 0}} \
         gate $gates {
        list {*}$row $gate
    }
}

test rectify-forward-on-quarter "gate low over the last quarter of forward charge" -body {
    wave::charge_split [mirrored [half_wave {2 2 2 2 2 2 2 0 0}]] 2e-3
} -match within_each -result {{12.5 0.0 25.0} 1e-9}

test rectify-forward-on-half "gate low over the middle half of forward charge" -body {
    wave::charge_split [mirrored [half_wave {2 2 2 2 2 0 0 2 2}]] 2e-3
} -match within_each -result {{12.5 0.0 50.0} 1e-9}

test rectify-forward-on-late "gate low late and into reverse current" -body {
    wave::charge_split [mirrored [half_wave {0 0 2 2 2 0 0 0 0}]] 2e-3
} -match within_each -result {{12.5 8.0 75.0} 1e-9}

test rectify-forward-on-always "a gate held low carries all charge" -body {
    wave::charge_split [mirrored [half_wave {0 0 0 0 0 0 0 0 0}]] 2e-3
} -match within_each -result {{12.5 12.5 100.0} 1e-9}

test rectify-forward-on-high "a gate held at out carries nothing" -body {
    wave::charge_split [mirrored [half_wave {2 2 2 2 2 2 2 2 2}]] 2e-3
} -match within_each -result {{12.5 0.0 0.0} 1e-9}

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
        [list forward_on_pct [known rectify_halves forward_on] 2e-3] \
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
        [list forward_on_pct [known rectify_base forward_on] 2e-3] \
        [list vout_v         [known rectify_base vout]       2e-5] \
        {pulses 2 0} \
        {drift_mv 0 1e-6}]
} -result ok

test rectify-script-four "small drift still gives every figure" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_four]] 0 [list \
        [list efficiency_pct [known rectify_four efficiency] 1e-2] \
        [list reverse_pct    [known rectify_four reverse]    5e-4] \
        [list reverse_on_pct [reverse_on rectify_four 2e-3]  1e-6] \
        [list forward_on_pct [forward_on rectify_four 2e-3]  1e-4] \
        [list vout_v         [known rectify_four vout]       2e-5] \
        {pulses 4 0} \
        [list drift_mv       [known rectify_four drift]      1e-5]]
} -result ok

# rectify_late and rectify_on are the half waves of the forward charge
# cases above, with 70 uA into out, so 80 % of the input energy.
test rectify-script-late "a late gate prints its forward share" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_late]] 0 {
        {efficiency_pct 80 1e-6}
        {reverse_pct 12.5 1e-6}
        {reverse_on_pct 8 1e-6}
        {forward_on_pct 75 1e-6}
        {vout_v 2 1e-9}
        {pulses 2 0}
        {drift_mv 0 1e-9}
    }
} -result ok

test rectify-script-on "a gate held low carries every forward charge" -body {
    testing::expect [testing::run rectify.tcl [testing::case rectify_on]] 0 {
        {efficiency_pct 80 1e-6}
        {reverse_pct 12.5 1e-6}
        {reverse_on_pct 12.5 1e-6}
        {forward_on_pct 100 1e-6}
        {vout_v 2 1e-9}
        {pulses 0 0}
        {drift_mv 0 1e-9}
    }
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
