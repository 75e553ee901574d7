# ==============================================================================
# rectify.tcl   Efficiency, reverse charge and pulses of one period
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# The run writes its period and the count of measured periods as columns.
wave::main {FILE} {
    set data [wave::load [lindex $argv 0] {vin iin vout iout gate period periods}]
    set period [wave::setting $data period]
    set count [wave::setting $data periods]
    if {$count != int($count)} {
        wave::fail "periods must be a whole number, got $count"
    }
    wave::rectify $data $period [expr {int($count)}]
}
