# ==============================================================================
# offset.tcl   Comparator trip points on a slow vdiff ramp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main FILE {
    wave::trips [wave::load [lindex $argv 0] {vdiff gate vout}]
}
