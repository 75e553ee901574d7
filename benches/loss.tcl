# ==============================================================================
# loss.tcl   Block losses of the rectify bench on transistors
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches deck.tcl]

namespace eval loss {
    variable columns {
        converter   p_converter
        pass_switch p_switch
        comparator  p_comparator
        gate_driver p_driver
        bias        p_bias
    }
    # run settings that a row may give as well
    variable forwarded {periods freq rsrc cbuf}
}

proc loss::fail {message} {
    puts stderr "Error: $message"
    exit 1
}

proc loss::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq {}} {
        fail "$key is not set"
    }
    return $::env($key)
}

# ------------------------------------------------------------------------------
# Top level with its block currents
# ------------------------------------------------------------------------------

# Rewrites the top cell with a 0 V source between every block port and its
# net, vss excepted. Instance and net names stay, so probes and .ic lines
# of the rectify deck still reach the same nodes. Returns the subcircuit
# text and, for each power column, its block-side nets and their sources.
proc loss::wrap {path} {
    variable columns
    set text [deck::read_text $path]
    if {![regexp -line {^\.subckt\s+odiode\s+(.*)$} $text -> ports]} {
        fail "$path holds no .subckt odiode"
    }
    set ports [regexp -all -inline {\S+} $ports]
    if {[lindex $ports end] ne "vss"} {
        fail "the last port of odiode is [lindex $ports end], not vss"
    }

    set lines [list ".subckt odiode [join $ports]"]
    set instances {}
    set probes [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+odiode\M} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set instance [lindex $fields 0]
        set cell [lindex $fields end]
        if {![string match -nocase x* $instance] || ![dict exists $columns $cell]} {
            fail "odiode line '$line' is not an instance of a known block"
        }
        set column [dict get $columns $cell]
        if {[dict exists $probes $column]} {
            fail "odiode holds block $cell more than once"
        }

        set wired {}
        set pairs {}
        foreach net [lrange $fields 1 end-1] {
            if {$net eq "vss"} {
                lappend wired $net
                continue
            }
            set inner ${instance}_$net
            set source v$inner
            if {[dict exists $pairs $inner]} {
                fail "instance $instance has two ports on net $net"
            }
            lappend lines [format "%-16s %-8s %-16s 0" $source $net $inner]
            lappend wired $inner
            dict set pairs $inner $source
        }
        lappend instances [format "%-8s %s %s" $instance [join $wired] $cell]
        dict set probes $column $pairs
    }

    foreach {cell column} $columns {
        if {![dict exists $probes $column]} {
            fail "odiode holds no $cell"
        }
    }
    lappend lines {*}$instances ".ends odiode"
    list [join $lines \n] $probes
}

# Save lines and the power of each block, port voltages taken on the block
# side of each source against the bench ground, which is vss
proc loss::control {probes} {
    set saves {}
    set powers {}
    dict for {column pairs} $probes {
        set terms {}
        dict for {inner source} $pairs {
            lappend saves "save v(xdut.$inner) i(v.xdut.$source)"
            lappend terms "v(xdut.$inner) * i(v.xdut.$source)"
        }
        lappend powers "let $column = [join $terms { + }]"
    }
    list [join $saves \n] [join $powers \n]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set header  [loss::setting header]
set netlist [loss::setting netlist]
set folder  [loss::setting dir]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        loss::fail "cannot read $path"
    }
}
if {![file isdirectory $folder]} {
    loss::fail "no run folder $folder"
}

set params [list amp [loss::setting amp] rload [loss::setting rload]]
foreach name $loss::forwarded {
    if {[info exists env(SIGNOFF_[string toupper $name])]} {
        lappend params $name [loss::setting $name]
    }
}

if {[catch {
    lassign [loss::wrap [file join $root cells odiode.spice]] top probes
    lassign [loss::control $probes] saves powers
    set dut [join [list ".include \"$header\"" ".include \"$netlist\"" $top] \n]
    set after [join [list \
        "* block powers" \
        $powers \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata loss.dat vin iin vout iout period periods [join [dict keys $probes]]"] \n]
    set deck [deck::rectify $dut -params $params -before $saves -after $after]
} message]} {
    loss::fail $message
}
if {![regexp -line {^xdut\s+\S+\s+\S+\s+\S+\s+0\s+odiode\s*$} $deck]} {
    loss::fail "the rectify deck does not tie the vss of xdut to ground"
}
deck::write_text [file join $folder loss.sp] "$deck\n"

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set log [file join $folder loss.log]
set result [file join $folder loss.dat]
file delete -force $result
cd $folder
set status [catch {exec ngspice -b loss.sp >$log 2>@1} message]
if {[catch {deck::log_error $log} line]} {
    loss::fail "ngspice left no log (see $log)"
}
if {$line ne {}} {
    loss::fail "ngspice: $line (see $log)"
}
if {$status} {
    loss::fail "ngspice failed: $message (see $log)"
}
if {![file isfile $result] || [file size $result] == 0} {
    loss::fail "ngspice wrote no $result (see $log)"
}

# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

set reduction [list [info nameofexecutable] [file join $root measure loss.tcl] $result]
set status [catch {exec {*}$reduction 2>@1} output]
if {$status} {
    set reason [lsearch -inline -glob [split $output \n] "Error: *"]
    if {$reason eq {}} {
        set reason "Error: the reduction failed: $output"
    }
    puts stderr $reason
    exit 1
}
set figures 0
foreach line [split $output \n] {
    if {[regexp {^\w+ = \S+$} $line]} {
        puts $line
        incr figures
    }
}
if {!$figures} {
    loss::fail "the reduction printed no figure"
}
