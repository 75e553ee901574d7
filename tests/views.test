# ==============================================================================
# views.test   The Verilog stub of the top cell, as Yosys reads it
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

namespace eval views {}

# Ports of module odiode as a Yosys front end reads PATH: a list of name and
# direction pairs in declaration order, which Yosys numbers by bit.
proc views::verilog_ports {frontend path} {
    set directory [testing::scratch views]
    set json [file join $directory odiode.json]
    exec yosys -q -p "$frontend $path; hierarchy -top odiode; write_json $json" 2>@1
    set channel [open $json r]
    set modules [dict get [json::json2dict [read $channel]] modules]
    close $channel
    file delete -force $directory
    set ports {}
    dict for {name port} [dict get $modules odiode ports] {
        lappend ports [list [lindex [dict get $port bits] 0] $name [dict get $port direction]]
    }
    lmap port [lsort -integer -index 0 $ports] {lrange $port 1 2}
}

# Ports of .subckt odiode in the top cell's netlist, in order
proc views::spice_ports {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+odiode\s+(.*)$} $text -> ports]} {
        error "$path has no .subckt odiode"
    }
    return $ports
}

# Names of the stub's ports if each is inout, else an error
proc views::inout_names {ports} {
    lmap port $ports {
        lassign $port name direction
        if {$direction ne "inout"} {
            error "port $name is $direction, not inout"
        }
        set name
    }
}

set stub     [file join $testing::root cells odiode.v]
set netlist  [file join $testing::root cells odiode.spice]
set swapped  [file join $testing::root tests cases odiode_swapped.v]

test views-verilog "read_verilog reads the stub with the top cell's ports in order" -body {
    expr {[views::inout_names [views::verilog_ports read_verilog $stub]] eq [views::spice_ports $netlist]}
} -result 1

test views-slang "read_slang reads the stub with the top cell's ports in order" -body {
    expr {[views::inout_names [views::verilog_ports read_slang $stub]] eq [views::spice_ports $netlist]}
} -result 1

test views-ports "the top cell's ports are inp inn out vss" -body {
    views::spice_ports $netlist
} -result {inp inn out vss}

test views-swapped "a stub with inp and inn swapped does not match" -body {
    expr {[views::inout_names [views::verilog_ports read_verilog $swapped]] eq [views::spice_ports $netlist]}
} -result 0

cleanupTests
