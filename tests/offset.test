# ==============================================================================
# offset.test   Comparator trip reduction
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# vdiff rises from -50 mV at 1 ms to 50 mV at 11 ms and falls back over
# 12-22 ms. Every gate edge lasts 20 us and is centred on its time. The gate
# is out (2.75 V, 2.7 V at the end) while off, and 0 V while on, so it
# crosses out/2 at the centre. In the negative case it is pulled to 0.25 V
# only, and crosses out/2 0.55 of the way along each edge.

proc rising_mv {time} {
    expr {-50 + 100 * ($time - 1) / 10}
}

proc falling_mv {time} {
    expr {50 - 100 * ($time - 12) / 10}
}

set columns {vdiff gate vout}
set shift_ms [expr {0.02 * (2.75 / 2 / (2.75 - 0.25) - 0.5)}]

proc gates {low} {
    list \
        {gate_before_on_v 2.75 1e-9} \
        [list gate_after_on_v $low 1e-9] \
        [list gate_before_off_v $low 1e-9] \
        {gate_after_off_v 2.7 1e-9}
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test offset-rising-chatter "first of three crossings on the rising ramp" -body {
    dict get [wave::trips [testing::load offset_hyst $columns]] figures turnon_mv
} -match within -result [list [rising_mv 7.2] 1e-6]

test offset-falling-single "single crossing on the falling ramp" -body {
    dict get [wave::trips [testing::load offset_hyst $columns]] figures offset_mv
} -match within -result [list [falling_mv 17.8] 1e-6]

test offset-rising-single "single crossing on the rising ramp" -body {
    dict get [wave::trips [testing::load offset_negative $columns]] figures turnon_mv
} -match within -result [list [rising_mv [expr {5.5 + $shift_ms}]] 1e-6]

test offset-falling-chatter "first of three crossings on the falling ramp" -body {
    dict get [wave::trips [testing::load offset_negative $columns]] figures offset_mv
} -match within -result [list [falling_mv [expr {15.5 - $shift_ms}]] 1e-6]

test offset-swapped "a gate rising on the rising ramp is refused" -body {
    wave::trips [testing::load offset_swapped $columns]
} -returnCodes error -result "first gate crossing in the rising part is a rise at 0.0072 s, not a fall"

test offset-midway "a gate starting at out/2 is refused" -body {
    wave::trips [testing::load offset_midway $columns]
} -returnCodes error -result "gate is not high at the start of the rising part"

test offset-stuck "a gate that never turns off is refused" -body {
    wave::trips [testing::load offset_stuck $columns]
} -returnCodes error -result "gate does not cross vout/2 in the falling part"

test offset-narrow "a ramp starting above the turn-off trip is refused" -body {
    wave::trips [testing::load offset_narrow $columns]
} -returnCodes error -result "vdiff runs from 0 to 50 mV, not beyond both trips (20 and -8 mV)"

# ------------------------------------------------------------------------------
# Ramps from rest
# ------------------------------------------------------------------------------
# The bench's stimulus, from 300 mV below out to 500 mV above it and held
# there. The gate turns on at 351 mV and off at 4 mV.

test offset-rest-turnon "a high turn-on trip on the long rising ramp" -body {
    dict get [wave::trips [testing::load offset_rest $columns]] figures turnon_mv
} -match within -result {351 1e-4}

test offset-rest-offset "turn-off trip after the hold at the top" -body {
    dict get [wave::trips [testing::load offset_rest $columns]] figures offset_mv
} -match within -result {4 1e-4}

test offset-rest-high "a turn-on trip above the ramp is refused" -body {
    set data [testing::load offset_rest $columns]
    dict set data gate [dict get $data vout]
    wave::trips $data
} -returnCodes error -result "gate does not cross vout/2 in the rising part"

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test offset-script-hyst "script prints both trips and the gate levels" -body {
    testing::expect [testing::run offset.tcl [testing::case offset_hyst]] 0 [list \
        [list turnon_mv [rising_mv 7.2] 1e-5] \
        [list offset_mv [falling_mv 17.8] 1e-5] \
        {*}[gates 0]]
} -result ok

test offset-script-negative "trips in the other order" -body {
    testing::expect [testing::run offset.tcl [testing::case offset_negative]] 0 [list \
        [list turnon_mv [rising_mv [expr {5.5 + $shift_ms}]] 1e-5] \
        [list offset_mv [falling_mv [expr {15.5 - $shift_ms}]] 1e-5] \
        {*}[gates 0.25]]
} -result ok

test offset-script-swapped "a swapped edge fails" -body {
    testing::expect [testing::run offset.tcl [testing::case offset_swapped]] 1 {
        {Error "first gate crossing in the rising part is a rise *"}
    }
} -result ok

test offset-script-missing "a missing file fails" -body {
    testing::expect [testing::run offset.tcl [testing::case absent]] 1 {
        {Error "no waveform file *absent.dat"}
    }
} -result ok

test offset-script-garbled "a field that is not a number fails" -body {
    testing::expect [testing::run offset.tcl [testing::case offset_garbled]] 1 {
        {Error "*line 28: 'nan' is not a number"}
    }
} -result ok

test offset-script-arguments "an extra argument fails" -body {
    testing::expect [testing::run offset.tcl [testing::case offset_hyst] 1] 1 {
        {Error "usage: tclsh offset.tcl FILE"}
    }
} -result ok

cleanupTests
