# ==============================================================================
# fit.tcl   Model parameters from block runs
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] measure wave.tcl]

namespace eval fit {
    variable ln2 [expr {log(2.0)}]
    variable knees {0.02 0.03 0.04 0.05 0.07 0.1 0.14 0.2}

    # Gate crossings count only once out reaches 0.3 V. Below some 10 mV the
    # gate follows out through its junctions until the driver's native hold
    # takes it, which flips the margin about 1 ns into the buffer ramp. The
    # drive itself starts near 1.1 V at tt, well above the floor.
    variable start_floor 0.3

    # The input current while off is fitted up to 10 mV below the turn-on
    # trip, where the comparator starts to flip, on some 100 rows. The crossing current is
    # fitted from a tenth of its peak while the gate is below 5 % of out, and
    # a peak below 1 % of the held current is taken as none.
    variable sense_gap   0.01
    variable sense_rows  100
    variable cross_share 0.1
    variable cross_floor 0.01
    variable gate_low    0.05
}

proc fit::fail {message} {
    return -code error -errorcode {FIT INPUT} $message
}

# Same smooth corner as the model's softplus
proc fit::softplus {x knee} {
    if {$x > 30 * $knee} {
        return $x
    }
    expr {$knee * log(1 + exp($x / $knee))}
}

# ------------------------------------------------------------------------------
# Switch conductance
# ------------------------------------------------------------------------------
# The law is g = beta * vov / (1 + theta * vov) with vov = softplus(drive -
# vt, knee): a channel in triode whose mobility falls with its gate drive.

proc fit::law {drive beta vt knee theta} {
    set overdrive [softplus [expr {$drive - $vt}] $knee]
    expr {$beta * $overdrive / (1 + $theta * $overdrive)}
}

# Sum of squared relative misses with the best beta, which has a closed form
# for fixed vt, knee and theta. Returns {error beta worst}.
proc fit::conductance_error {drives conductances vt knee theta} {
    set ratios {}
    foreach drive $drives conductance $conductances {
        lappend ratios [expr {[law $drive 1.0 $vt $knee $theta] / $conductance}]
    }
    set sum 0.0
    set squares 0.0
    foreach ratio $ratios {
        set sum [expr {$sum + $ratio}]
        set squares [expr {$squares + $ratio * $ratio}]
    }
    if {$squares <= 0} {
        return {}
    }
    set beta [expr {$sum / $squares}]
    set error 0.0
    set worst 0.0
    foreach ratio $ratios {
        set miss [expr {$beta * $ratio - 1}]
        set error [expr {$error + $miss * $miss}]
        set worst [expr {max($worst, abs($miss))}]
    }
    list $error $beta $worst
}

# Returns {beta vt knee theta worst}: the law through the points by least
# relative error, from a coarse grid and then a pattern search that halves
# its steps, and the worst relative miss of the fit.
proc fit::conductance {drives conductances} {
    if {[llength $drives] != [llength $conductances] || [llength $drives] < 4} {
        fail "conductance fit needs four or more drive and conductance pairs"
    }
    foreach conductance $conductances {
        if {$conductance <= 0} {
            fail "conductance fit got a conductance of $conductance S"
        }
    }

    # coarse grid
    set best {}
    foreach knee {0.02 0.05 0.1} {
        for {set step 0} {$step <= 125} {incr step} {
            set vt [expr {-0.5 + 0.02 * $step}]
            for {set index 0} {$index <= 20} {incr index} {
                set theta [expr {0.1 * $index}]
                set result [conductance_error $drives $conductances $vt $knee $theta]
                if {$result ne {} && ($best eq {} || [lindex $result 0] < [lindex $best 0])} {
                    set best [list {*}$result $vt $knee $theta]
                }
            }
        }
    }

    # pattern search
    lassign $best error beta worst vt knee theta
    set steps [dict create vt 0.01 knee 0.01 theta 0.05]
    for {set round 0} {$round < 200} {incr round} {
        set moved 0
        foreach name {vt knee theta} {
            foreach sign {1 -1} {
                set trial [dict create vt $vt knee $knee theta $theta]
                dict set trial $name [expr {[dict get $trial $name] + $sign * [dict get $steps $name]}]
                if {[dict get $trial knee] < 0.005 || [dict get $trial theta] < 0} {
                    continue
                }
                set result [conductance_error $drives $conductances \
                                [dict get $trial vt] [dict get $trial knee] [dict get $trial theta]]
                if {$result ne {} && [lindex $result 0] < $error} {
                    lassign $result error beta worst
                    dict with trial {}
                    set moved 1
                }
            }
        }
        if {!$moved} {
            dict for {name size} $steps {
                dict set steps $name [expr {$size / 2}]
            }
        }
    }
    list $beta $vt $knee $theta $worst
}

# ------------------------------------------------------------------------------
# Junction
# ------------------------------------------------------------------------------

# Returns {is n} of is * exp(v / (n kT/q)) through the points, by least
# squares on the log of the current.
proc fit::diode {volts currents temperature} {
    if {[llength $volts] != [llength $currents] || [llength $volts] < 3} {
        fail "diode fit needs three or more voltage and current pairs"
    }
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach volt $volts current $currents {
        if {$current <= 0} {
            fail "diode fit got a current of $current A at $volt V"
        }
        set y [expr {log($current)}]
        incr count
        set sx [expr {$sx + $volt}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $volt * $volt}]
        set sxy [expr {$sxy + $volt * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    if {$slope <= 0} {
        fail "diode current does not rise with voltage"
    }
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    list [expr {exp($intercept)}] [expr {1.0 / ($slope * $thermal)}]
}

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# Straight line through two points, as {offset slope}
proc fit::line {x0 y0 x1 y1} {
    if {$x1 == $x0} {
        fail "line fit needs two different abscissae, got $x0 twice"
    }
    set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]
    list [expr {$y0 - $slope * $x0}] $slope
}

# Row position of the first gate crossing of out/2 in the given direction
# (fall is a turn-on) between two times
proc fit::gate_edge {data from to direction} {
    set times [dict get $data time]
    set first [wave::locate $times $from]
    set last [wave::locate $times $to]
    set crossings [wave::crossings $times [wave::gate_margin $data]]
    foreach crossing $crossings {
        lassign $crossing time position found
        if {$position >= $first && $position <= $last && $found eq $direction} {
            return $position
        }
    }
    fail [format "gate has no %s crossing of out/2 between %.6g and %.6g s" $direction $from $to]
}

# Out at the first rise of the gate through out/2 between two times, once
# out is above the start floor
proc fit::start_level {data from to} {
    variable start_floor
    set times [dict get $data time]
    set vout [dict get $data vout]
    set margin [wave::gate_margin $data]
    set first [wave::locate $times $from]
    set last [wave::locate $times $to]

    # first row at or above the floor
    set floor {}
    for {set index [expr {int(ceil($first))}]} {$index <= $last} {incr index} {
        if {[lindex $vout $index] >= $start_floor} {
            set floor $index
            break
        }
    }
    if {$floor eq {}} {
        fail [format "out stays below %.3g V between %.6g and %.6g s" $start_floor $from $to]
    }
    if {[lindex $margin $floor] > 0} {
        fail [format "gate is above out/2 when out reaches %.3g V at %.6g s" \
                  $start_floor [lindex $times $floor]]
    }

    foreach crossing [wave::crossings $times $margin] {
        lassign $crossing time position found
        if {$position >= $floor && $position <= $last && $found eq "rise"} {
            return [wave::at $vout $position]
        }
    }
    fail [format "gate has no rise crossing of out/2 between %.6g and %.6g s with out above %.3g V" \
              $from $to $start_floor]
}

proc fit::window_mean {data name from to} {
    set times [dict get $data time]
    set first [wave::locate $times $from]
    set last [wave::locate $times $to]
    set slice_times [wave::slice $times $first $last]
    set area [wave::integral $slice_times [wave::slice [dict get $data $name] $first $last]]
    expr {$area / ($to - $from)}
}

# A first-order lag tau moves a trip by slope * tau * ln 2 on a ramp, so two
# ramps of different slope give the lag and the trip at zero slope.
proc fit::lag {trip_slow slope_slow trip_fast slope_fast} {
    variable ln2
    if {$slope_fast == $slope_slow} {
        fail "lag fit needs two different ramp slopes"
    }
    set tau [expr {($trip_fast - $trip_slow) / (($slope_fast - $slope_slow) * $ln2)}]
    if {$tau <= 0} {
        fail [format "the faster ramp trips earlier (%.4g V against %.4g V), no lag" \
                  $trip_fast $trip_slow]
    }
    list [expr {$trip_slow - $slope_slow * $tau * $ln2}] $tau
}

# Least-squares line y = offset + slope * x through the points, as
# {offset slope}
proc fit::least_squares {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        fail "least-squares line needs three or more points, got $count"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        fail "least-squares line needs two different abscissae"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    list [expr {($sy - $slope * $sx) / $count}] $slope
}

# Rows of a window up to a gate crossing, as {first crossing}
proc fit::rows_before {data from to direction} {
    set first [expr {int(ceil([wave::locate [dict get $data time] $from]))}]
    list $first [gate_edge $data $from $to $direction]
}

# Input current while off: the anode current above its value at rest, on
# the slow rise from its start to sense_gap below the turn-on trip, as
# ia_sense * ln(1 + exp((vdiff - sense_knee) / (2 sense_slope)))^2, by least
# squares on its log, from a coarse grid and then a pattern search that
# halves its steps. Returns {ia_sense sense_slope sense_knee}.
proc fit::sense {data window rest trip} {
    variable sense_gap
    variable sense_rows
    lassign $window from to
    lassign [rows_before $data $from $to fall] first crossing
    set rows {}
    for {set row $first} {$row < $crossing} {incr row} {
        if {[lindex [dict get $data vdiff] $row] > $trip - $sense_gap} {
            break
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        fail "the slow rise holds fewer than three rows below the turn-on trip"
    }
    set stride [expr {max(1, [llength $rows] / $sense_rows)}]
    set xs {}
    set ys {}
    foreach row $rows {
        if {($row - $first) % $stride} {
            continue
        }
        set vdiff [lindex [dict get $data vdiff] $row]
        set excess [expr {[lindex [dict get $data ianode] $row] - $rest}]
        if {$excess <= 0} {
            fail [format "anode current at %.4g V below the turn-on trip is not above its value at rest" \
                      [expr {$trip - $vdiff}]]
        }
        lappend xs $vdiff
        lappend ys [expr {log($excess)}]
    }
    lassign [least_squares $xs $ys] offset rise
    if {$rise <= 0} {
        fail "anode current while off does not rise towards the turn-on trip"
    }

    # coarse grid
    set best {}
    for {set i 0} {$i <= 20} {incr i} {
        set knee [expr {-0.3 + 0.04 * $i}]
        for {set j 0} {$j <= 19} {incr j} {
            set slope [expr {0.01 + 0.01 * $j}]
            set result [inversion_error $xs $ys $knee $slope]
            if {$best eq {} || [lindex $result 0] < [lindex $best 0]} {
                set best [list {*}$result $knee $slope]
            }
        }
    }

    # pattern search, diagonals included, since knee and slope trade off
    lassign $best error scale knee slope
    set size 0.02
    while {$size > 1e-8} {
        set moved 0
        foreach {dk ds} {1 0 -1 0 0 1 0 -1 1 1 -1 -1 1 -1 -1 1} {
            set trial_knee [expr {$knee + $dk * $size}]
            set trial_slope [expr {$slope + $ds * $size / 4}]
            if {$trial_slope <= 0.001} {
                continue
            }
            set result [inversion_error $xs $ys $trial_knee $trial_slope]
            if {[lindex $result 0] < $error} {
                lassign $result error scale
                set knee $trial_knee
                set slope $trial_slope
                set moved 1
            }
        }
        if {!$moved} {
            set size [expr {$size / 2}]
        }
    }
    list $scale $slope $knee
}

# ln(1 + exp(x)) without overflow
proc fit::soft {x} {
    if {$x > 30} {
        return $x
    }
    expr {log(1 + exp($x))}
}

# Squared log misses of the inversion law through the points with the best
# scale, which has a closed form for a fixed knee and slope. Returns
# {error scale}.
proc fit::inversion_error {xs ys knee slope} {
    set misses {}
    foreach x $xs y $ys {
        set level [soft [expr {($x - $knee) / (2 * $slope)}]]
        lappend misses [expr {$y - 2 * log($level)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$misses] / [llength $misses]}]
    set error 0.0
    foreach miss $misses {
        set error [expr {$error + ($miss - $mean) ** 2}]
    }
    list $error [expr {exp($mean)}]
}

# Crossing current while on: the out current above its held value on the
# slow fall, from cross_share of its peak up to the peak while the gate is
# still below gate_low of out, as k_cross * (v_cross - vdiff)^2. A peak below cross_floor of the
# held current is no crossing current, and gives {0 0}. Returns
# {k_cross v_cross}.
proc fit::crossing {data window held} {
    variable cross_share
    variable cross_floor
    variable gate_low
    lassign $window from to
    lassign [rows_before $data $from $to rise] first crossing
    set peak 0.0
    set top $first
    for {set row $first} {$row < $crossing} {incr row} {
        if {[lindex [dict get $data gate] $row] > $gate_low * [lindex [dict get $data vout] $row]} {
            break
        }
        set excess [expr {[lindex [dict get $data iout] $row] - $held}]
        if {$excess > $peak} {
            set peak $excess
            set top $row
        }
    }
    if {$peak < $cross_floor * $held} {
        return {0.0 0.0}
    }
    set xs {}
    set ys {}
    for {set row $first} {$row <= $top} {incr row} {
        set excess [expr {[lindex [dict get $data iout] $row] - $held}]
        if {$excess >= $cross_share * $peak} {
            lappend xs [lindex [dict get $data vdiff] $row]
            lappend ys [expr {sqrt($excess)}]
        }
    }
    lassign [least_squares $xs $ys] offset slope
    if {$slope >= 0} {
        fail "out current while on does not rise towards the turn-off trip"
    }
    list [expr {$slope * $slope}] [expr {-$offset / $slope}]
}

# Figures of one comparator run. The schedule is a dict of windows, each
# {from to} or {from to slope}, as the anode waveform was written.
proc fit::comparator {data schedule} {
    set figures [dict create]
    set vdiff [dict get $data vdiff]

    # start of the gate drive
    lassign [dict get $schedule start] from to
    dict set figures v_start [start_level $data $from $to]

    # trips on the slow and fast ramps
    foreach {window direction} {
        rise_slow fall rise_fast fall
        fall_slow rise fall_fast rise
    } {
        lassign [dict get $schedule $window] from to rate
        set trips($window) [wave::at $vdiff [gate_edge $data $from $to $direction]]
        set rates($window) $rate
    }
    lassign [lag $trips(rise_slow) $rates(rise_slow) $trips(rise_fast) $rates(rise_fast)] \
        trip_on tau_on
    lassign [lag $trips(fall_slow) $rates(fall_slow) $trips(fall_fast) $rates(fall_fast)] \
        trip_off tau_off
    if {$trip_off >= $trip_on} {
        fail [format "turn-off trip %.4g V is not below the turn-on trip %.4g V" \
                  $trip_off $trip_on]
    }
    dict set figures trip_on $trip_on
    dict set figures trip_off $trip_off
    dict set figures tau_on $tau_on
    dict set figures tau_off $tau_off

    # supply currents, switch off and on
    foreach {window suffix} {idle off held on} {
        lassign [dict get $schedule $window] from to
        dict set figures iq_$suffix [window_mean $data iout $from $to]
        dict set figures ia_$suffix [window_mean $data ianode $from $to]
    }

    # input current while off and crossing current while on, near the trips
    foreach name {ia_sense sense_slope sense_knee} value [sense $data [dict get $schedule rise_slow] \
            [dict get $figures ia_off] $trips(rise_slow)] {
        dict set figures $name $value
    }
    foreach name {k_cross v_cross} value [crossing $data [dict get $schedule fall_slow] \
            [dict get $figures iq_on]] {
        dict set figures $name $value
    }
    return $figures
}
