# ==============================================================================
# rectify.tcl   Efficiency, reverse charge and pulses of one period
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main {FILE PERIOD} {
    lassign $argv path period
    set period [wave::number PERIOD $period positive]
    wave::rectify [wave::load $path {vin iin vout iout gate}] $period
}
