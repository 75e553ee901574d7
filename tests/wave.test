# ==============================================================================
# wave.test   Waveform reader and sample arithmetic
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test wave-load-columns "columns are found by name past comments and blank lines" -body {
    set data [testing::load wave_ramp {ramp level}]
    list [dict keys $data] [dict get $data time] [dict get $data ramp]
} -result {{time ramp level} {0.0 0.001 0.002 0.002 0.003 0.004} {0.0 1.0 2.0 2.0 1.0 -1.0}}

test wave-load-leading-zero "a leading zero is not read as octal" -body {
    wave::number PERIOD 010
} -result 10.0

test wave-load-missing-file "a missing file is refused" -body {
    wave::load [testing::case absent] {ramp}
} -returnCodes error -match glob -result "no waveform file *absent.dat"

test wave-load-missing-column "a missing column is refused" -body {
    testing::load wave_ramp {ramp gate}
} -returnCodes error -match glob -result "*has no column 'gate'"

test wave-load-word "a word in place of a number is refused" -body {
    testing::load wave_word {ramp}
} -returnCodes error -match glob -result "*line 6: 'high' is not a number"

test wave-load-short-row "a row with a missing field is refused" -body {
    testing::load wave_short_row {ramp}
} -returnCodes error -match glob -result "*line 5 has 2 fields, the header has 3"

test wave-load-decreasing "decreasing time is refused" -body {
    testing::load wave_decreasing {ramp}
} -returnCodes error -match glob -result "*line 7: time decreases from 0.002 to 0.0015"

test wave-load-single-row "a single row is refused" -body {
    testing::load wave_single_row {ramp}
} -returnCodes error -match glob -result "*has fewer than 2 rows"

test wave-load-no-time "a file whose first column is not time is refused" -body {
    testing::load wave_no_time {ramp}
} -returnCodes error -match glob -result "*first column is 'level', not 'time'"

test wave-load-error-code "input errors carry their own error code" -body {
    catch {testing::load wave_word {ramp}} message options
    dict get $options -errorcode
} -result {WAVE INPUT}

# ------------------------------------------------------------------------------
# Sample arithmetic
# ------------------------------------------------------------------------------

test wave-integral "trapezoids over a repeated time point" -body {
    set data [testing::load wave_ramp {ramp}]
    wave::integral [dict get $data time] [dict get $data ramp]
} -match within -result {3.5e-3 1e-15}

test wave-locate "positions fall after a repeated time point" -body {
    set times [dict get [testing::load wave_ramp {ramp}] time]
    lmap time {0.0 5e-4 2e-3 2.5e-3 4e-3} {wave::locate $times $time}
} -result {0.0 0.5 3.0 3.5 5.0}

test wave-slice "ends of a slice are interpolated" -body {
    wave::slice {0.0 1.0 2.0 2.0 1.0 -1.0} 0.5 4.5
} -result {0.5 1.0 2.0 2.0 1.0 0.0}

test wave-crossings "a run of zeros crosses at its start, a touch does not cross" -body {
    wave::crossings {0 1 2 3 4 5 6 7 8} {3 -1 -1 0 0 2 2 0 2}
} -result {{0.75 0.75 fall} {3 3.0 rise}}

test wave-window-equal "a period equal to the data span is accepted" -body {
    wave::window [testing::load wave_ramp {ramp}] 4e-3
} -result {0.0 5.0}

test wave-window-long "a period longer than the data is refused" -body {
    wave::window [testing::load wave_ramp {ramp}] 5e-3
} -returnCodes error -match glob -result "period of 0.005 s is longer than the data*"

test wave-number-word "a word in place of a number argument is refused" -body {
    wave::number PERIOD 2ms positive
} -returnCodes error -result "PERIOD must be a number, got '2ms'"

test wave-number-negative "a negative period is refused" -body {
    wave::number PERIOD -2e-3 positive
} -returnCodes error -result "PERIOD must be positive, got -2e-3"

cleanupTests
