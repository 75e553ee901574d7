# ==============================================================================
# model.tcl   Model calibration from block runs and agreement check
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] model run.tcl]

namespace eval model {
    # block runs
    variable drives      {1.2 3.3 0.1}
    variable body_window {0.4 0.6}
    variable levels      {1.6 2.75}

    # anode ramps of the comparator runs in V/s: the slow one is the offset
    # bench's, the fast ones are near the anode slopes of a 500 Hz period,
    # and the jumps cross ranges where no trip can lie
    variable slow_ramp   30.0
    variable rise_ramp   4000.0
    variable fall_ramp   800.0
    variable jump_ramp   4000.0

    # anode about out in V: at rest below every trip, at the top above every
    # turn-on trip, and held on for the on-state currents
    variable rest        -0.3
    variable top         0.5
    variable held        0.02

    # the locked point, two points that show the model is not tuned to it, and
    # the sleeping node's light loads, measured over eight periods as the
    # light-load rows are. At 1 MOhm the switch turns on in only some half
    # waves, in a pattern that eight periods do not average out, so that
    # point takes 32.
    variable points {
        {}      {}
        _light  {amp 2.0 rload 50k}
        _source {rsrc 5k}
        _200k   {rload 200k periods 8}
        _1meg   {rload 1meg periods 32}
    }
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

proc model::static_runs {folder header netlist vdd temperature} {
    variable drives
    variable body_window
    lassign $drives from to step
    run $folder static [fixture static [list \
        @HEADER@ $header @NETLIST@ $netlist @BODY_OUT@ $vdd \
        @DRIVE_FROM@ $from @DRIVE_TO@ $to @DRIVE_STEP@ $step]] \
        {converter.dat switch.dat body.dat}

    # 10 mV across every device
    set parameters [dict create]
    set data [wave::load [file join $folder converter.dat] \
                  {drive_n current_n drive_p current_p} v-sweep]
    foreach side {n p} {
        set conductances [lmap current [dict get $data current_$side] {expr {$current / 0.01}}]
        set data_$side $data
    }
    set data_s [wave::load [file join $folder switch.dat] {drive_s current_s} v-sweep]
    foreach side {n p s} {
        set data [set data_$side]
        set conductances [lmap current [dict get $data current_$side] {expr {$current / 0.01}}]
        foreach name {beta vt knee theta worst} \
                value [fit::conductance [dict get $data drive_$side] $conductances] {
            dict set parameters ${name}_$side $value
        }
    }

    set data [wave::load [file join $folder body.dat] {forward current_body} v-sweep]
    lassign $body_window low high
    set volts {}
    set currents {}
    foreach volt [dict get $data forward] current [dict get $data current_body] {
        if {$volt >= $low - 1e-9 && $volt <= $high + 1e-9} {
            lappend volts $volt
            lappend currents $current
        }
    }
    lassign [fit::diode $volts $currents $temperature] is n
    dict set parameters is_body $is
    dict set parameters n_body $n
    return $parameters
}

# Anode waveform pieces, appended to the caller's points and time
proc model::ramp {to rate} {
    upvar 1 points points time time
    set time [expr {$time + abs($to - [lindex $points end]) / $rate}]
    lappend points $time $to
}

proc model::dwell {duration} {
    upvar 1 points points time time
    set time [expr {$time + $duration}]
    lappend points $time [lindex $points end]
}

# Anode waveform around one buffer level, and the windows that the fit
# reads: bias start with the anode below out, off-state currents, a slow
# rising ramp, on-state currents, a slow falling ramp, then fast ramps.
# Every rising ramp starts after 0.5 ms or more at rest, and every falling
# ramp after 0.5 ms at the top, because a comparator with a latch or a
# dwell timer may rest in either state between its trips. The slow ramps
# keep 30 V/s over turn-on trips of -100 mV to 30 mV below the top and over
# turn-off trips of 40 to -40 mV.
proc model::comparator_schedule {level} {
    variable slow_ramp
    variable rise_ramp
    variable fall_ramp
    variable jump_ramp
    variable rest
    variable top
    variable held
    set low  [expr {$level + $rest}]
    set high [expr {$level + $top}]
    set on   [expr {$level + $held}]

    # buffer start and off-state currents
    set points [list 0 0 1e-3 $low 2e-3 $low]
    set time 2e-3
    set schedule [dict create start {0 2e-3} idle {1.6e-3 1.9e-3}]

    # slow rise, from 0.1 V below out, where the input current while off is
    # fitted
    ramp [expr {$level - 0.1}] $jump_ramp
    set from $time
    ramp [expr {$high - 0.03}] $slow_ramp
    dict set schedule rise_slow [list $from $time $slow_ramp]
    ramp $high $jump_ramp
    dwell 0.15e-3

    # on-state currents
    ramp $on $jump_ramp
    dwell 1e-3
    dict set schedule held [list [expr {$time - 0.3e-3}] $time]

    # slow fall
    ramp $high $jump_ramp
    dwell 0.5e-3
    ramp [expr {$level + 0.04}] $jump_ramp
    set from $time
    ramp [expr {$level - 0.04}] $slow_ramp
    dict set schedule fall_slow [list $from $time [expr {-$slow_ramp}]]

    # fast rise
    ramp $low $jump_ramp
    dwell 0.5e-3
    set from $time
    ramp $high $rise_ramp
    dict set schedule rise_fast [list $from $time $rise_ramp]

    # fast fall
    dwell 0.5e-3
    set from $time
    ramp [expr {$level - 0.1}] $fall_ramp
    dict set schedule fall_fast [list $from $time [expr {-$fall_ramp}]]
    dwell 0.15e-3

    list [lmap value $points {format %.9g $value}] $time $schedule
}

proc model::comparator_runs {folder header netlist} {
    variable levels
    set pipes {}
    foreach level $levels {
        lassign [comparator_schedule $level] points stop schedule
        set name comparator_$level
        set text [fixture comparator [list \
            @HEADER@ $header @NETLIST@ $netlist @VBUF@ $level @RAMP@ 1m \
            @ANODE@ [join $points " "] @STOP@ [format %.9g $stop] \
            comparator.dat $name.dat]]
        lappend pipes $level [start $folder $name $text] $schedule
    }

    set figures {}
    foreach {level pipe schedule} $pipes {
        set name comparator_$level
        finish $pipe $folder $name [list $name.dat]
        set data [wave::load [file join $folder $name.dat] {vout vdiff gate iout ianode}]
        lappend figures $level [fit::comparator $data $schedule]
    }

    # each figure as a line in out between the two levels
    lassign $figures low low_figures high high_figures
    set parameters [dict create v_start [dict get $high_figures v_start]]
    foreach name {
        trip_on trip_off tau_on tau_off iq_off iq_on ia_off ia_on
        ia_sense sense_slope sense_knee k_cross v_cross
    } {
        lassign [fit::line $low [dict get $low_figures $name] $high [dict get $high_figures $name]] \
            offset slope
        dict set parameters ${name}_0 $offset
        dict set parameters ${name}_1 $slope
    }
    list $parameters $low_figures $high_figures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# The time that a cold-start log's meas line gives, which must be found
proc model::start_time {log} {
    foreach line [split [deck::read_text $log] \n] {
        if {[regexp {^start_s\s*=\s*(\S+)} $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    fail "[file tail [file dirname $log]]: out did not reach 1.6 V, see $log"
}

proc model::main {} {
    variable points
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set directory [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set temperature [setting SIGNOFF_TEMP]
    set locked [dict create amp [setting SIGNOFF_AMP] rload [setting SIGNOFF_RLOAD]]

    # transistor runs first, since they take longest
    set pipes {}
    foreach {suffix overrides} $points {
        set folder [file join $directory transistor$suffix]
        set text [deck::rectify [transistor_dut $header $netlist] \
                      -params [dict merge $locked $overrides]]
        lappend pipes $suffix $folder [start $folder rectify $text]
    }
    set cold_folder [file join $directory transistor_coldstart]
    set cold_pipe [start $cold_folder coldstart \
                       [fixture coldstart [list @DUT@ [transistor_dut $header $netlist]]]]

    # block runs and fit
    set parameters [static_runs [file join $directory blocks] $header $netlist $vdd $temperature]
    lassign [comparator_runs [file join $directory blocks] $header $netlist] \
        comparator low_figures high_figures
    set parameters [dict merge $parameters $comparator]
    deck::write_text [file join $directory odiode_fitted.model] "[model_card $parameters]\n"

    # model runs
    set results {}
    foreach {suffix overrides} $points {
        set folder [file join $directory model$suffix]
        set text [deck::rectify [model_dut $header [model_card $parameters]] \
                      -params [dict merge $locked $overrides] \
                      -ic ".ic v(xdut.gate)={vpre}"]
        run $folder rectify $text {rectify.dat}
        dict set results model$suffix [efficiency $folder]
    }
    foreach {suffix folder pipe} $pipes {
        finish $pipe $folder rectify {rectify.dat}
        dict set results transistor$suffix [efficiency $folder]
    }

    # cold start of the fitted model against the transistors
    set folder [file join $directory model_coldstart]
    run $folder coldstart [fixture coldstart [list @DUT@ [model_dut $header [model_card $parameters]]]] {}
    set cold_model [start_time [file join $folder coldstart.log]]
    finish $cold_pipe $cold_folder coldstart {}
    set cold_transistor [start_time [file join $cold_folder coldstart.log]]

    # figures
    set lines {}
    foreach {suffix overrides} $points {
        set model [dict get $results model$suffix efficiency_pct]
        set transistor [dict get $results transistor$suffix efficiency_pct]
        lappend lines error${suffix}_pts [expr {$model - $transistor}]
        lappend lines efficiency_model${suffix}_pct $model
        lappend lines efficiency_transistor${suffix}_pct $transistor
        lappend lines reverse_model${suffix}_pct [dict get $results model$suffix reverse_pct]
        lappend lines reverse_transistor${suffix}_pct [dict get $results transistor$suffix reverse_pct]
        lappend lines vout_model${suffix}_v [dict get $results model$suffix vout_v]
        lappend lines vout_transistor${suffix}_v [dict get $results transistor$suffix vout_v]
        lappend lines pulses_model${suffix} [dict get $results model$suffix pulses]
    }

    # calibration, in readable units
    foreach {name level} [list low [lindex $model::levels 0] high [lindex $model::levels 1]] {
        set figures [set ${name}_figures]
        lappend lines trip_on_${name}_mv  [expr {1e3 * [dict get $figures trip_on]}]
        lappend lines trip_off_${name}_mv [expr {1e3 * [dict get $figures trip_off]}]
        lappend lines tau_on_${name}_us   [expr {1e6 * [dict get $figures tau_on]}]
        lappend lines tau_off_${name}_us  [expr {1e6 * [dict get $figures tau_off]}]
        lappend lines iq_off_${name}_ua   [expr {1e6 * [dict get $figures iq_off]}]
        lappend lines iq_on_${name}_ua    [expr {1e6 * [dict get $figures iq_on]}]
        lappend lines ia_on_${name}_ua    [expr {1e6 * [dict get $figures ia_on]}]
        lappend lines ia_sense_${name}_ua [expr {1e6 * [dict get $figures ia_sense]}]
        lappend lines sense_slope_${name}_mv [expr {1e3 * [dict get $figures sense_slope]}]
        lappend lines sense_knee_${name}_mv [expr {1e3 * [dict get $figures sense_knee]}]
        lappend lines k_cross_${name}_a_per_v2 [dict get $figures k_cross]
        lappend lines v_cross_${name}_mv  [expr {1e3 * [dict get $figures v_cross]}]
    }
    foreach side {n p s} {
        set resistance [expr {1.0 / [fit::law 2.2 {*}[lmap name {beta vt knee theta} {
            dict get $parameters ${name}_$side}]]}]
        lappend lines r_${side}_ohm $resistance
        lappend lines vt_${side}_v [dict get $parameters vt_$side]
        lappend lines fit_miss_${side}_pct [expr {100 * [dict get $parameters worst_$side]}]
    }
    lappend lines coldstart_model_ms [expr {1e3 * $cold_model}]
    lappend lines coldstart_transistor_ms [expr {1e3 * $cold_transistor}]
    lappend lines coldstart_error_pct [expr {100 * ($cold_model / $cold_transistor - 1)}]
    set level [dict get $results transistor vout_v]
    lappend lines trip_off_mv [expr {1e3 * ([dict get $parameters trip_off_0]
                                            + [dict get $parameters trip_off_1] * $level)}]
    lappend lines n_body [dict get $parameters n_body]
    lappend lines v_start_v [dict get $parameters v_start]
    return $lines
}

if {[catch {model::main} lines]} {
    puts stderr "Error: $lines"
    exit 1
}
foreach {name value} $lines {
    puts [format "%s = %.6g" $name $value]
}
