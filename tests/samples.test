# ==============================================================================
# samples.test   Mismatch sample summary
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure samples.tcl]
set cases [file join $root tests cases]

# samples -4 -6 -2 -8: mean -5, sigma sqrt(20/3)
test samples-1.1 {mean and sigma of one row only} -body {
    set summary [samples::summary [file join $cases samples_offset.csv] comparator_offset]
    list [dict get $summary count] [dict get $summary mean] \
        [format %.6f [dict get $summary sigma]] [format %.6f [dict get $summary high]]
} -result [list 4 -5.0 [format %.6f [expr {sqrt(20 / 3.0)}]] [format %.6f [expr {-5 + 3 * sqrt(20 / 3.0)}]]]

test samples-1.2 {low bound lies below the mean} -body {
    set summary [samples::summary [file join $cases samples_offset.csv] comparator_offset]
    expr {[dict get $summary low] < [dict get $summary mean]}
} -result 1

test samples-2.1 {a value that is no number fails} -body {
    samples::summary [file join $cases samples_garbled.csv] comparator_offset
} -returnCodes error -match glob -result {*no number*}

test samples-2.2 {a missing table fails} -body {
    samples::summary [file join $cases nothing.csv] comparator_offset
} -returnCodes error -match glob -result {no table*}

test samples-2.3 {a row with one sample fails} -body {
    samples::summary [file join $cases samples_offset.csv] bias_startup
} -returnCodes error -match glob -result {*at least 2*}

test samples-3.1 {the script prints figures} -body {
    exec tclsh [file join $root measure samples.tcl] [file join $cases samples_offset.csv] comparator_offset
} -match glob -result "count = 4\nmean = -5\nsigma = 2.58199*"

cleanupTests
