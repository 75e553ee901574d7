# ==============================================================================
# fit.test   Model parameter fits
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testing::root model fit.tcl]

# ------------------------------------------------------------------------------
# Switch conductance
# ------------------------------------------------------------------------------
# Conductances drawn from the law itself, so the fit must give them back.

proc law_points {beta vt knee theta} {
    set drives {}
    set conductances {}
    for {set step 0} {$step <= 21} {incr step} {
        set drive [expr {1.2 + 0.1 * $step}]
        lappend drives $drive
        lappend conductances [fit::law $drive $beta $vt $knee $theta]
    }
    list $drives $conductances
}

proc relative {expected actual} {
    expr {abs($actual / $expected - 1)}
}

test fit-conductance-law "a conductance law is found again" -body {
    lassign [fit::conductance {*}[law_points 0.02 0.85 0.06 0.3]] beta vt knee theta worst
    list [expr {[relative 0.02 $beta] < 0.02}] [expr {abs($vt - 0.85) < 0.01}] \
        [expr {abs($theta - 0.3) < 0.02}] [expr {$worst < 1e-3}]
} -result {1 1 1 1}

test fit-conductance-linear "a plain linear law needs no mobility term" -body {
    lassign [fit::conductance {*}[law_points 0.005 0.7 0.05 0.0]] beta vt knee theta worst
    list [expr {[relative 0.005 $beta] < 0.02}] [expr {abs($vt - 0.7) < 0.01}] \
        [expr {$theta < 0.01}] [expr {$worst < 1e-3}]
} -result {1 1 1 1}

test fit-conductance-resistance "the fitted law gives the resistance at 2.2 V within 0.1 %" -body {
    set points [law_points 0.012 0.98 0.04 0.35]
    set fitted [fit::conductance {*}$points]
    relative [fit::law 2.2 0.012 0.98 0.04 0.35] [fit::law 2.2 {*}[lrange $fitted 0 3]]
} -match within -result {0 1e-3}

test fit-conductance-halved "halving every conductance halves beta alone" -body {
    lassign [law_points 0.02 0.85 0.06 0.3] drives conductances
    set full [fit::conductance $drives $conductances]
    set half [fit::conductance $drives [lmap value $conductances {expr {$value / 2}}]]
    list [format %.4f [expr {[lindex $half 0] / [lindex $full 0]}]] \
        [expr {[lrange $half 1 3] eq [lrange $full 1 3]}]
} -result {0.5000 1}

test fit-conductance-negative "a negative conductance fails" -body {
    fit::conductance {1.2 1.5 1.8 2.1} {0.001 0.002 -0.003 0.004}
} -returnCodes error -result "conductance fit got a conductance of -0.003 S"

test fit-conductance-short "three points are too few" -body {
    fit::conductance {1.2 1.5 1.8} {0.001 0.002 0.003}
} -returnCodes error -result "conductance fit needs four or more drive and conductance pairs"

# ------------------------------------------------------------------------------
# Junction
# ------------------------------------------------------------------------------

proc junction {is n temperature} {
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set volts {}
    set currents {}
    foreach volt {0.4 0.45 0.5 0.55 0.6} {
        lappend volts $volt
        lappend currents [expr {$is * exp($volt / ($n * $thermal))}]
    }
    list $volts $currents
}

test fit-diode-known "saturation current and ideality are found again" -body {
    lassign [fit::diode {*}[junction 2e-13 1.4 27] 27] is n
    list [expr {[relative 2e-13 $is] < 1e-6}] [expr {abs($n - 1.4) < 1e-6}]
} -result {1 1}

test fit-diode-temperature "the ideality follows the run temperature" -body {
    lassign [fit::diode {*}[junction 1e-15 1.1 -20] -20] is n
    format %.6f $n
} -result 1.100000

test fit-diode-falling "a current that falls with voltage fails" -body {
    fit::diode {0.4 0.5 0.6} {3e-9 2e-9 1e-9} 27
} -returnCodes error -result "diode current does not rise with voltage"

test fit-diode-zero "a zero current fails" -body {
    fit::diode {0.4 0.5 0.6} {1e-9 0 1e-7} 27
} -returnCodes error -result "diode fit got a current of 0 A at 0.5 V"

# ------------------------------------------------------------------------------
# Lines and lags
# ------------------------------------------------------------------------------

test fit-line-rising "line through two points" -body {
    fit::line 1.6 0.1 2.6 0.12
} -match within2 -result {0.068 0.02 1e-12}

test fit-line-order "the same line from the points in the other order" -body {
    fit::line 2.6 0.12 1.6 0.1
} -match within2 -result {0.068 0.02 1e-12}

test fit-line-same "one abscissa twice fails" -body {
    fit::line 1.6 0.1 1.6 0.2
} -returnCodes error -result "line fit needs two different abscissae, got 1.6 twice"

# A 5 us lag moves a trip by slope * 5 us * ln 2.
set shift_slow [expr {30.0 * 5e-6 * log(2)}]
set shift_fast [expr {800.0 * 5e-6 * log(2)}]

test fit-lag-falling "lag and trip of two falling ramps" -body {
    fit::lag [expr {1e-3 - $shift_slow}] -30.0 [expr {1e-3 - $shift_fast}] -800.0
} -match within2 -result {1e-3 5e-6 1e-12}

test fit-lag-rising "lag and trip of two rising ramps, given fast first" -body {
    fit::lag [expr {0.1 + 4 * $shift_fast}] 3200.0 [expr {0.1 + $shift_slow * 4}] 120.0
} -match within2 -result {0.1 5e-6 1e-12}

test fit-lag-none "a fast ramp that trips first fails" -body {
    fit::lag 0.1 30.0 0.09 4000.0
} -returnCodes error -match glob -result "the faster ramp trips earlier*"

# ------------------------------------------------------------------------------
# Comparator run
# ------------------------------------------------------------------------------
# Out is held at 2 V and the anode swept by the schedule's ramps. The gate
# falls to 0 at the turn-on trip plus the lag shift of each ramp and rises
# back at the turn-off trip less its shift, each edge a straight line over
# 2 us so that the 1 us samples place it exactly. 0.5 uA is drawn from out
# and 1 nA from anode while off, and 0.3 uA from out and 0.1 uA from anode
# while on. On the slow rise the anode draws
# sense * ln(1 + exp((vdiff - knee) / (2 slope)))^2 more while off, and on the slow fall out draws k * (cross - vdiff)^2 more
# while on, below cross. Given a start level, out ramps from 0 V to 2 V over
# 0.5 ms instead, the gate crosses out/2 upwards at the first sample and
# back down at the second, as in the fixture, and the drive starts where out
# passes that level.

proc comparator_run {on off tau {start {}} {sense 0.2e-6} {slope 0.043} {k 2.0} {cross 0.006} {knee 0.013}} {
    set schedule [dict create \
        start     {0 1e-3} \
        idle      {0.5e-3 0.99e-3} \
        rise_slow {1e-3 3e-3 100.0} \
        held      {3e-3 4e-3} \
        fall_slow {4e-3 6e-3 -100.0} \
        rise_fast {6e-3 6.1e-3 2000.0} \
        fall_fast {7e-3 7.1e-3 -2000.0}]
    set shift [expr {$tau * log(2)}]
    set drive [expr {$start eq {} ? 0.2e-3 : $start / 2.0 * 0.5e-3}]
    set events [list \
        $drive 0 \
        [expr {1e-3 + ($on + 0.1 + 100.0 * $shift) / 100.0}] 1 \
        [expr {4e-3 + (0.1 - $off + 100.0 * $shift) / 100.0}] 0 \
        [expr {6e-3 + ($on + 0.1 + 2000.0 * $shift) / 2000.0}] 1 \
        [expr {7e-3 + (0.1 - $off + 2000.0 * $shift) / 2000.0}] 0]

    set time {}
    foreach name {vout vdiff gate iout ianode} {
        set $name {}
    }
    for {set step 0} {$step <= 7100} {incr step} {
        set t [expr {$step * 1e-6}]
        lappend time $t
        set out [expr {$start eq {} ? 2.0 : min(2.0, 2.0 * $t / 0.5e-3)}]
        lappend vout $out
        if {$t < 1e-3} {
            set v -0.1
        } elseif {$t < 3e-3} {
            set v [expr {-0.1 + 100.0 * ($t - 1e-3)}]
        } elseif {$t < 4e-3} {
            set v 0.1
        } elseif {$t < 6e-3} {
            set v [expr {0.1 - 100.0 * ($t - 4e-3)}]
        } elseif {$t < 6.1e-3} {
            set v [expr {-0.1 + 2000.0 * ($t - 6e-3)}]
        } elseif {$t < 7e-3} {
            set v 0.1
        } else {
            set v [expr {0.1 - 2000.0 * ($t - 7e-3)}]
        }
        lappend vdiff $v
        set vdiff_now $v

        set state 1.0
        foreach {event next} $events {
            set share [expr {min(1.0, max(0.0, ($t - $event) / 2e-6 + 0.5))}]
            set state [expr {$state + ($next - $state) * $share}]
        }
        if {$start ne {} && $step == 0} {
            lappend gate -1e-6
        } elseif {$start ne {} && $step == 1} {
            lappend gate $out
        } else {
            lappend gate [expr {$out * (1.0 - $state)}]
        }
        set crossing 0.0
        if {$t >= 4e-3 && $t < 6e-3 && $vdiff_now < $cross} {
            set crossing [expr {$k * ($cross - $vdiff_now) ** 2}]
        }
        set input 0.0
        if {$t >= 1e-3 && $t < 3e-3} {
            set input [expr {$sense * log(1 + exp(($vdiff_now - $knee) / (2 * $slope))) ** 2}]
        }
        lappend iout [expr {0.5e-6 - 0.2e-6 * $state + $crossing * $state}]
        lappend ianode [expr {(1e-9 + $input) * (1.0 - $state) + 0.1e-6 * $state}]
    }
    list [dict create time $time vout $vout vdiff $vdiff gate $gate iout $iout ianode $ianode] \
        $schedule
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

test fit-comparator-figures "trips, lags and currents of a known run" -body {
    rounded [fit::comparator {*}[comparator_run 0.08 0.002 4e-6]]
} -result [dict create v_start 2 trip_on 0.08 trip_off 0.002 tau_on 4e-06 tau_off 4e-06 \
               iq_off 5e-07 ia_off 1e-09 iq_on 3e-07 ia_on 1e-07 \
               ia_sense 2e-07 sense_slope 0.043 sense_knee 0.013 k_cross 2 v_cross 0.006]

test fit-comparator-negative "a negative turn-off trip keeps its sign" -body {
    dict get [rounded [fit::comparator {*}[comparator_run 0.08 -0.006 2e-6]]] trip_off
} -result -0.006

test fit-comparator-ramped "a ramped buffer gives the start level, not the early flip" -body {
    rounded [fit::comparator {*}[comparator_run 0.08 0.002 4e-6 1.1]]
} -result [dict create v_start 1.1 trip_on 0.08 trip_off 0.002 tau_on 4e-06 tau_off 4e-06 \
               iq_off 5e-07 ia_off 1e-09 iq_on 3e-07 ia_on 1e-07 \
               ia_sense 2e-07 sense_slope 0.043 sense_knee 0.013 k_cross 2 v_cross 0.006]

test fit-comparator-no-crossing "no crossing current gives a zero law" -body {
    lmap name {k_cross v_cross} {
        dict get [rounded [fit::comparator {*}[comparator_run 0.08 0.002 4e-6 {} 0.2e-6 0.043 0.0]]] $name
    }
} -result {0 0}

test fit-comparator-falling-sense "an anode current that falls towards the turn-on trip fails" -body {
    fit::comparator {*}[comparator_run 0.08 0.002 4e-6 {} 0.2e-6 -0.043]
} -returnCodes error -result "anode current while off does not rise towards the turn-on trip"

test fit-comparator-no-sense "an anode current at its rest value on the slow rise fails" -body {
    fit::comparator {*}[comparator_run 0.08 0.002 4e-6 {} 0.0]
} -returnCodes error -result "anode current at 0.1803 V below the turn-on trip is not above its value at rest"

test fit-comparator-stuck "a gate that never falls fails" -body {
    lassign [comparator_run 0.08 0.002 4e-6] data schedule
    dict set data gate [lmap value [dict get $data gate] {expr {2.0}}]
    fit::comparator $data $schedule
} -returnCodes error -result "gate is above out/2 when out reaches 0.3 V at 0 s"

test fit-comparator-ramped-stuck "a gate held low once out is up fails" -body {
    lassign [comparator_run 0.08 0.002 4e-6 1.1] data schedule
    set gate [dict get $data gate]
    dict set data gate [concat [lrange $gate 0 1] [lrepeat [expr {[llength $gate] - 2}] 0.0]]
    fit::comparator $data $schedule
} -returnCodes error \
  -result "gate has no rise crossing of out/2 between 0 and 0.001 s with out above 0.3 V"

# ------------------------------------------------------------------------------
# Start of the gate drive
# ------------------------------------------------------------------------------
# Out ramps from 0 V at 2.75 V/ms. The gate flips about out/2 at 2 mV of out,
# is held at 0 V from 20 mV, then follows out from the levels that the case
# generator lists. The failing cases reshape the gate of fit_start.

proc start_case {name {from 0} {to 1.2e-3}} {
    fit::start_level [testing::load $name {vout gate}] $from $to
}

# fit_start with the gate at 0 V, or at out, where out is at or above level
proc start_reshaped {level share} {
    set data [testing::load fit_start {vout gate}]
    dict set data gate [lmap out [dict get $data vout] gate [dict get $data gate] {
        expr {$out >= $level ? $share * $out : $gate}
    }]
    fit::start_level $data 0 1.2e-3
}

test fit-start-known "the drive starts at 1.1 V of out" -body {
    start_case fit_start
} -match within -result {1.1 1e-6}

test fit-start-chatter "first of three crossings, rising at 1.3 V" -body {
    start_case fit_start_chatter
} -match within -result {1.3 1e-6}

test fit-start-window "a window that opens after the first rise finds the second" -body {
    start_case fit_start_chatter 0.55e-3
} -match within -result {1.6 1e-6}

test fit-start-stuck "a gate that stays low once out is up fails" -body {
    start_reshaped 0.02 0.0
} -returnCodes error \
  -result "gate has no rise crossing of out/2 between 0 and 0.0012 s with out above 0.3 V"

test fit-start-low "a gate that follows out from 0.1 V fails" -body {
    start_reshaped 0.1 1.0
} -returnCodes error -result "gate is above out/2 when out reaches 0.3 V at 0.0003 s"

test fit-start-short "a window in which out stays low fails" -body {
    start_case fit_start 0 0.1e-3
} -returnCodes error -result "out stays below 0.3 V between 0 and 0.0001 s"

test fit-start-garbled "a field that is not a number fails" -body {
    start_case fit_start_garbled
} -returnCodes error -match glob -result "*line 9: 'nan' is not a number"

test fit-start-missing "a file without a gate column fails" -body {
    fit::start_level [testing::load fit_start {vout}] 0 1.2e-3
} -returnCodes error -result {key "gate" not known in dictionary}

cleanupTests
