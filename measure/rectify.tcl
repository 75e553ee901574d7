# ==============================================================================
# rectify.tcl   Efficiency, reverse charge and pulses of one period
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main {FILE PERIOD PERIODS} {
    lassign $argv path period count
    set period [wave::number PERIOD $period positive]
    set count [wave::number PERIODS $count positive]
    if {$count != int($count)} {
        wave::fail "PERIODS must be a whole number, got $count"
    }
    wave::rectify [wave::load $path {vin iin vout iout gate}] $period [expr {int($count)}]
}
