# ==============================================================================
# wave.tcl   Waveform reading and bench reductions
# ==============================================================================

namespace eval wave {
    variable drift_limit_mv 0.2
    variable number_form {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# ------------------------------------------------------------------------------
# Errors and arguments
# ------------------------------------------------------------------------------

proc wave::fail {message} {
    return -code error -errorcode {WAVE INPUT} $message
}

proc wave::number {name text {sign any}} {
    variable number_form
    if {![regexp $number_form $text]} {
        fail "$name must be a number, got '$text'"
    }
    # scan, because expr reads a leading zero as octal
    scan $text %g value
    if {$sign eq "positive" && $value <= 0} {
        fail "$name must be positive, got $text"
    }
    return $value
}

# Runs one reduction script and prints its figures, or one error line.
proc wave::main {usage script} {
    if {[catch {
        if {[llength $::argv] != [llength $usage]} {
            fail "usage: tclsh [file tail $::argv0] $usage"
        }
        uplevel 1 $script
    } result]} {
        puts "Error: $result"
        exit 1
    }

    dict for {name value} [dict get $result figures] {
        # no negative zero
        if {$value == 0} {
            set value 0
        }
        puts [format "%s = %.6g" $name $value]
    }
    foreach note [dict get $result notes] {
        puts "note: $note"
    }
    exit 0
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict of column lists, time first, for the named columns. A sweep
# names its own first column, which is then returned under that name.
proc wave::load {path names {scale time}} {
    variable number_form
    if {![file isfile $path]} {
        fail "no waveform file $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path"
    }
    set text [read $channel]
    close $channel

    set header {}
    set columns {}
    set line_number 0
    set previous {}
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        # header
        if {![llength $header]} {
            set header $fields
            if {[lindex $header 0] ne $scale} {
                fail "$path: first column is '[lindex $header 0]', not '$scale'"
            }
            set wanted [list $scale {*}$names]
            set indices {}
            foreach name $wanted {
                set found [lsearch -all -exact $header $name]
                if {![llength $found]} {
                    fail "$path has no column '$name'"
                }
                if {[llength $found] > 1} {
                    fail "$path has column '$name' more than once"
                }
                lappend indices [lindex $found 0]
                dict set columns $name {}
            }
            continue
        }

        # rows
        if {[llength $fields] != [llength $header]} {
            fail "$path line $line_number has [llength $fields] fields,\
                  the header has [llength $header]"
        }
        set values {}
        foreach field $fields {
            if {![regexp $number_form $field]} {
                fail "$path line $line_number: '$field' is not a number"
            }
            lappend values [scan $field %g]
        }
        set time [lindex $values [lindex $indices 0]]
        if {$previous ne {} && $time < $previous} {
            fail "$path line $line_number: $scale decreases from $previous to $time"
        }
        set previous $time
        foreach name $wanted index $indices {
            dict lappend columns $name [lindex $values $index]
        }
    }

    if {![llength $header]} {
        fail "$path has no header line"
    }
    if {[llength [dict get $columns $scale]] < 2} {
        fail "$path has fewer than 2 rows"
    }
    return $columns
}

# A run setting written as a column, the same on every row and positive
proc wave::setting {data name} {
    set values [dict get $data $name]
    set value [lindex $values 0]
    foreach other $values {
        if {abs($other - $value) > 1e-9 * abs($value)} {
            fail "column '$name' is not constant: $value and $other"
        }
    }
    if {$value <= 0} {
        fail "column '$name' must be positive, got $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Sample arithmetic
# ------------------------------------------------------------------------------

# Positions are fractional row indices, so repeated time points stay apart.
proc wave::locate {times time} {
    set last [expr {[llength $times] - 1}]
    if {$time >= [lindex $times $last]} {
        return [expr {double($last)}]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set before [lindex $times $low]
    expr {$low + double($time - $before) / ([lindex $times $high] - $before)}
}

proc wave::at {values position} {
    set index [expr {int($position)}]
    set fraction [expr {$position - $index}]
    set value [lindex $values $index]
    if {$fraction == 0} {
        return $value
    }
    expr {$value + $fraction * ([lindex $values $index+1] - $value)}
}

# Samples from position first to position last, ends interpolated
proc wave::slice {values first last} {
    set result [list [at $values $first]]
    set begin [expr {int($first) + 1}]
    set end [expr {int(ceil($last)) - 1}]
    if {$begin <= $end} {
        lappend result {*}[lrange $values $begin $end]
    }
    lappend result [at $values $last]
}

proc wave::integral {times values} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return $sum
}

proc wave::product {data first second} {
    lmap a [dict get $data $first] b [dict get $data $second] {expr {$a * $b}}
}

# Zero crossings of a sampled difference, as {time position rise|fall}.
# A run of exact zeros is a crossing only if the sign differs on both sides,
# and the crossing is placed at the first zero.
proc wave::crossings {times difference} {
    set result {}
    set state 0
    set previous -1
    set zero -1
    set index 0
    foreach value $difference {
        set sign [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
        if {$sign == 0} {
            if {$zero < 0} {
                set zero $index
            }
        } else {
            if {$state != 0 && $sign != $state} {
                if {$zero >= 0} {
                    set position [expr {double($zero)}]
                } else {
                    set before [lindex $difference $previous]
                    set position [expr {$previous + double($before) / ($before - $value)}]
                }
                set direction [expr {$sign > 0 ? "rise" : "fall"}]
                lappend result [list [at $times $position] $position $direction]
            }
            set state $sign
            set previous $index
            set zero -1
        }
        incr index
    }
    return $result
}

# ------------------------------------------------------------------------------
# Shared measurements
# ------------------------------------------------------------------------------

# Positions of the last period of the file
proc wave::window {data period} {
    if {$period <= 0} {
        fail "period must be positive, got $period"
    }
    set times [dict get $data time]
    set start [lindex $times 0]
    set end [lindex $times end]
    set span [expr {$end - $start}]
    set from [expr {$end - $period}]
    if {$from < $start} {
        # allow for rounding when the period equals the span
        if {$start - $from > 1e-9 * $span} {
            fail [format "period of %.6g s is longer than the data (%.6g s)" $period $span]
        }
        set from $start
    }
    list [locate $times $from] [expr {[llength $times] - 1.0}]
}

# The switch is on while gate is below half of out.
proc wave::gate_margin {data} {
    lmap gate [dict get $data gate] out [dict get $data vout] {
        expr {$gate - 0.5 * $out}
    }
}

# Falls in one period, skip periods before the end of the data
proc wave::gate_falls {data period {skip 0}} {
    lassign [window $data [expr {($skip + 1) * $period}]] first last
    if {$skip > 0} {
        lassign [window $data [expr {$skip * $period}]] last
    }
    set count 0
    foreach crossing [crossings [dict get $data time] [gate_margin $data]] {
        lassign $crossing time position direction
        if {$direction eq "fall" && $position >= $first && $position < $last} {
            incr count
        }
    }
    return $count
}

# Most and fewest turn-ons in any one of the last count periods
proc wave::pulse_range {data period count} {
    set counts {}
    for {set skip 0} {$skip < $count} {incr skip} {
        lappend counts [gate_falls $data $period $skip]
    }
    list [tcl::mathfunc::max {*}$counts] [tcl::mathfunc::min {*}$counts]
}

proc wave::average {data name period} {
    lassign [window $data $period] first last
    set times [slice [dict get $data time] $first $last]
    set area [integral $times [slice [dict get $data $name] $first $last]]
    expr {$area / ([lindex $times end] - [lindex $times 0])}
}

proc wave::drift {data name period} {
    lassign [window $data $period] first last
    set values [dict get $data $name]
    expr {1000.0 * ([at $values $last] - [at $values $first])}
}

# ------------------------------------------------------------------------------
# Rectifier period
# ------------------------------------------------------------------------------

proc wave::efficiency {data period} {
    lassign [window $data $period] first last
    set times [slice [dict get $data time] $first $last]
    set input [integral $times [slice [product $data vin iin] $first $last]]
    set output [integral $times [slice [product $data vout iout] $first $last]]
    if {$input <= 0} {
        fail [format "input energy over the period is not positive (%.6g J)" $input]
    }
    expr {100.0 * $output / $input}
}

# Each segment is cut where vin, iin or the gate margin changes sign, so the
# sign of the input power and the switch state are constant on every piece
# and |iin| is linear on it. Returns the reverse charge, the reverse charge
# carried while the gate is low and the forward charge carried while the gate
# is low, each as a share of the forward charge. Forward charge carried while
# the gate is high went through the switch body junction.
proc wave::charge_split {data period} {
    lassign [window $data $period] first last
    set times [slice [dict get $data time] $first $last]
    set voltage [slice [dict get $data vin] $first $last]
    set current [slice [dict get $data iin] $first $last]
    set margin [slice [gate_margin $data] $first $last]

    set forward 0.0
    set forward_on 0.0
    set backward 0.0
    set backward_on 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $voltage 0 end-1] v1 [lrange $voltage 1 end] \
            i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] \
            g0 [lrange $margin 0 end-1] g1 [lrange $margin 1 end] {
        set cuts {0.0 1.0}
        if {$v0 * $v1 < 0} {
            lappend cuts [expr {$v0 / ($v0 - $v1)}]
        }
        if {$i0 * $i1 < 0} {
            lappend cuts [expr {$i0 / ($i0 - $i1)}]
        }
        if {$g0 * $g1 < 0} {
            lappend cuts [expr {$g0 / ($g0 - $g1)}]
        }
        set cuts [lsort -real $cuts]
        foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
            set middle [expr {0.5 * ($a + $b)}]
            set power [expr {($v0 + $middle * ($v1 - $v0))
                             * ($i0 + $middle * ($i1 - $i0))}]
            set charge [expr {0.5 * ($b - $a) * ($t1 - $t0)
                              * (abs($i0 + $a * ($i1 - $i0))
                                 + abs($i0 + $b * ($i1 - $i0)))}]
            set on [expr {$g0 + $middle * ($g1 - $g0) < 0}]
            if {$power > 0} {
                set forward [expr {$forward + $charge}]
                if {$on} {
                    set forward_on [expr {$forward_on + $charge}]
                }
            } elseif {$power < 0} {
                set backward [expr {$backward + $charge}]
                if {$on} {
                    set backward_on [expr {$backward_on + $charge}]
                }
            }
        }
    }

    if {$forward <= 0} {
        fail "no forward input charge over the period"
    }
    lmap charge [list $backward $backward_on $forward_on] {
        expr {100.0 * $charge / $forward}
    }
}

proc wave::reverse {data period} {
    lindex [charge_split $data $period] 0
}

# At light load the switch may fire in some half waves only, so the figures
# can be taken over several periods. Pulses are then the most in any one
# period, and the drift is the mean drift a period.
proc wave::rectify {data period {count 1}} {
    variable drift_limit_mv
    set span [expr {$count * $period}]
    set efficiency [efficiency $data $span]
    lassign [charge_split $data $span] reverse reverse_on forward_on
    set level [average $data vout $span]
    lassign [pulse_range $data $period $count] pulses fewest
    set drift [expr {[drift $data vout $span] / $count}]

    if {abs($drift) > $drift_limit_mv} {
        if {$count == 1} {
            set note [format "out drifted %.3f mV over the measured period, no figure" $drift]
        } else {
            set note [format "out drifted %.3f mV a period over %d measured periods, no figure" \
                          $drift $count]
        }
        return [dict create figures [list drift_mv $drift] notes [list $note]]
    }
    set figures [list \
        efficiency_pct $efficiency \
        reverse_pct    $reverse \
        reverse_on_pct $reverse_on \
        forward_on_pct $forward_on \
        vout_v         $level \
        pulses         $pulses]
    if {$count > 1} {
        lappend figures pulses_fewest $fewest
    }
    lappend figures drift_mv $drift
    dict create notes {} figures $figures
}

# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

# Time after which out stays at or above level, empty if out ends below it
proc wave::start_time {data level} {
    set out [dict get $data vout]
    if {[lindex $out end] < $level} {
        return {}
    }
    for {set index [expr {[llength $out] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $out $index] < $level} {
            break
        }
    }
    if {$index < 0} {
        return 0.0
    }
    set below [lindex $out $index]
    set above [lindex $out $index+1]
    at [dict get $data time] [expr {$index + ($level - $below) / ($above - $below)}]
}

# Highest gate voltage before ibias first reaches half of its final value
proc wave::gate_early {data} {
    set bias [dict get $data ibias]
    set final [lindex $bias end]
    if {$final <= 0} {
        fail "ibias ends at $final A, not positive"
    }
    set half [expr {0.5 * $final}]

    set index 0
    foreach value $bias {
        if {$value >= $half} {
            break
        }
        incr index
    }
    if {$index == 0} {
        set position 0.0
    } else {
        set before [lindex $bias $index-1]
        set position [expr {$index - 1 + ($half - $before) / ([lindex $bias $index] - $before)}]
    }

    set gate [dict get $data gate]
    set peak [at $gate $position]
    foreach value [lrange $gate 0 [expr {int(ceil($position)) - 1}]] {
        if {$value > $peak} {
            set peak $value
        }
    }
    return $peak
}

# With no load the buffer droops only by the quiescent current, so the switch
# may rightly stay off for a few periods; count pulses over the last count.
proc wave::coldstart {data period level {count 1}} {
    set pulses [gate_falls $data [expr {$count * $period}]]
    set early [gate_early $data]
    set start [start_time $data $level]

    set notes {}
    if {$start eq {}} {
        lappend notes [format "out ends at %.4g V, below the %.4g V level, no start_ms" \
                           [lindex [dict get $data vout] end] $level]
    }
    if {$pulses == 0} {
        if {$count == 1} {
            lappend notes "gate has no falling crossing in the last period, no start_ms"
        } else {
            lappend notes "gate has no falling crossing in the last $count periods, no start_ms"
        }
    }
    set figures {}
    if {![llength $notes]} {
        lappend figures start_ms [expr {1000.0 * $start}]
    }
    lappend figures last_pulses $pulses gate_early_v $early
    dict create figures $figures notes $notes
}

# ------------------------------------------------------------------------------
# Comparator trips
# ------------------------------------------------------------------------------

# First crossing between two positions, checked against the expected edge
proc wave::first_edge {times difference first last direction part} {
    set crossings [crossings [lrange $times $first $last] [lrange $difference $first $last]]
    if {![llength $crossings]} {
        fail "gate does not cross vout/2 in the $part part"
    }
    lassign [lindex $crossings 0] time position found
    if {$found ne $direction} {
        fail [format "first gate crossing in the %s part is a %s at %.6g s, not a %s" \
                  $part $found $time $direction]
    }
    set start [lindex $difference $first]
    if {($direction eq "fall" && $start <= 0) || ($direction eq "rise" && $start >= 0)} {
        set expected [expr {$direction eq "fall" ? "high" : "low"}]
        fail "gate is not $expected at the start of the $part part"
    }
    expr {$first + $position}
}

proc wave::trips {data} {
    set times [dict get $data time]
    set vdiff [dict get $data vdiff]
    set gate [dict get $data gate]
    set difference [gate_margin $data]

    set peak 0
    set index 0
    foreach value $vdiff {
        if {$value > [lindex $vdiff $peak]} {
            set peak $index
        }
        incr index
    }

    set on [first_edge $times $difference 0 $peak fall rising]
    set off [first_edge $times $difference $peak end rise falling]
    set turnon [expr {1000.0 * [at $vdiff $on]}]
    set offset [expr {1000.0 * [at $vdiff $off]}]

    set low [expr {1000.0 * [lindex $vdiff 0]}]
    set high [expr {1000.0 * [lindex $vdiff $peak]}]
    if {$low >= min($turnon, $offset) || $high <= max($turnon, $offset)} {
        fail [format "vdiff runs from %.6g to %.6g mV, not beyond both trips (%.6g and %.6g mV)" \
                  $low $high $turnon $offset]
    }

    dict create notes {} figures [list \
        turnon_mv         $turnon \
        offset_mv         $offset \
        gate_before_on_v  [lindex $gate 0] \
        gate_after_on_v   [lindex $gate $peak] \
        gate_before_off_v [lindex $gate $peak] \
        gate_after_off_v  [lindex $gate end]]
}
