# ==============================================================================
# samples.tcl   Mean and spread of a row's mismatch samples
# ==============================================================================

package require csv

namespace eval samples {}

# Returns a dict of count, mean, sigma, low and high (mean -+ 3 sigma).
proc samples::summary {path row} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set stream [open $path]
    set header [csv::split [gets $stream]]
    set row_column [lsearch -exact $header row]
    set value_column [lsearch -exact $header value]
    if {$row_column < 0 || $value_column < 0} {
        close $stream
        error "$path has no row and value columns"
    }

    set values {}
    while {[gets $stream line] >= 0} {
        if {$line eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[lindex $fields $row_column] ne $row} {
            continue
        }
        set text [lindex $fields $value_column]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
            close $stream
            error "$row has a value '$text' that is no number"
        }
        lappend values $text
    }
    close $stream

    set count [llength $values]
    if {$count < 2} {
        error "$row has $count samples in $path, at least 2 are needed"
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

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2 || [catch {samples::summary {*}$argv} result]} {
        puts "Error: [expr {[llength $argv] == 2 ? $result : {usage: tclsh samples.tcl VALUES_CSV ROW}}]"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
