# ==============================================================================
# curves.tcl   Datasheet curves and tables from runs of the benches
# ==============================================================================
# Three steps, each from the command line:
#
#   collect OUT.csv -params {P ...} -figures {F ...} [-optional] CORNER=FOLDER ...
#       one row a run of each signoff sim folder: corner, the run's parameters
#       as its deck sets them, and its figures. A figure that a run does not
#       print fails, unless -optional, which leaves the field empty.
#   lowest IN.csv OUT.csv -step V
#       the lowest working amplitude of each corner, from a collect table of
#       amp_v, pulses and reverse_pct
#   hold IN.csv OUT.csv -cbuf F -from V -to V
#       the time for the buffer to fall from one voltage to the other on the
#       quiescent current, from a collect table of vdd and iq_ua

source [file join [file dirname [file dirname [file normalize [info script]]]] benches deck.tcl]
source [file join [file dirname [file normalize [info script]]] samples.tcl]

namespace eval curves {
    variable number_form {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    # most reverse charge, in %, at which a point still works
    variable reverse_limit 5.0
    variable pulses_wanted 2
}

proc curves::read_text {path} {
    deck::read_text $path
}

proc curves::number {text where} {
    samples::number $text $where
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The value that a deck's last .param line gives the name
proc curves::run_param {path name} {
    set value {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> text]} {
            set value $text
        }
    }
    if {$value eq {}} {
        error "$path sets no .param $name"
    }
    number $value $path
}

# The one value that a log prints under the name, or {} where it prints none
proc curves::run_figure {path name} {
    variable number_form
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> text]} {
            lappend found [number $text $path]
        }
    }
    if {[llength $found] > 1} {
        error "$path prints $name [llength $found] times"
    }
    return [lindex $found 0]
}

# Run folders of a signoff sim output folder, each with its deck
proc curves::runs {folder} {
    set runs {}
    foreach run [lsort -dictionary [glob -nocomplain -directory $folder -type d -- spec/*/*]] {
        if {[file exists [file join $run run.sp]]} {
            lappend runs $run
        }
    }
    if {![llength $runs]} {
        error "no runs in $folder"
    }
    return $runs
}

# Rows of corner, parameters and figures, sorted by the parameters
proc curves::collect {params figures optional corners} {
    set rows {}
    foreach {corner folder} $corners {
        set block {}
        foreach run [runs $folder] {
            set log [file join $run post.log]
            if {![file exists $log]} {
                set log [file join $run run.log]
            }
            set row [list $corner]
            foreach name $params {
                lappend row [run_param [file join $run run.sp] $name]
            }
            foreach name $figures {
                set value [run_figure $log $name]
                if {$value eq {} && !$optional} {
                    error "$log prints no $name"
                }
                lappend row $value
            }
            lappend block $row
        }
        for {set index [llength $params]} {$index >= 1} {incr index -1} {
            set block [lsort -real -index $index $block]
        }
        set seen [dict create]
        foreach row $block {
            set key [lrange $row 0 [llength $params]]
            if {[dict exists $seen $key]} {
                error "$folder holds two runs at $corner [lrange $key 1 end]"
            }
            dict set seen $key 1
        }
        lappend rows {*}$block
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc curves::write_csv {path header rows} {
    set stream [open $path.partial w]
    puts $stream [join $header ,]
    foreach row $rows {
        puts $stream [join $row ,]
    }
    close $stream
    file rename -force $path.partial $path
}

# Records of a table as dicts, each with its line for messages
proc curves::read_csv {path header} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path does not start with the header [join $header ,]"
    }
    set records {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $line_number has [llength $fields] fields, not [llength $header]"
        }
        set record [dict create line "$path line $line_number"]
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    if {![llength $records]} {
        error "$path holds no rows"
    }
    return $records
}

# Corners in their first order, each with its records
proc curves::by_corner {records} {
    set corners [dict create]
    foreach record $records {
        dict lappend corners [dict get $record corner] $record
    }
    return $corners
}

# ------------------------------------------------------------------------------
# Lowest working amplitude
# ------------------------------------------------------------------------------
# A point works when it turns the switch on twice a period with at most 5 %
# reverse charge. From the highest amplitude down, the lowest working one is
# the last before the first that does not work; a point that printed no
# figure does not work. The highest amplitude must work.

proc curves::works {record} {
    variable reverse_limit
    variable pulses_wanted
    set where [dict get $record line]
    set pulses [dict get $record pulses]
    set reverse [dict get $record reverse_pct]
    if {$pulses eq {} || $reverse eq {}} {
        return 0
    }
    expr {[number $pulses $where] == $pulses_wanted && [number $reverse $where] <= $reverse_limit}
}

# Rows of corner, lowest amplitude, step, and the first amplitude below it
# with its turn-ons and reverse charge (empty where it printed no figure or
# where the search reached its lowest point)
proc curves::lowest {records step} {
    set rows {}
    dict for {corner points} [by_corner $records] {
        set points [lsort -real -decreasing -index 0 \
                        [lmap record $points {list [number [dict get $record amp_v] [dict get $record line]] $record}]]
        if {![works [lindex $points 0 1]]} {
            error "$corner does not work at its highest amplitude, [lindex $points 0 0] V"
        }
        set lowest [lindex $points 0 0]
        set below [list {} {} {}]
        foreach point [lrange $points 1 end] {
            lassign $point amplitude record
            if {![works $record]} {
                set below [list $amplitude [dict get $record pulses] [dict get $record reverse_pct]]
                break
            }
            set lowest $amplitude
        }
        lappend rows [list $corner $lowest $step {*}$below]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Hold time
# ------------------------------------------------------------------------------
# The buffer C falls at I(V) / C, so the time from v_high to v_low is
# C times the integral of dV / I(V), taken by trapezoids over the measured
# points, which must include both ends.

proc curves::hold {records cbuf v_high v_low} {
    set rows {}
    dict for {corner points} [by_corner $records] {
        set points [lsort -real -index 0 [lmap record $points {
            set where [dict get $record line]
            list [number [dict get $record vdd] $where] [number [dict get $record iq_ua] $where]
        }]]
        set inside {}
        foreach point $points {
            set voltage [lindex $point 0]
            if {$voltage >= $v_low - 1e-9 && $voltage <= $v_high + 1e-9} {
                lappend inside $point
            }
        }
        if {[llength $inside] < 2 || abs([lindex $inside 0 0] - $v_low) > 1e-9
            || abs([lindex $inside end 0] - $v_high) > 1e-9} {
            error "$corner has no quiescent current at both $v_low and $v_high V"
        }
        set seconds 0.0
        foreach left [lrange $inside 0 end-1] right [lrange $inside 1 end] {
            lassign $left v1 i1
            lassign $right v2 i2
            if {$i1 <= 0 || $i2 <= 0} {
                error "$corner: a quiescent current of zero or less holds the buffer for ever"
            }
            set seconds [expr {$seconds + $cbuf * ($v2 - $v1) * (1.0 / ($i1 * 1e-6) + 1.0 / ($i2 * 1e-6)) / 2}]
        }
        lappend rows [list $corner [lindex $inside 0 1] [lindex $inside end 1] $seconds]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc curves::options {arguments names} {
    set options [dict create]
    set rest {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "-optional"} {
            dict set options optional 1
            continue
        }
        if {[string index $argument 0] eq "-"} {
            set name [string range $argument 1 end]
            if {$name ni $names || ![llength $arguments]} {
                error "unknown option or missing value: $argument"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
            continue
        }
        lappend rest $argument
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            error "-$name is needed"
        }
    }
    list $options $rest
}

proc curves::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        collect {
            lassign [options $arguments {params figures}] options rest
            set rest [lassign $rest output]
            set corners {}
            foreach pair $rest {
                if {![regexp {^(\w+)=(.+)$} $pair -> corner folder]} {
                    error "runs are given as CORNER=FOLDER, not '$pair'"
                }
                lappend corners $corner $folder
            }
            if {$output eq {} || ![llength $corners]} {
                error "collect needs an output and at least one CORNER=FOLDER"
            }
            set optional [expr {[dict exists $options optional] ? 1 : 0}]
            set params [dict get $options params]
            set figures [dict get $options figures]
            write_csv $output [list corner {*}$params {*}$figures] \
                [collect $params $figures $optional $corners]
        }
        lowest {
            lassign [options $arguments {step}] options rest
            lassign $rest input output
            set records [read_csv $input {corner amp pulses reverse_pct}]
            set records [lmap record $records {dict set record amp_v [dict get $record amp]}]
            write_csv $output {corner lowest_v step_v below_v below_pulses below_reverse_pct} \
                [lowest $records [dict get $options step]]
        }
        hold {
            lassign [options $arguments {cbuf from to}] options rest
            lassign $rest input output
            set records [read_csv $input {corner vdd iq_ua}]
            write_csv $output {corner iq_low_ua iq_high_ua hold_s} \
                [hold $records [dict get $options cbuf] [dict get $options from] [dict get $options to]]
        }
        default {
            error "usage: tclsh curves.tcl collect|lowest|hold ..."
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {curves::main $argv} message]} {
        puts "Error: $message"
        exit 1
    }
}
