# ==============================================================================
# coldstart.test   Cold start reduction
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# out crosses 1.6 V up on 0-1.7 V over 0-14 ms, falls to 1.5 V at 18 ms and
# crosses again on 1.5-2.2 V over 18-26 ms. ibias first reaches half of its
# final 20 nA at 8 ms, on its 0-30 nA ramp over 6-12 ms. The gate peaks at
# 0.9 V and 1.3 V before that, in either order, and at 1.5 V at 9 ms. In
# the last 6 ms it falls through out/2 at 35 ms and 39.5 ms (the second
# pulse only down to 0.4 of out), and a glitch at 37 ms stays above out/2.
# In the late case ibias reaches half at 8.3 ms, between samples, while the
# gate rises from 1.4 V at 8 ms to 1.5 V at 9 ms.

set columns {vout gate ibias}
set start_s [expr {1e-3 * (18 + (26 - 18) * (1.6 - 1.5) / (2.2 - 1.5))}]
set early_v 1.3
set late_v [expr {1.4 + (1.5 - 1.4) * (8.3 - 8) / (9 - 8)}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test coldstart-start "start is the last upward crossing of the level" -body {
    wave::start_time [testing::load coldstart_dip $columns] 1.6
} -match within -result [list $start_s 1e-12]

test coldstart-start-warm "out never below the level starts at zero" -body {
    wave::start_time [testing::load coldstart_warm $columns] 1.6
} -result 0.0

test coldstart-start-fallback "out ending below the level has no start" -body {
    wave::start_time [testing::load coldstart_fallback $columns] 1.6
} -result {}

test coldstart-early-rising "higher of two rising gate peaks before the bias settles" -body {
    wave::gate_early [testing::load coldstart_dip $columns]
} -match within -result [list $early_v 1e-9]

test coldstart-early-falling "higher of two falling gate peaks before the bias settles" -body {
    wave::gate_early [testing::load coldstart_swap $columns]
} -match within -result [list $early_v 1e-9]

test coldstart-early-late "gate still rising when the bias reaches half" -body {
    wave::gate_early [testing::load coldstart_late $columns]
} -match within -result [list $late_v 1e-9]

test coldstart-pulses "falling gate crossings in the last period" -body {
    wave::gate_falls [testing::load coldstart_dip $columns] 6e-3
} -result 2

test coldstart-nobias "a bias current ending at zero is refused" -body {
    wave::gate_early [testing::load coldstart_nobias $columns]
} -returnCodes error -result "ibias ends at 0.0 A, not positive"

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test coldstart-script-dip "script prints every figure of a start" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_dip] 6e-3 1.6 1] 0 [list \
        [list start_ms [expr {1e3 * $start_s}] 1e-4] \
        {last_pulses 2 0} \
        [list gate_early_v $early_v 1e-9]]
} -result ok

test coldstart-script-fallback "out falling back below 1.6 V gives no start" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_fallback] 6e-3 1.6 1] 0 [list \
        {last_pulses 2 0} \
        [list gate_early_v $early_v 1e-9] \
        {note "out ends at 1.4 V, below the 1.6 V level, no start_ms"}]
} -result ok

test coldstart-script-idle "no gate pulse in the last period gives no start" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_idle] 6e-3 1.6 1] 0 [list \
        {last_pulses 0 0} \
        [list gate_early_v $early_v 1e-9] \
        {note "gate has no falling crossing in the last period, no start_ms"}]
} -result ok

test coldstart-script-idle-window "a pulse within the last two periods gives a start" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_idle] 6e-3 1.6 2] 0 [list \
        [list start_ms [expr {1e3 * $start_s}] 1e-4] \
        {last_pulses 2 0} \
        [list gate_early_v $early_v 1e-9]]
} -result ok

test coldstart-script-periods "a fractional count of periods fails" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_dip] 6e-3 1.6 1.5] 1 {
        {Error "PERIODS must be a whole number, got 1.5"}
    }
} -result ok

test coldstart-script-warm "out never below the level prints a zero start" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_warm] 6e-3 1.6 1] 0 [list \
        {start_ms 0 0} \
        {last_pulses 2 0} \
        [list gate_early_v $early_v 1e-9]]
} -result ok

test coldstart-script-nobias "a dead bias fails" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_nobias] 6e-3 1.6 1] 1 {
        {Error "ibias ends at 0.0 A, not positive"}
    }
} -result ok

test coldstart-script-missing "a missing file fails" -body {
    testing::expect [testing::run coldstart.tcl [testing::case absent] 6e-3 1.6 1] 1 {
        {Error "no waveform file *absent.dat"}
    }
} -result ok

test coldstart-script-garbled "a truncated row fails" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_garbled] 6e-3 1.6 1] 1 {
        {Error "*line 33 has 3 fields, the header has 4"}
    }
} -result ok

test coldstart-script-level "a level that is not a number fails" -body {
    testing::expect [testing::run coldstart.tcl [testing::case coldstart_dip] 6e-3 high 1] 1 {
        {Error "LEVEL must be a number, got 'high'"}
    }
} -result ok

cleanupTests
