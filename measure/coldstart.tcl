# ==============================================================================
# coldstart.tcl   Start time and early gate level of a cold start
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main {FILE PERIOD LEVEL} {
    lassign $argv path period level
    set period [wave::number PERIOD $period positive]
    set level [wave::number LEVEL $level]
    wave::coldstart [wave::load $path {vout gate ibias}] $period $level
}
