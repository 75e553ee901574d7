# ==============================================================================
# samples.test   Mismatch sample summary
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure samples.tcl]
set cases [file join $root tests cases]
set runs [lmap index {1 2 3 4} {file join $cases samples_run$index.log}]

# offsets -4 -6 -2 -8: mean -5, sigma sqrt(20/3)
test samples-1.1 {mean and sigma of the named figure only} -body {
    set summary [samples::summary offset_mv $runs]
    list [dict get $summary count] [dict get $summary mean] \
        [format %.6f [dict get $summary sigma]] [format %.6f [dict get $summary high]]
} -result [list 4 -5.0 [format %.6f [expr {sqrt(20 / 3.0)}]] [format %.6f [expr {-5 + 3 * sqrt(20 / 3.0)}]]]

test samples-1.2 {the order of the runs does not matter} -body {
    set forward [samples::summary offset_mv $runs]
    set backward [samples::summary offset_mv [lreverse $runs]]
    expr {[dict get $forward sigma] == [dict get $backward sigma] && [dict get $forward low] < -5}
} -result 1

test samples-2.1 {a value that is no number fails} -body {
    samples::summary offset_mv [list [lindex $runs 0] [file join $cases samples_garbled.log]]
} -returnCodes error -match glob -result {*no number*}

test samples-2.2 {a missing log fails} -body {
    samples::summary offset_mv [list [lindex $runs 0] [file join $cases nothing.log]]
} -returnCodes error -match glob -result {no log*}

test samples-2.3 {a figure printed twice fails} -body {
    samples::summary offset_mv [list [lindex $runs 0] [file join $cases samples_twice.log]]
} -returnCodes error -match glob -result {*2 times*}

test samples-2.4 {a figure no run prints fails} -body {
    samples::summary trip_mv $runs
} -returnCodes error -match glob -result {*0 times*}

test samples-2.5 {one run is not enough} -body {
    samples::summary offset_mv [lrange $runs 0 0]
} -returnCodes error -match glob -result {*at least 2*}

test samples-3.1 {the script prints figures} -body {
    exec tclsh [file join $root measure samples.tcl] offset_mv {*}$runs
} -match glob -result "count = 4\nmean = -5\nsigma = 2.58199*"

test samples-4.1 {tally counts the runs over the limit and the worst} -body {
    set result [samples::tally offset_mv -5 $runs]
    list [dict get $result count] [dict get $result worst] [dict get $result over] \
        [llength [dict get $result unread]]
} -result {4 -2 2 0}

test samples-4.2 {a run with no number is unread, never counted as a pass} -body {
    set result [samples::tally offset_mv -5 [list {*}$runs [file join $cases samples_garbled.log]]]
    list [dict get $result count] [dict get $result over] [dict get $result unread]
} -result [list 4 2 [list [file join $cases samples_garbled.log]]]

test samples-4.3 {the script fails on an unread run} -body {
    catch {exec tclsh [file join $root measure samples.tcl] -max -5 offset_mv \
        {*}$runs [file join $cases nothing.log]} output
    set output
} -match glob -result "offset_mv: 4 runs, worst -2, best -8, 2 over -5\nError: *nothing.log prints no offset_mv*"

test samples-4.4 {the script prints the tally} -body {
    exec tclsh [file join $root measure samples.tcl] -max -5 offset_mv {*}$runs
} -result "offset_mv: 4 runs, worst -2, best -8, 2 over -5"

test samples-4.5 {a lower limit counts the runs under it, the lowest is the worst} -body {
    set result [samples::tally offset_mv -5 $runs min]
    list [dict get $result worst] [dict get $result best] [dict get $result over]
} -result {-8 -2 2}

test samples-4.6 {the script prints the tally against a lower limit} -body {
    exec tclsh [file join $root measure samples.tcl] -min -5 offset_mv {*}$runs
} -result "offset_mv: 4 runs, worst -8, best -2, 2 under -5"

test samples-4.7 {a sense other than max or min fails} -body {
    samples::tally offset_mv -5 $runs mean
} -returnCodes error -result {sense mean is neither max nor min}

# rectify logs: one run fires twice, the other once and late
set fired [file join $cases samples_fired.log]
set late [file join $cases samples_late.log]

test samples-5.1 {a run with one turn-on is under two, in either order} -body {
    lmap paths [list [list $fired $late] [list $late $fired]] {
        set result [samples::tally pulses 2 $paths min]
        list [dict get $result worst] [dict get $result best] [dict get $result over]
    }
} -result {{1 2 1} {1 2 1}}

test samples-5.2 {the lowest forward share is the worst, in either order} -body {
    lmap paths [list [list $fired $late] [list $late $fired]] {
        set result [samples::tally forward_on_pct 95 $paths min]
        list [dict get $result worst] [dict get $result best] [dict get $result over]
    }
} -result {{93.5 99.2 1} {93.5 99.2 1}}

test samples-5.3 {two turn-ons are neither over nor under two} -body {
    list [exec tclsh [file join $root measure samples.tcl] -max 2 pulses $fired $fired] \
        [exec tclsh [file join $root measure samples.tcl] -min 2 pulses $fired $fired]
} -result {{pulses: 2 runs, worst 2, best 2, 0 over 2} {pulses: 2 runs, worst 2, best 2, 0 under 2}}

test samples-5.4 {a log without the forward share fails the tally} -body {
    catch {exec tclsh [file join $root measure samples.tcl] -min 95 forward_on_pct \
        $fired [lindex $runs 0]} output
    set output
} -match glob -result "forward_on_pct: 1 runs, worst 99.2, best 99.2, 0 under 95\nError: *samples_run1.log prints no forward_on_pct\nchild process exited abnormally"

cleanupTests
