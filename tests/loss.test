# ==============================================================================
# loss.test   Loss budget reduction and its bench
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testing::root measure energy.tcl]

# Empty when every {name value tolerance} item matches the figure of that
# name, in that order; otherwise the items that do not.
proc compare {figures expected} {
    set misses {}
    if {[llength $figures] != 2 * [llength $expected]} {
        lappend misses "[expr {[llength $figures] / 2}] figures, not [llength $expected]"
    }
    foreach {name value} $figures item $expected {
        lassign $item wanted reference tolerance
        if {$name ne $wanted || abs($value - $reference) > $tolerance} {
            lappend misses "$name = $value, not $wanted = $reference within $tolerance"
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Direction split on single segments
# ------------------------------------------------------------------------------
# Times 0 and 1 s, so each energy equals the mean power over the piece.

test loss-split-current "the current changes sign halfway" -body {
    energy::by_direction {0 1} {1 1} {1 -1} {p {2 0}}
} -result {p {0.75 0.25}}

test loss-split-both "vin and iin change sign at different points" -body {
    # reverse over [0, 0.25] and [0.5, 1], forward in between
    energy::by_direction {0 1} {-1 1} {1 -3} {p {4 0}}
} -result {p {0.625 1.375}}

test loss-split-zero "zero input power is counted as forward" -body {
    energy::by_direction {0 1 2} {0 0 1} {1 -1 -1} {p {1 1 1} q {2 4 2}}
} -result {p {1.0 1.0} q {3.0 3.0}}

test loss-split-length "a column of another length fails" -body {
    energy::by_direction {0 1 2} {1 1 1} {1 1 1} {p {1 1}}
} -returnCodes error -result "column 'p' has 2 samples, time has 3"

# ------------------------------------------------------------------------------
# Sinusoids
# ------------------------------------------------------------------------------
# vin = A sin(x) and iin = I sin(x - lag), x = wt, over 2 ms periods, so
# vin*iin is negative for x in (0, lag) and (pi, pi + lag). The block powers
# are
#   converter   C (1 - cos 2x)      switch   S (1 + cos 2x)
#   comparator  K (1 + sin x / 2)   driver   D (1 - cos x)
# and bias is either B or, sample by sample, what the input leaves after
# the output and the other blocks. The data run from -T/4 to 2T on a jittered
# grid and the budget is taken over the last period.

namespace eval sine {
    variable shape {
        amplitude   2.5
        current     1.2e-4
        lag         0.3
        out         2.2
        ripple      0.01
        load        5.5e-5
        load_ripple 1e-5
        converter   4e-6
        switch      7e-6
        comparator  5e-7
        driver      2e-7
        bias        3e-7
    }
    variable period 2e-3
    variable steps 2000
}

proc sine::data {{rest 0}} {
    variable shape
    variable period
    variable steps
    dict with shape {}
    set omega [expr {2 * $cases::pi / $period}]
    set step [expr {$period / $steps}]
    set start [expr {-$period / 4}]
    set count [expr {round(2.25 * $steps)}]

    set names {time vin iin vout iout p_converter p_switch p_comparator p_driver p_bias}
    foreach name $names {
        set $name {}
    }
    for {set index 0} {$index <= $count} {incr index} {
        set jitter [expr {$index == 0 || $index == $count ? 0.0 : 0.3 * sin(1.7 * $index)}]
        set t [expr {$start + ($index + $jitter) * $step}]
        set x [expr {$omega * $t}]
        lappend time $t
        set voltage [expr {$amplitude * sin($x)}]
        set flow [expr {$current * sin($x - $lag)}]
        set level [expr {$out + $ripple * sin(2 * $x)}]
        set drawn [expr {$load + $load_ripple * sin(2 * $x)}]
        set blocks [list \
            [expr {$converter * (1 - cos(2 * $x))}] \
            [expr {$switch * (1 + cos(2 * $x))}] \
            [expr {$comparator * (1 + sin($x) / 2)}] \
            [expr {$driver * (1 - cos($x))}]]
        lappend vin $voltage
        lappend iin $flow
        lappend vout $level
        lappend iout $drawn
        lappend p_converter [lindex $blocks 0]
        lappend p_switch [lindex $blocks 1]
        lappend p_comparator [lindex $blocks 2]
        lappend p_driver [lindex $blocks 3]
        if {$rest} {
            lappend p_bias [expr {$voltage * $flow - $level * $drawn - [tcl::mathop::+ {*}$blocks]}]
        } else {
            lappend p_bias $bias
        }
    }
    set data [dict create]
    foreach name $names {
        dict set data $name [set $name]
    }
    return $data
}

# Average powers in W over one period, closed form
proc sine::known {{rest 0}} {
    variable shape
    dict with shape {}
    set input [expr {$amplitude * $current * cos($lag) / 2}]
    set output [expr {$out * $load + $ripple * $load_ripple / 2}]

    # reverse share of each of the two intervals, per unit of C or S
    set converter_reverse [expr {$converter * ($lag - sin(2 * $lag) / 2) / $cases::pi}]
    set switch_reverse [expr {$switch * ($lag + sin(2 * $lag) / 2) / $cases::pi}]
    if {$rest} {
        set bias [expr {$input - $output - $converter - $switch - $comparator - $driver}]
    }
    dict create \
        input                $input \
        output               $output \
        conduction_converter [expr {$converter - $converter_reverse}] \
        conduction_switch    [expr {$switch - $switch_reverse}] \
        reverse              [expr {$converter_reverse + $switch_reverse}] \
        comparator_driver    [expr {$comparator + $driver}] \
        bias                 $bias
}

# Expected figures, with tolerances of 1e-4 uW and 1e-4 %
proc sine::expected {{rest 0}} {
    set known [known $rest]
    dict with known {}
    set items [list \
        [list input_uw       [expr {1e6 * $input}]            1e-4] \
        [list output_uw      [expr {1e6 * $output}]           1e-4] \
        [list efficiency_pct [expr {100 * $output / $input}] 1e-4]]
    set balance [expr {$input - $output}]
    foreach name {conduction_converter conduction_switch reverse comparator_driver bias} {
        set value [set $name]
        lappend items [list ${name}_uw [expr {1e6 * $value}] 1e-4] \
                      [list ${name}_pct [expr {100 * $value / $input}] 1e-4]
        set balance [expr {$balance - $value}]
    }
    lappend items [list closure_pct [expr {100 * $balance / $input}] 1e-4]
}

test loss-sine-figures "every figure of the sinusoids" -body {
    compare [dict get [energy::figures [sine::data] $sine::period] figures] [sine::expected]
} -result {}

test loss-sine-exact "closure is zero where the bias takes what the input leaves" -body {
    set figures [dict get [energy::figures [sine::data 1] $sine::period] figures]
    list [compare $figures [sine::expected 1]] [expr {abs([dict get $figures closure_pct]) < 1e-9}]
} -result {{} 1}

# Terms given in the wrong order or sign must miss by more than the
# tolerance, so the losses of the case must stand apart.
test loss-sine-apart "the losses of the sinusoids differ from each other" -body {
    set losses [lrange [dict values [sine::known]] 2 end]
    set close {}
    foreach first $losses {
        if {$first < 1e-8} {
            lappend close $first
        }
        set losses [lrange $losses 1 end]
        foreach second $losses {
            if {abs($first - $second) < 1e-8} {
                lappend close [list $first $second]
            }
        }
    }
    set close
} -result {}

test loss-sine-window "two periods give the same powers as one" -body {
    set one [dict get [energy::figures [sine::data] $sine::period] figures]
    set two [dict get [energy::figures [sine::data] [expr {2 * $sine::period}]] figures]
    set misses {}
    foreach {name value} $one {
        if {abs($value - [dict get $two $name]) > 1e-3} {
            lappend misses $name
        }
    }
    set misses
} -result {}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test loss-refuse-input "negative input energy fails" -body {
    set data [sine::data]
    dict set data iin [lmap value [dict get $data iin] {expr {-$value}}]
    energy::budget $data $sine::period
} -returnCodes error -match glob -result "input energy over the window is not positive*"

test loss-refuse-empty "a window that holds no time fails" -body {
    set data [dict create time {0 1 1} vin {1 1 1} iin {1 1 1} vout {1 1 1} iout {0 0 0}]
    foreach name $energy::blocks {
        dict set data $name {0 0 0}
    }
    energy::budget $data 1e-17
} -returnCodes error -result "the window of 1e-17 s holds no time"

test loss-refuse-long "a window longer than the data fails" -body {
    energy::budget [sine::data] 1e-2
} -returnCodes error -match glob -result "period of 0.01 s is longer than the data*"

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------
# loss_base has eight steps of h = 0.25 ms in its period. The input samples
# 0 2 6 6 0 2 6 6 0 (1e-4 W) give 28 h, or 350 uW, and the output is 300 uW.
# iin crosses zero halfway through the first step of each half period, where
# vin*iin is negative, so the converter returns 1.25 of its 18 uW and the
# switch 0.75 of its 14 uW as reverse loss. The comparator and driver take
# 3 and 2 uW and the bias 1 uW, which leaves 12 uW of the input unaccounted.

test loss-script-base "script prints every figure of the small case" -body {
    testing::expect [testing::run loss.tcl [testing::case loss_base]] 0 {
        {input_uw                 350       1e-3}
        {output_uw                300       1e-3}
        {efficiency_pct           85.71429  1e-4}
        {conduction_converter_uw  16.75     1e-4}
        {conduction_converter_pct 4.785714  1e-5}
        {conduction_switch_uw     13.25     1e-4}
        {conduction_switch_pct    3.785714  1e-5}
        {reverse_uw               2         1e-5}
        {reverse_pct              0.5714286 1e-6}
        {comparator_driver_uw     5         1e-5}
        {comparator_driver_pct    1.428571  1e-5}
        {bias_uw                  1         1e-5}
        {bias_pct                 0.2857143 1e-6}
        {closure_pct              3.428571  1e-5}
    }
} -result ok

test loss-script-missing "a missing file fails" -body {
    testing::expect [testing::run loss.tcl [testing::case absent]] 1 {
        {Error "no waveform file *absent.dat"}
    }
} -result ok

test loss-script-garbled "a garbled field fails" -body {
    testing::expect [testing::run loss.tcl [testing::case loss_garbled]] 1 {
        {Error "*line 5: '1.2.3' is not a number"}
    }
} -result ok

test loss-script-column "a file without block powers fails" -body {
    testing::expect [testing::run loss.tcl [testing::case rectify_base]] 1 {
        {Error "*has no column 'p_converter'"}
    }
} -result ok

test loss-script-arguments "a missing argument fails" -body {
    testing::expect [testing::run loss.tcl] 1 {
        {Error "usage: tclsh loss.tcl FILE"}
    }
} -result ok

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
# Both cases stop before any simulation.

proc bench {settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    try {
        testing::exec_tcl [file join $testing::root benches loss.tcl]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

test loss-bench-header "the bench without its header fails" -body {
    bench {}
} -result {1 {Error: SIGNOFF_HEADER is not set}}

test loss-bench-amplitude "the bench without an amplitude fails" -setup {
    set scratch [testing::scratch loss]
} -body {
    set cell [file join $testing::root cells odiode.spice]
    bench [list SIGNOFF_HEADER $cell SIGNOFF_NETLIST $cell SIGNOFF_DIR $scratch SIGNOFF_RLOAD 20000]
} -cleanup {
    file delete -force $scratch
} -result {1 {Error: SIGNOFF_AMP is not set}}

cleanupTests
