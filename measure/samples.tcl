# ==============================================================================
# samples.tcl   Mean and spread of a figure over mismatch runs
# ==============================================================================

namespace eval samples {
    variable number_form {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# A number of a table or log, or an error naming where it stands; scan,
# because expr reads a leading zero as octal
proc samples::number {text where} {
    variable number_form
    if {![regexp $number_form $text]} {
        error "$where: '$text' is no number"
    }
    scan $text %g value
    return $value
}

# Returns the one value that a run's log prints under the name.
proc samples::value {path name} {
    variable number_form
    if {![file readable $path]} {
        error "no log $path"
    }
    set stream [open $path]
    set found {}
    while {[gets $stream line] >= 0} {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> text]} {
            if {![regexp $number_form $text]} {
                close $stream
                error "$path prints $name = $text, which is no number"
            }
            lappend found $text
        }
    }
    close $stream
    if {[llength $found] != 1} {
        error "$path prints $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Returns a dict of count, mean, sigma, low and high (mean -+ 3 sigma).
proc samples::summary {name paths} {
    set values {}
    foreach path $paths {
        lappend values [value $path $name]
    }
    set count [llength $values]
    if {$count < 2} {
        error "$count runs of $name, at least 2 are needed"
    }

    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
                low [expr {$mean - 3 * $sigma}] high [expr {$mean + 3 * $sigma}]]
}

# Returns a dict of count, worst and best, over (how many runs are beyond
# the limit) and unread (the logs that print no number under the name).
# With sense max the limit is an upper one and the worst value the highest;
# with sense min it is a lower one and the worst value the lowest. A run the
# bench refused prints no figure, so it is counted apart and never as a pass.
proc samples::tally {name limit paths {sense max}} {
    if {$sense ni {max min}} {
        error "sense $sense is neither max nor min"
    }
    set values {}
    set unread {}
    foreach path $paths {
        if {[catch {value $path $name} value]} {
            lappend unread $path
            continue
        }
        lappend values $value
    }
    set other [expr {$sense eq "max" ? "min" : "max"}]
    set worst [expr {[llength $values] ? [tcl::mathfunc::$sense {*}$values] : ""}]
    set best [expr {[llength $values] ? [tcl::mathfunc::$other {*}$values] : ""}]
    set over 0
    foreach value $values {
        if {($sense eq "max" && $value > $limit) || ($sense eq "min" && $value < $limit)} {
            incr over
        }
    }
    return [dict create count [llength $values] worst $worst best $best over $over unread $unread]
}

if {[info script] eq $::argv0} {
    if {[lindex $argv 0] in {-max -min}} {
        if {[llength $argv] < 4} {
            puts "Error: usage: tclsh samples.tcl -max|-min LIMIT NAME LOG..."
            exit 1
        }
        lassign $argv option limit name
        set sense [string range $option 1 end]
        set result [samples::tally $name $limit [lrange $argv 3 end] $sense]
        set beyond [expr {$sense eq "max" ? "over" : "under"}]
        puts "$name: [dict get $result count] runs, worst [dict get $result worst],\
              best [dict get $result best], [dict get $result over] $beyond $limit"
        foreach path [dict get $result unread] {
            puts "Error: $path prints no $name"
        }
        exit [expr {[llength [dict get $result unread]] > 0}]
    }
    if {[llength $argv] < 1} {
        puts "Error: usage: tclsh samples.tcl NAME LOG..."
        exit 1
    }
    if {[catch {samples::summary [lindex $argv 0] [lrange $argv 1 end]} result]} {
        puts "Error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
