# ==============================================================================
# runner.test   Test runner counts and known misses
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]

set runner [file join $testing::root tests all.tcl]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Two passing tests, two failing ones and a file that stops halfway
proc sample_tests {directory} {
    set preamble "package require tcltest\nnamespace import ::tcltest::*\nconfigure {*}\$argv\n"
    write [file join $directory good.test] [string cat $preamble {
        test good-1 "adds" -body {expr {1 + 1}} -result 2
        test good-2 "joins" -body {string cat a b} -result ab
        cleanupTests
    }]
    write [file join $directory bad.test] [string cat $preamble {
        test bad-known "fails" -body {expr {1 + 1}} -result 3
        test bad-new "fails" -body {error broken} -result 1
        cleanupTests
    }]
}

proc last_line {output} {
    lindex [split $output \n] end
}

test runner-counts "a failure that is not listed fails the run" -setup {
    set scratch [testing::scratch runner]
    sample_tests $scratch
    write [file join $scratch misses] "# none\nbad-known  compares against a wrong sum\n"
} -body {
    lassign [testing::exec_tcl $runner -directory $scratch -misses [file join $scratch misses]] code output
    list $code [last_line $output] [string match "*listed miss: bad-known (compares against a wrong sum)*" $output]
} -cleanup {
    file delete -force $scratch
} -result {1 {2 passed, 1 failed} 1}

test runner-listed "listed failures alone let the run pass" -setup {
    set scratch [testing::scratch runner]
    sample_tests $scratch
    write [file join $scratch misses] "bad-known  wrong sum\nbad-new  raises an error\n"
} -body {
    lassign [testing::exec_tcl $runner -directory $scratch -misses [file join $scratch misses]] code output
    list $code [last_line $output]
} -cleanup {
    file delete -force $scratch
} -result {0 {2 passed, 0 failed}}

test runner-crash "a file that stops early counts as a failure" -setup {
    set scratch [testing::scratch runner]
    sample_tests $scratch
    file delete [file join $scratch bad.test]
    write [file join $scratch crash.test] "package require tcltest\nnamespace import ::tcltest::*\nconfigure {*}\$argv\ntest crash-1 {passes} -body {expr 1} -result 1\nexit 3\n"
    write [file join $scratch misses] ""
} -body {
    lassign [testing::exec_tcl $runner -directory $scratch -misses [file join $scratch misses]] code output
    list $code [last_line $output]
} -cleanup {
    file delete -force $scratch
} -result {1 {3 passed, 1 failed}}

test runner-skipped "skipped tests are counted apart" -setup {
    set scratch [testing::scratch runner]
    sample_tests $scratch
    file delete [file join $scratch bad.test]
    write [file join $scratch skip.test] "package require tcltest\nnamespace import ::tcltest::*\nconfigure {*}\$argv\ntest skip-1 {never runs} -constraints absent -body {expr 1} -result 1\ncleanupTests\n"
    write [file join $scratch misses] ""
} -body {
    lassign [testing::exec_tcl $runner -directory $scratch -misses [file join $scratch misses]] code output
    list $code [last_line $output]
} -cleanup {
    file delete -force $scratch
} -result {0 {2 passed, 0 failed, 1 skipped}}

test runner-reason "a listed miss without a reason stops the run" -setup {
    set scratch [testing::scratch runner]
    sample_tests $scratch
    write [file join $scratch misses] "bad-known\n"
} -body {
    lassign [testing::exec_tcl $runner -directory $scratch -misses [file join $scratch misses]] code output
    list $code $output
} -cleanup {
    file delete -force $scratch
} -result {2 {Error: misses line 1 names a test without a reason}}

cleanupTests
