# ==============================================================================
# loss.tcl   Input, output and block losses of the rectifier
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] energy.tcl]

wave::main {FILE} {
    set data [wave::load [lindex $argv 0] [list vin iin vout iout period periods {*}$energy::blocks]]
    set period [wave::setting $data period]
    set count [wave::setting $data periods]
    if {$count != int($count)} {
        wave::fail "periods must be a whole number, got $count"
    }
    energy::figures $data [expr {$count * $period}]
}
