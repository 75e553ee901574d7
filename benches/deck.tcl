# ==============================================================================
# deck.tcl   Rectify stimulus around another device under test
# ==============================================================================

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ngspice lines that void a run
    variable error_form [join {
        {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {Unable to open}
        {Too (few|many) parameters}
        {^Undefined parameter}
        {is not a valid .* line, ignored}
        {could not find a valid modelname}
    } |]
}

proc deck::fail {message} {
    return -code error -errorcode {DECK INPUT} $message
}

proc deck::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The first line of an ngspice log that voids the run, or nothing
proc deck::log_error {path} {
    variable error_form
    foreach line [split [read_text $path] \n] {
        if {[regexp $error_form $line]} {
            return [string trim $line]
        }
    }
    return {}
}

proc deck::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Returns the rectify deck with its top-level include replaced by dut, its
# .param values replaced from params, the initial condition lines replaced by
# ic when given, and control text added before its first .control and before
# .end. Every anchor must be found once, so that a changed deck fails here
# and is not simulated half-converted.
proc deck::rectify {dut args} {
    variable root
    set options [dict merge {
        -source  {}
        -params  {}
        -ic      {}
        -before  {}
        -after   {}
    } $args]
    dict with options {}
    if {${-source} eq {}} {
        set -source [file join $root benches rectify.sp]
    }

    set found [dict create include 0 control 0 end 0]
    set unused [dict keys ${-params}]
    set lines {}
    foreach line [split [read_text ${-source}] \n] {
        if {[regexp {^\.include\s+\S*cells/odiode\.spice\s*$} $line]} {
            dict incr found include
            lappend lines [string trimright $dut \n]
            continue
        }
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists ${-params} $name]} {
            lappend lines [format ".param %-7s = %s" $name [dict get ${-params} $name]]
            set unused [lsearch -all -inline -not -exact $unused $name]
            continue
        }
        if {${-ic} ne {} && [regexp {^\.ic\s+v\(xdut\.} $line]} {
            dict incr found ic
            lappend lines ${-ic}
            continue
        }
        if {[regexp {^\.control\s*$} $line] && ![dict get $found control]} {
            dict incr found control
            if {${-before} ne {}} {
                lappend lines ".control" [string trimright ${-before} \n] ".endc"
            }
        }
        if {[regexp {^\.end\s*$} $line]} {
            dict incr found end
            if {${-after} ne {}} {
                lappend lines ".control" [string trimright ${-after} \n] ".endc"
            }
        }
        lappend lines $line
    }

    foreach {anchor text} {include ".include of cells/odiode.spice" control ".control" end ".end"} {
        if {[dict get $found $anchor] != 1} {
            fail "[file tail ${-source}] has [dict get $found $anchor] lines of $text, not one"
        }
    }
    if {${-ic} ne {} && ![dict exists $found ic]} {
        fail "[file tail ${-source}] has no .ic line on xdut nodes"
    }
    if {[llength $unused]} {
        fail "[file tail ${-source}] has no .param [join $unused {, }]"
    }
    join $lines \n
}
