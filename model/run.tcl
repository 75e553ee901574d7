# ==============================================================================
# run.tcl   ngspice runs of the model and of the transistors
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches deck.tcl]
source [file join $root model fit.tcl]

namespace eval model {
    variable root $::root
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
# .spiceinit, with the compiled model, comes through SPICE_USERINIT_DIR.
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
    set line [deck::log_error $log]
    if {$line ne {}} {
        fail "ngspice reported '$line' on $name, see $log"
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
# Rectify runs
# ------------------------------------------------------------------------------

proc model::model_card {parameters} {
    set names {
        beta_n vt_n knee_n theta_n beta_p vt_p knee_p theta_p
        beta_s vt_s knee_s theta_s is_body n_body
        iq_off_0 iq_off_1 iq_on_0 iq_on_1 ia_off_0 ia_off_1 ia_on_0 ia_on_1
        ia_sense_0 ia_sense_1 sense_slope_0 sense_slope_1 sense_knee_0 sense_knee_1
        k_cross_0 k_cross_1 v_cross_0 v_cross_1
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
proc model::model_dut {header card} {
    string cat ".include $header\n" [string trimright $card \n] "\n" \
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
