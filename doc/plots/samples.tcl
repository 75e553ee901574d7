# ==============================================================================
# samples.tcl   Offset and turn-on trips of mismatch runs
# ==============================================================================

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
            measure samples.tcl]

namespace eval trips {
    variable figures {offset_mv turnon_mv}
}

# One line of figures a run, in the natural order of the run folders
proc trips::collect {folder} {
    variable figures
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set logs [lsort -dictionary [glob -nocomplain -directory $folder -- */post.log]]
    if {[llength $logs] < 2} {
        error "[llength $logs] run logs in $folder, at least 2 are needed"
    }
    set lines [list [join $figures " "]]
    foreach log $logs {
        lappend lines [join [lmap name $figures {samples::value $log $name}] " "]
    }
    return [join $lines \n]\n
}

proc trips::write {folder output} {
    set text [collect $folder]
    set partial $output.partial
    set stream [open $partial w]
    puts -nonewline $stream $text
    close $stream
    file rename -force $partial $output
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts "Error: usage: tclsh samples.tcl FOLDER OUTPUT"
        exit 1
    }
    if {[catch {trips::write {*}$argv} result]} {
        puts "Error: $result"
        exit 1
    }
}
