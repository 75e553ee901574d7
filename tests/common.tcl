# ==============================================================================
# common.tcl   Helpers shared by the test files
# ==============================================================================

package require tcltest 2.5

namespace eval testing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $testing::root measure wave.tcl]
source [file join $testing::root tests cases params.tcl]

proc testing::case {name} {
    variable root
    file join $root tests cases $name.dat
}

proc testing::load {name columns} {
    wave::load [case $name] $columns
}

# Fresh directory for files a test writes
proc testing::scratch {label} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $base odiode-$label-[pid]-[clock microseconds]]
    file mkdir $path
    return $path
}

# ------------------------------------------------------------------------------
# Running scripts
# ------------------------------------------------------------------------------

# Runs a Tcl script with stderr folded into stdout, returns {code output}
proc testing::exec_tcl {script args} {
    set command [list [info nameofexecutable] $script {*}$args 2>@1]
    set channel [open |$command r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set code [lindex $status end]
    }
    list $code [string trimright $output \n]
}

proc testing::run {script args} {
    variable root
    exec_tcl [file join $root measure $script] {*}$args
}

# Checks {code output} against an exit code and one item a line, in order:
# {name value tolerance} for a figure, {note pattern} or {Error pattern}.
proc testing::expect {result code expected} {
    lassign $result found output
    if {$found != $code} {
        return "exit code $found, output:\n$output"
    }
    set lines [split $output \n]
    if {[llength $lines] != [llength $expected]} {
        return "[llength $lines] lines, not [llength $expected]:\n$output"
    }
    foreach line $lines item $expected {
        lassign $item name value tolerance
        if {$name in {note Error}} {
            if {![string match "$name: $value" $line]} {
                return "'$line' does not match '$name: $value'"
            }
        } elseif {![regexp {^(\w+) = (\S+)$} $line -> figure number]
                  || $figure ne $name
                  || ![string is double -strict $number]
                  || abs($number - $value) > $tolerance} {
            return "'$line' is not $name = $value within $tolerance"
        }
    }
    return ok
}

# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

# Expected result is {value tolerance}
proc testing::within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}

tcltest::customMatch within testing::within

# Expected result is {first second tolerance}, for a pair of figures
proc testing::within_pair {expected actual} {
    lassign $expected first second tolerance
    expr {[llength $actual] == 2
          && [testing::within [list $first $tolerance] [lindex $actual 0]]
          && [testing::within [list $second $tolerance] [lindex $actual 1]]}
}

tcltest::customMatch within2 testing::within_pair
