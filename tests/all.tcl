# ==============================================================================
# all.tcl   Runs every test file and counts the results
# ==============================================================================

set directory [file dirname [file normalize [info script]]]
set misses_path [file join $directory misses]

if {[llength $argv] % 2} {
    puts "Error: options come in pairs: -directory DIR -misses FILE"
    exit 2
}
foreach {option value} $argv {
    switch -- $option {
        -directory {set directory [file normalize $value]}
        -misses    {set misses_path [file normalize $value]}
        default {
            puts "Error: unknown option $option"
            exit 2
        }
    }
}

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

set misses [dict create]
if {[catch {open $misses_path r} channel]} {
    puts "Error: cannot read the misses list $misses_path"
    exit 2
}
set line_number 0
foreach line [split [read $channel] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "Error: misses line $line_number names a test without a reason"
        exit 2
    }
    dict set misses $name $reason
}
close $channel

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

set passed 0
set failed 0
set skipped 0
set missed {}
set seen [dict create]

set files [lsort [glob -nocomplain -directory $directory *.test]]
if {![llength $files]} {
    puts "Error: no test files in $directory"
    puts "0 passed, 0 failed"
    exit 1
}

foreach path $files {
    set file [file tail $path]
    set command [list [info nameofexecutable] $path -verbose "body pass skip error" 2>@1]
    set channel [open |$command r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    }

    set results [dict create]
    set total {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set results $name pass
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict set results $name skip
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set results $name fail
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                       $line -> all pass skip fail]} {
            set total [list $all $pass $skip $fail]
        }
    }

    # per test
    set counts [dict create pass 0 skip 0 fail 0]
    set failures {}
    dict for {name result} $results {
        dict set seen $name $result
        dict incr counts $result
        if {$result eq "fail"} {
            if {[dict exists $misses $name]} {
                lappend missed $name
            } else {
                lappend failures $name
            }
        }
    }
    incr passed [dict get $counts pass]
    incr skipped [dict get $counts skip]
    incr failed [llength $failures]

    # A file that stops early or disagrees with its own count is one failure.
    set complete [expr {$status == 0 && [llength $total] == 4
        && [lindex $total 0] == [dict size $results]
        && [lindex $total 1] == [dict get $counts pass]
        && [lindex $total 2] == [dict get $counts skip]
        && [lindex $total 3] == [dict get $counts fail]}]
    if {!$complete} {
        incr failed
        lappend failures "$file (did not finish)"
    }

    puts [format "%-20s %3d passed, %d failed" $file [dict get $counts pass] [dict get $counts fail]]
    if {[llength $failures]} {
        puts [string trimright $output]
        foreach failure $failures {
            puts "FAILED: $failure"
        }
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "listed miss $name matches no test"
    } elseif {[dict get $seen $name] eq "pass"} {
        puts "listed miss $name now passes"
    }
}

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed ? 1 : 0}]
