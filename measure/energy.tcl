# ==============================================================================
# energy.tcl   Energy budget of the rectifier blocks
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval energy {
    variable blocks {p_converter p_switch p_comparator p_driver p_bias}
}

# ------------------------------------------------------------------------------
# Split by the direction of input power
# ------------------------------------------------------------------------------

# Each segment is cut where vin or iin changes sign, both taken as linear,
# so that the sign of vin*iin is constant on every piece. The power columns
# are linear on the segment too, so the pieces add up to the plain trapezoid.
# Returns {forward reverse} for each column, forward where vin*iin >= 0.
proc energy::by_direction {times voltage current columns} {
    set result [dict create]
    dict for {name values} $columns {
        if {[llength $values] != [llength $times]} {
            wave::fail "column '$name' has [llength $values] samples, time has [llength $times]"
        }
        dict set result $name {0.0 0.0}
    }

    set last [expr {[llength $times] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set next [expr {$index + 1}]
        set t0 [lindex $times $index]
        set t1 [lindex $times $next]
        set v0 [lindex $voltage $index]
        set v1 [lindex $voltage $next]
        set i0 [lindex $current $index]
        set i1 [lindex $current $next]

        set cuts {0.0 1.0}
        if {$v0 * $v1 < 0} {
            lappend cuts [expr {double($v0) / ($v0 - $v1)}]
        }
        if {$i0 * $i1 < 0} {
            lappend cuts [expr {double($i0) / ($i0 - $i1)}]
        }
        set cuts [lsort -real $cuts]

        foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
            set middle [expr {0.5 * ($a + $b)}]
            set power [expr {($v0 + $middle * ($v1 - $v0)) * ($i0 + $middle * ($i1 - $i0))}]
            set side [expr {$power >= 0 ? 0 : 1}]
            set width [expr {0.5 * ($b - $a) * ($t1 - $t0)}]
            dict for {name values} $columns {
                set p0 [lindex $values $index]
                set p1 [lindex $values $next]
                set piece [expr {$width * (2 * $p0 + ($a + $b) * ($p1 - $p0))}]
                set pair [dict get $result $name]
                lset pair $side [expr {[lindex $pair $side] + $piece}]
                dict set result $name $pair
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Budget of the last span
# ------------------------------------------------------------------------------

# Energies over the last span of the data: input, output and each block
# column as {forward reverse}
proc energy::budget {data span} {
    variable blocks
    lassign [wave::window $data $span] first last
    set times [wave::slice [dict get $data time] $first $last]
    if {[lindex $times end] <= [lindex $times 0]} {
        wave::fail "the window of [format %.6g $span] s holds no time"
    }

    set input [wave::integral $times [wave::slice [wave::product $data vin iin] $first $last]]
    set output [wave::integral $times [wave::slice [wave::product $data vout iout] $first $last]]
    if {$input <= 0} {
        wave::fail [format "input energy over the window is not positive (%.6g J)" $input]
    }

    set columns [dict create]
    foreach name $blocks {
        dict set columns $name [wave::slice [dict get $data $name] $first $last]
    }
    set directions [by_direction $times \
                        [wave::slice [dict get $data vin] $first $last] \
                        [wave::slice [dict get $data iin] $first $last] \
                        $columns]
    dict create \
        time   [expr {[lindex $times end] - [lindex $times 0]}] \
        input  $input \
        output $output \
        blocks $directions
}

# Average powers in uW and shares of the input in %. Reverse flow through
# the converter and switch is taken as loss apart from their conduction,
# because its charge is already netted out of input and output. The reverse
# term also holds what the converter's capacitance gives back near the zero
# crossings of vin, so it can come out slightly negative.
proc energy::figures {data span} {
    set budget [budget $data $span]
    dict with budget {}
    set scale [expr {1e6 / $time}]

    lassign [dict get $blocks p_converter] converter_forward converter_reverse
    lassign [dict get $blocks p_switch]    switch_forward switch_reverse
    set losses [list \
        conduction_converter $converter_forward \
        conduction_switch    $switch_forward \
        reverse              [expr {$converter_reverse + $switch_reverse}] \
        comparator_driver    [expr {[tcl::mathop::+ {*}[dict get $blocks p_comparator]]
                                    + [tcl::mathop::+ {*}[dict get $blocks p_driver]]}] \
        bias                 [tcl::mathop::+ {*}[dict get $blocks p_bias]]]

    set figures [list \
        input_uw       [expr {$scale * $input}] \
        output_uw      [expr {$scale * $output}] \
        efficiency_pct [expr {100.0 * $output / $input}]]
    set balance [expr {$input - $output}]
    foreach {name value} $losses {
        lappend figures ${name}_uw [expr {$scale * $value}] ${name}_pct [expr {100.0 * $value / $input}]
        set balance [expr {$balance - $value}]
    }
    lappend figures closure_pct [expr {100.0 * $balance / $input}]
    dict create notes {} figures $figures
}
