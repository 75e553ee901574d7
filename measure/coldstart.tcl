# ==============================================================================
# coldstart.tcl   Start time and early gate level of a cold start
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main {FILE PERIOD LEVEL PERIODS} {
    lassign $argv path period level count
    set period [wave::number PERIOD $period positive]
    set level [wave::number LEVEL $level]
    set count [wave::number PERIODS $count positive]
    if {$count != int($count)} {
        wave::fail "PERIODS must be a whole number, got $count"
    }
    wave::coldstart [wave::load $path {vout gate ibias}] $period $level [expr {int($count)}]
}
