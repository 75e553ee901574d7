# ==============================================================================
# model.tcl   Model calibration from block runs and agreement check
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches deck.tcl]
source [file join $root model fit.tcl]

namespace eval model {
    variable root $::root

    # block runs
    variable drives      {1.2 3.3 0.1}
    variable body_window {0.4 0.6}
    variable levels      {1.6 2.75}

    # anode ramps of the comparator runs in V/s: the slow one is the offset
    # bench's, the fast ones are near the anode slopes of a 500 Hz period
    variable slow_ramp   30.0
    variable rise_ramp   4000.0
    variable fall_ramp   800.0

    # the locked point and the two points that show the model is not tuned to it
    variable points {
        {}      {}
        _light  {amp 2.0 rload 50k}
        _source {rsrc 5k}
    }
}

proc model::fail {message} {
    return -code error -errorcode {MODEL RUN} $message
}

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        fail "$name is not set"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

# Starts ngspice on a deck in its own folder and returns the pipe. The
# sign-off's .spiceinit comes through SPICE_USERINIT_DIR.
proc model::start {folder name text} {
    file mkdir $folder
    deck::write_text [file join $folder $name.sp] $text
    set command [list sh -c "cd [list $folder] && exec ngspice -b $name.sp > $name.log 2>&1"]
    open |$command r
}

# Waits for a run and fails on a non-zero exit or an error line in its log.
proc model::finish {pipe folder name outputs} {
    set log [file join $folder $name.log]
    if {[catch {close $pipe} message]} {
        fail "ngspice failed on $name ([string trim $message]), see $log"
    }
    set text [deck::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b} $line]} {
            fail "ngspice reported '$line' on $name, see $log"
        }
    }
    foreach output $outputs {
        if {![file isfile [file join $folder $output]]} {
            fail "$name wrote no $output, see $log"
        }
    }
}

proc model::run {folder name text outputs} {
    finish [start $folder $name $text] $folder $name $outputs
}

proc model::fixture {name substitutions} {
    variable root
    set text [deck::read_text [file join $root model decks $name.sp]]
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        fail "$name.sp keeps the placeholder $placeholder"
    }
    return $text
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

# Anode waveform around one buffer level, and the windows that the fit
# reads: bias start with the anode below out, off-state currents, a slow
# rising ramp, on-state currents, a slow falling ramp, then fast ramps.
proc model::comparator_schedule {level} {
    variable slow_ramp
    variable rise_ramp
    variable fall_ramp
    set low  [expr {$level - 0.05}]
    set high [expr {$level + 0.2}]
    set held [expr {$level + 0.02}]

    set points [list 0 0 1e-3 [expr {$level - 0.3}] 2e-3 [expr {$level - 0.3}] 2.02e-3 $low]
    set time 2.02e-3
    set schedule [dict create start {0 2e-3} idle {1.6e-3 1.9e-3}]

    set end [expr {$time + ($high - $low) / $slow_ramp}]
    lappend points $end $high
    dict set schedule rise_slow [list $time $end $slow_ramp]
    set time [expr {$end + 0.15e-3}]
    lappend points $time $high [expr {$time + 20e-6}] $held [expr {$time + 1e-3}] $held
    dict set schedule held [list [expr {$time + 0.7e-3}] [expr {$time + 1e-3}]]
    set time [expr {$time + 1e-3}]

    set end [expr {$time + ($held - $low) / $slow_ramp}]
    lappend points $end $low
    dict set schedule fall_slow [list $time $end [expr {-$slow_ramp}]]
    set time [expr {$end + 0.15e-3}]
    lappend points $time $low

    set end [expr {$time + ($high - $low) / $rise_ramp}]
    lappend points $end $high
    dict set schedule rise_fast [list $time $end $rise_ramp]
    set time [expr {$end + 0.15e-3}]
    lappend points $time $high [expr {$time + 20e-6}] $held [expr {$time + 0.2e-3}] $held
    set time [expr {$time + 0.2e-3}]

    set end [expr {$time + ($held - $low) / $fall_ramp}]
    lappend points $end $low
    dict set schedule fall_fast [list $time $end [expr {-$fall_ramp}]]
    set time [expr {$end + 0.15e-3}]
    lappend points $time $low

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
    foreach name {trip_on trip_off tau_on tau_off iq_off iq_on ia_off ia_on} {
        lassign [fit::line $low [dict get $low_figures $name] $high [dict get $high_figures $name]] \
            offset slope
        dict set parameters ${name}_0 $offset
        dict set parameters ${name}_1 $slope
    }
    list $parameters $low_figures $high_figures
}

# ------------------------------------------------------------------------------
# Rectify runs
# ------------------------------------------------------------------------------

proc model::model_card {parameters} {
    set names {
        beta_n vt_n knee_n theta_n beta_p vt_p knee_p theta_p
        beta_s vt_s knee_s theta_s is_body n_body
        iq_off_0 iq_off_1 iq_on_0 iq_on_1 ia_off_0 ia_off_1 ia_on_0 ia_on_1
        trip_on_0 trip_on_1 trip_off_0 trip_off_1
        tau_on_0 tau_on_1 tau_off_0 tau_off_1 v_start
    }
    set lines [list ".model odiode_fitted odiode_fit"]
    foreach name $names {
        lappend lines [format "+ %-10s = %.9g" $name [dict get $parameters $name]]
    }
    join $lines \n
}

# The model in the top's place, with its switch gate as the node gate.
proc model::model_dut {header parameters} {
    string cat ".include $header\n" [model_card $parameters] "\n" \
        ".subckt odiode inp inn out vss\n" \
        "nmodel inp inn out vss anode gate odiode_fitted\n" \
        ".ends odiode\n"
}

proc model::transistor_dut {header netlist} {
    variable root
    string cat ".include $header\n.include $netlist\n" \
        ".include [file join $root cells odiode.spice]\n"
}

proc model::efficiency {folder} {
    set data [wave::load [file join $folder rectify.dat] {vin iin vout iout gate period periods}]
    set result [wave::rectify $data [wave::setting $data period] \
                    [expr {int([wave::setting $data periods])}]]
    set figures [dict get $result figures]
    if {![dict exists $figures efficiency_pct]} {
        fail "[file tail $folder]: [join [dict get $result notes] {; }]"
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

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
        set text [deck::rectify [model_dut $header $parameters] \
                      -params [dict merge $locked $overrides] \
                      -ic ".ic v(xdut.gate)={vpre}"]
        run $folder rectify $text {rectify.dat}
        dict set results model$suffix [efficiency $folder]
    }
    foreach {suffix folder pipe} $pipes {
        finish $pipe $folder rectify {rectify.dat}
        dict set results transistor$suffix [efficiency $folder]
    }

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
    }
    foreach side {n p s} {
        set resistance [expr {1.0 / [fit::law 2.2 {*}[lmap name {beta vt knee theta} {
            dict get $parameters ${name}_$side}]]}]
        lappend lines r_${side}_ohm $resistance
        lappend lines vt_${side}_v [dict get $parameters vt_$side]
        lappend lines fit_miss_${side}_pct [expr {100 * [dict get $parameters worst_$side]}]
    }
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
