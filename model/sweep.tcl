# ==============================================================================
# sweep.tcl   Model sweep over amplitude, frequency and a sensor burst
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval sweep {
    variable amplitudes  {2.0 2.25 2.5 2.75}
    variable frequencies {50 100 200 500}
    variable load        20k
    variable parallel    4

    # sensor node bursts, ten periods of 100 ms
    variable bursts      {{2.0 50} {2.0 500} {2.75 50} {2.75 500}}
    variable burst_count 10
    variable floor       1.6

    # transistor run at the slowest frequency
    variable check       {2.75 50}

    # one burst on the transistors and on the model, from the same preset
    variable burst_check {2.75 500}
}

proc sweep::fail {message} {
    return -code error -errorcode {SWEEP RUN} $message
}

# Runs {name folder deck text outputs} jobs, a few at a time, and returns a
# dict of name to {} or the error message.
proc sweep::run_all {jobs} {
    variable parallel
    set queue $jobs
    set running {}
    set results [dict create]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $parallel} {
            set queue [lassign $queue job]
            lassign $job name folder deck text outputs
            lappend running [list $name $folder $deck $outputs [model::start $folder $deck $text]]
        }
        set running [lassign $running first]
        lassign $first name folder deck outputs pipe
        if {[catch {model::finish $pipe $folder $deck $outputs} message]} {
            dict set results $name $message
        } else {
            dict set results $name {}
        }
    }
    return $results
}

proc sweep::write_csv {path header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    deck::write_text $path "[join $lines \n]\n"
}

# Figure printed by a meas line of an ngspice log
proc sweep::measured {path name} {
    foreach line [split [deck::read_text $path] \n] {
        if {[regexp "^$name\\s+=\\s+(\\S+)" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    fail "$path prints no $name"
}

proc sweep::main {calibration output} {
    variable amplitudes
    variable frequencies
    variable load
    variable bursts
    variable burst_count
    variable floor
    variable check
    variable burst_check
    set calibration [file normalize $calibration]
    set output [file normalize $output]

    foreach name {header.spice cells.spice odiode_fitted.model} {
        if {![file readable [file join $calibration $name]]} {
            fail "the calibration run left no $name in $calibration"
        }
    }
    set header [file join $calibration header.spice]
    set netlist [file join $calibration cells.spice]
    set card [deck::read_text [file join $calibration odiode_fitted.model]]
    set dut [model::model_dut $header $card]

    # amplitude and frequency grid
    set jobs {}
    foreach amplitude $amplitudes {
        foreach frequency $frequencies {
            set name grid_${amplitude}_$frequency
            set text [deck::rectify $dut -params [list amp $amplitude freq $frequency rload $load] \
                          -ic ".ic v(xdut.gate)={vpre}"]
            lappend jobs [list $name [file join $output $name] rectify $text {rectify.dat}]
        }
    }

    # transistor check
    lassign $check check_amplitude check_frequency
    set text [deck::rectify [model::transistor_dut $header $netlist] \
                  -params [list amp $check_amplitude freq $check_frequency rload $load]]
    lappend jobs [list check [file join $output check] rectify $text {rectify.dat}]

    # sensor bursts
    foreach burst $bursts {
        lassign $burst amplitude frequency
        set name burst_${amplitude}_$frequency
        set stop [expr {0.05 + 0.1 * $burst_count}]
        set text [model::fixture burst [list \
            @DUT@ $dut @AMP@ $amplitude @FREQ@ $frequency \
            @PRESET@ [format %.4g [expr {0.9 * $amplitude}]] @FIRST@ 0.05 \
            @STOP@ [format %.6g $stop] @LAST@ [format %.6g [expr {$stop - 0.1}]] \
            @PREVIOUS@ [format %.6g [expr {$stop - 0.2}]]]]
        lappend jobs [list $name [file join $output $name] burst $text {}]
    }

    # one burst on each side of the model
    lassign $burst_check check_burst_amplitude check_burst_frequency
    foreach {side side_dut} [list model $dut transistor [model::transistor_dut $header $netlist]] {
        set text [model::fixture burst [list \
            @DUT@ $side_dut @AMP@ $check_burst_amplitude @FREQ@ $check_burst_frequency \
            @PRESET@ [format %.4g [expr {0.9 * $check_burst_amplitude}]] @FIRST@ 0.05 \
            @STOP@ 0.15 @LAST@ 0.05 @PREVIOUS@ 0]]
        lappend jobs [list burst_check_$side [file join $output burst_check_$side] burst $text {}]
    }

    set results [run_all $jobs]
    set failures {}

    # grid table
    set rows {}
    foreach amplitude $amplitudes {
        foreach frequency $frequencies {
            set name grid_${amplitude}_$frequency
            set message [dict get $results $name]
            if {$message eq {} && [catch {model::efficiency [file join $output $name]} figures]} {
                set message $figures
            }
            if {$message ne {}} {
                lappend failures "$name: $message"
                lappend rows [list $amplitude $frequency failed failed failed failed]
                continue
            }
            lappend rows [list $amplitude $frequency \
                [format %.3f [dict get $figures efficiency_pct]] \
                [format %.4f [dict get $figures vout_v]] \
                [format %.4f [dict get $figures reverse_pct]] \
                [dict get $figures pulses]]
            dict set model_points $amplitude $frequency $figures
        }
    }
    write_csv [file join $output sweep.csv] \
        {amp_v freq_hz efficiency_pct vout_v reverse_pct pulses} $rows

    # burst table
    set rows {}
    foreach burst $bursts {
        lassign $burst amplitude frequency
        set name burst_${amplitude}_$frequency
        set log [file join $output $name burst.log]
        set message [dict get $results $name]
        if {$message eq {} && [catch {
            set lowest [measured $log lowest]
            set previous [measured $log lowest_previous]
            set highest [measured $log highest]
        } error]} {
            set message $error
        }
        if {$message ne {}} {
            lappend failures "$name: $message"
            lappend rows [list $amplitude $frequency failed failed failed failed]
            continue
        }
        set above [expr {$lowest >= $floor ? "yes" : "no"}]
        if {$above eq "no"} {
            lappend failures [format "%s: the buffer falls to %.3f V, below %.1f V" \
                                  $name $lowest $floor]
        }
        lappend rows [list $amplitude $frequency [format %.4f $lowest] \
                          [format %.4f $previous] [format %.4f $highest] $above]
    }
    write_csv [file join $output burst.csv] \
        {amp_v freq_hz lowest_v lowest_previous_v highest_v above_1v6} $rows

    # transistor check
    set message [dict get $results check]
    if {$message eq {} && [catch {model::efficiency [file join $output check]} transistor]} {
        set message $transistor
    }
    if {$message ne {}} {
        lappend failures "check: $message"
        set row [list $check_amplitude $check_frequency failed failed failed]
    } elseif {![info exists model_points]
              || ![dict exists $model_points $check_amplitude $check_frequency]} {
        lappend failures "check: the model point failed"
        set row [list $check_amplitude $check_frequency failed failed failed]
    } else {
        set model [dict get $model_points $check_amplitude $check_frequency efficiency_pct]
        set measured [dict get $transistor efficiency_pct]
        set row [list $check_amplitude $check_frequency [format %.3f $model] \
                     [format %.3f $measured] [format %.3f [expr {$model - $measured}]]]
    }
    write_csv [file join $output check.csv] \
        {amp_v freq_hz model_pct transistor_pct error_pts} [list $row]

    # one burst, model against transistors
    set row [list $check_burst_amplitude $check_burst_frequency]
    foreach side {model transistor} {
        set message [dict get $results burst_check_$side]
        if {$message eq {} && [catch {measured [file join $output burst_check_$side burst.log] lowest} lowest]} {
            set message $lowest
        }
        if {$message ne {}} {
            lappend failures "burst_check_$side: $message"
            set lowest failed
        } else {
            set lowest [format %.4f $lowest]
        }
        lappend row $lowest
    }
    if {[string is double -strict [lindex $row 2]] && [string is double -strict [lindex $row 3]]} {
        lappend row [format %.1f [expr {1e3 * ([lindex $row 2] - [lindex $row 3])}]]
    } else {
        lappend row failed
    }
    write_csv [file join $output burst_check.csv] \
        {amp_v freq_hz model_lowest_v transistor_lowest_v error_mv} [list $row]

    write_csv [file join $output failures.csv] {failure} [lmap failure $failures {
        list [string map {, ;} $failure]
    }]
    return $failures
}

if {[llength $argv] != 2} {
    puts stderr "Error: usage: tclsh [file tail $argv0] CALIBRATION_DIR OUTPUT_DIR"
    exit 2
}
if {[catch {sweep::main {*}$argv} failures]} {
    puts stderr "Error: $failures"
    exit 1
}
foreach failure $failures {
    puts stderr "failed: $failure"
}
exit [expr {[llength $failures] ? 1 : 0}]
