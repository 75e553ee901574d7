# ==============================================================================
# datasheet.test   Datasheet assembler
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testing::root doc datasheet.tcl]

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc rounded {value} {
    format %.6f $value
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

test datasheet-1.1 {a lone min gives the distance above it} -body {
    rounded [sheet::margin 85 {} 96.2]
} -result [rounded 11.2]

test datasheet-1.2 {a lone max gives the distance below it} -body {
    rounded [sheet::margin {} 60 1.42]
} -result [rounded 58.58]

test datasheet-1.3 {both bounds give the distance to the nearer one} -body {
    list [rounded [sheet::margin -30 30 4.95]] [rounded [sheet::margin -30 30 -2.58]]
} -result [list [rounded 25.05] [rounded 27.42]]

test datasheet-1.4 {a missed bound gives a negative margin} -body {
    list [rounded [sheet::margin 85 {} 80]] [rounded [sheet::margin {} 5 6.5]] \
        [rounded [sheet::margin 60 150 50]] [rounded [sheet::margin 60 150 151]]
} -result [list [rounded -5] [rounded -1.5] [rounded -10] [rounded -1]]

test datasheet-1.5 {a row with no bound fails} -body {
    sheet::margin {} {} 1
} -returnCodes error -result {a row with neither min nor max has no margin}

test datasheet-1.6 {the worst of unequal values against a min, in both orders} -body {
    list [sheet::worst 85 {} {96 90}] [sheet::worst 85 {} {90 96}]
} -result {90 90}

test datasheet-1.7 {the worst of unequal values against a max, in both orders} -body {
    list [sheet::worst {} 5 {0.1 0.6}] [sheet::worst {} 5 {0.6 0.1}]
} -result {0.6 0.6}

test datasheet-1.8 {the worst of a spread against both bounds, in both orders} -body {
    list [sheet::worst -30 30 {-2.58 4.95}] [sheet::worst -30 30 {4.95 -2.58}] \
        [sheet::worst -30 30 {-20 4.95}] [sheet::worst -30 30 {4.95 -20}]
} -result {4.95 4.95 -20 -20}

test datasheet-1.9 {limits and statuses in words} -body {
    list [sheet::limit_text 85 {}] [sheet::limit_text {} 60] [sheet::limit_text -30 30] \
        [sheet::limit_text 2 2] [sheet::status 0 0] [sheet::status -1 0] \
        [sheet::status -1 1] [sheet::status {} 0]
} -result {{at least 85} {at most 60} {-30 to 30} {exactly 2} met missed stretch {not measured}}

# ------------------------------------------------------------------------------
# Limits reader
# ------------------------------------------------------------------------------

set limits_text {
include = "signoff/demo.limits.toml"   # locked part
kind = "models"

[library]
cells = [
    "converter",
]

[[spec]]
name    = "efficiency"      # row
figure  = "rectify.efficiency_pct"
min     = 85
unit    = "%"
about   = "output over input, \"settled\""
at      = {amp = [2.0, 2.75], rload = 20_000}
corners = ["tt"]

[[bench]]
name = "rectify"
deck = not a value here

[[spec]]
name    = 'offset'
min     = -30
max     = 3.0e1
stretch = true
}

test datasheet-2.1 {spec tables are read and other tables are passed over} -body {
    set parsed [sheet::read_toml $limits_text demo.toml]
    set first [lindex [dict get $parsed specs] 0]
    set second [lindex [dict get $parsed specs] 1]
    list [dict get $parsed includes] [llength [dict get $parsed specs]] \
        [dict get $first name] [dict get $first min] [dict get $first unit] \
        [dict get $first about] [dict get $first at] [dict get $first corners] \
        [dict get $second name] [dict get $second min] [dict get $second max] \
        [dict get $second stretch] [dict exists $second unit]
} -result {signoff/demo.limits.toml 2 efficiency 85 % {output over input, "settled"} {{amp = [2.0, 2.75], rload = 20_000}} {["tt"]} offset -30 3.0e1 1 0}

test datasheet-2.2 {a garbled line in a spec table fails with its place} -body {
    sheet::read_toml "\[\[spec\]\]\nname = \"a\"\nmin 85\n" demo.toml
} -returnCodes error -result {demo.toml:3: cannot read 'min 85'}

test datasheet-2.3 {an unterminated string fails} -body {
    sheet::read_toml "\[\[spec\]\]\nname = \"a\nmin = 85\n" demo.toml
} -returnCodes error -match glob -result {demo.toml:2: cannot read*}

test datasheet-2.4 {an array that runs over its line fails} -body {
    sheet::read_toml "\[\[spec\]\]\nname = \"a\"\ncorners = \[\"tt\",\n  \"ss\"\]\n" demo.toml
} -returnCodes error -match glob -result {demo.toml:3: cannot read*}

test datasheet-2.5 {a key given twice fails} -body {
    sheet::read_toml "\[\[spec\]\]\nname = \"a\"\nmin = 1\nmin = 2\n" demo.toml
} -returnCodes error -result {demo.toml:4: min given twice}

test datasheet-2.6 {a bound that is no number fails} -body {
    sheet::read_toml "\[\[spec\]\]\nname = \"a\"\nmin = \"85\"\n" demo.toml
} -returnCodes error -result {demo.toml:3: min must be a number}

test datasheet-2.7 {a spec table without a name fails} -body {
    sheet::read_toml "\[\[spec\]\]\nmin = 1\n" demo.toml
} -returnCodes error -match glob -result {*without a name}

# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------

set scratch [testing::scratch datasheet]
file mkdir [file join $scratch signoff]
write_file [file join $scratch signoff demo.limits.toml] {
[[spec]]
name = "efficiency"
min  = 85
unit = "%"

[[spec]]
name = "offset"
min  = -30
max  = 30
unit = "mV"

[[spec]]
name    = "agreement"
min     = -3
max     = 3
unit    = "points"
}
write_file [file join $scratch signoff demo.toml] {
include = "signoff/demo.limits.toml"

[[spec]]
name    = "quiescent_stretch"
max     = 0.3
unit    = "uA"
stretch = true

[[spec]]
name = "pulses"
max  = 2
}
set values [write_file [file join $scratch values.csv] \
"row,where,value,unit,netlist
efficiency,tt amp=2.75,96.2,%,configured
efficiency,ss_cold amp=2.75,84.5,%,configured
offset,\"tt, 3sigma of 30 samples\",-2.5,mV,configured
offset,\"tt, 3sigma of 30 samples\",4.5,mV,configured
quiescent_stretch,tt,0.44,uA,configured
pulses,tt,,,configured
"]

proc demo_results {values} {
    set saved $sheet::root
    set sheet::root $::scratch
    try {
        sheet::results [list demo $values]
    } finally {
        set sheet::root $saved
    }
}

test datasheet-3.1 {every row at every place, with its margin and status} -body {
    demo_results $values
} -result {=================  ========================  ===========  ======  ===========  ======  ============  ==========
Row                Where                     Value        Unit    Limit        Margin  Status        Netlist
=================  ========================  ===========  ======  ===========  ======  ============  ==========
efficiency         tt amp=2.75                      96.2  %       at least 85    11.2  met           configured
efficiency         ss_cold amp=2.75                 84.5  %       at least 85    -0.5  missed        configured
offset             tt, 3sigma of 30 samples  -2.5 to 4.5  mV      -30 to 30      25.5  met           configured
agreement                                                 points  -3 to 3              not measured
quiescent_stretch  tt                               0.44  uA      at most 0.3   -0.14  stretch       configured
pulses             tt                                             at most 2            not measured  configured
=================  ========================  ===========  ======  ===========  ======  ============  ==========}

test datasheet-3.2 {a row that no spec table names fails} -body {
    demo_results [write_file [file join $scratch stray.csv] \
        "row,where,value,unit,netlist\nstray,tt,1,,configured\n"]
} -returnCodes error -match glob -result {*stray.csv:2: row stray is in no \[\[spec\]\]*}

test datasheet-3.3 {a values file without rows fails} -body {
    demo_results [write_file [file join $scratch empty.csv] "row,where,value,unit,netlist\n"]
} -returnCodes error -match glob -result {*empty.csv has no rows}

test datasheet-3.4 {a unit that differs from the spec table fails} -body {
    demo_results [write_file [file join $scratch unit.csv] \
        "row,where,value,unit,netlist\nefficiency,tt,96,V,configured\n"]
} -returnCodes error -match glob -result {*unit 'V', not '%'*}

# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

test datasheet-4.1 {an unknown placeholder fails} -body {
    sheet::assemble "Title\n\n@TABLES@\n" {}
} -returnCodes error -result {template line 3: unknown placeholder @TABLES@}

test datasheet-4.2 {a placeholder inside text fails} -body {
    sheet::assemble "See @SWEEP@ below.\n" [dict create sweep x.csv]
} -returnCodes error -result {template line 1: a placeholder must stand on a line of its own}

test datasheet-4.3 {an unreadable input fails} -body {
    sheet::assemble "@LOSS@\n" [dict create loss [file join $scratch nothing.log]]
} -returnCodes error -match glob -result {cannot read *nothing.log}

test datasheet-4.4 {a placeholder without its input fails} -body {
    sheet::assemble "@MODEL@\n" {}
} -returnCodes error -result {@MODEL@ needs -model PATH}

test datasheet-4.5 {text without placeholders passes unchanged} -body {
    sheet::assemble "1 Design\n========\n\nText.\n" {}
} -result "1 Design\n========\n\nText.\n"

test datasheet-4.6 {a failed run exits 1 and writes no datasheet} -body {
    set template [write_file [file join $scratch template.rst.in] "@SWEEP@\n"]
    set output [file join $scratch datasheet.rst]
    set result [testing::exec_tcl [file join $testing::root doc datasheet.tcl] \
                    $template $output -sweep [file join $scratch nothing.csv]]
    list {*}$result [file exists $output] [file exists $output.partial]
} -match glob -result {1 {Error: cannot read *nothing.csv} 0 0}

test datasheet-4.7 {a sweep with a missing point fails} -body {
    sheet::sweep [write_file [file join $scratch sweep.csv] \
"amp_v,freq_hz,efficiency_pct,vout_v,reverse_pct,pulses
2.0,50,94.1,1.62,0.01,2
2.0,100,94.0,1.61,0.01,2
2.75,50,96.5,2.23,0.01,2
"]
} -returnCodes error -match glob -result {*no point at 2.75 V and 100 Hz}

# ------------------------------------------------------------------------------
# Loss budget
# ------------------------------------------------------------------------------

test datasheet-5.1 {a closure up to 0.5 % closes the budget} -body {
    list [sheet::closure_sentence 0.49] [sheet::closure_sentence -0.5]
} -result {{The output and the loss terms add up to the input within 0.49 % of it.} {The output and the loss terms add up to the input within 0.50 % of it.}}

test datasheet-5.2 {a closure over 0.5 % says by how much the terms miss} -body {
    list [sheet::closure_sentence 0.51] [sheet::closure_sentence -0.8]
} -result {{The output and the loss terms fall short of the input by 0.51 % of it, more than the 0.5 % within which the budget closes.} {The output and the loss terms exceed the input by 0.80 % of it, more than the 0.5 % within which the budget closes.}}

set loss_log [write_file [file join $scratch loss.log] {loss at tt
input_uw = 200
output_uw = 190
efficiency_pct = 95
conduction_converter_uw = 4
conduction_converter_pct = 2
conduction_switch_uw = 3
conduction_switch_pct = 1.5
reverse_uw = 0.2
reverse_pct = 0.1
comparator_driver_uw = 0.6
comparator_driver_pct = 0.3
bias_uw = 0.2
bias_pct = 0.1
closure_pct = 1.0
}]

test datasheet-5.3 {the loss table and its sentences} -body {
    sheet::loss $loss_log
} -result {======================  ==========  ==================
Term                    Power (uW)  Share of input (%)
======================  ==========  ==================
Input                      200.000              100.00
Output                     190.000               95.00
Converter conduction         4.000                2.00
Pass switch conduction       3.000                1.50
Reverse conduction           0.200                0.10
Comparator and driver        0.600                0.30
Bias                         0.200                0.10
======================  ==========  ==================

The efficiency is 95.00 %. The output and the loss terms fall short of the input by 1.00 % of it, more than the 0.5 % within which the budget closes.}

test datasheet-5.4 {a loss log without a term fails} -body {
    sheet::loss [write_file [file join $scratch short.log] "input_uw = 200\n"]
} -returnCodes error -match glob -result {*short.log does not print output_uw}

test datasheet-5.5 {a share that rounds to zero carries no sign} -body {
    list [sheet::fixed -0.0004 2] [sheet::fixed -0.006 2] [sheet::fixed 0.0004 2]
} -result {0.00 -0.01 0.00}

# ------------------------------------------------------------------------------
# Sweep records
# ------------------------------------------------------------------------------

test datasheet-6.1 {the burst table keeps both amplitudes in order} -body {
    sheet::burst [write_file [file join $scratch burst.csv] \
"amp_v,freq_hz,lowest_v,lowest_previous_v,highest_v,above_1v6
2.0,50,1.5873,1.5874,1.8902,no
2.75,500,2.4098,2.4098,2.6053,yes
"]
} -result {=============  ==============  ==========  ==========================  ===========  ===========
Amplitude (V)  Frequency (Hz)  Lowest (V)  Lowest a burst earlier (V)  Highest (V)  Above 1.6 V
=============  ==============  ==========  ==========================  ===========  ===========
2.00                       50       1.587                       1.587        1.890  no
2.75                      500       2.410                       2.410        2.605  yes
=============  ==============  ==========  ==========================  ===========  ===========}

test datasheet-6.2 {a burst verdict other than yes or no fails} -body {
    sheet::burst [write_file [file join $scratch burst.csv] \
"amp_v,freq_hz,lowest_v,lowest_previous_v,highest_v,above_1v6
2.0,50,1.5873,1.5874,1.8902,maybe
"]
} -returnCodes error -match glob -result {*above_1v6 is 'maybe', not yes or no}

test datasheet-6.3 {the transistor check gives the error with its sign} -body {
    sheet::check [write_file [file join $scratch check.csv] \
"amp_v,freq_hz,model_pct,transistor_pct,error_pts
2.75,50,96.256,96.514,-0.258
"]
} -result {A transistor run at 2.75 V peak and 50 Hz gives 96.51 %, against 96.26 % from the model (-0.26 points).}

test datasheet-6.4 {a run record names its command and commit} -body {
    sheet::record_sentence [write_file [file join $scratch run.txt] \
        "command: make sweep\ncommit: 0745d96\ndate: 2026-12-22\n"] "The sweep was"
} -result {The sweep was made by `make sweep` on commit 0745d96, 2026-12-22.}

test datasheet-6.5 {a run record without its commit fails} -body {
    sheet::record [write_file [file join $scratch run.txt] "command: make sweep\ndate: 2026-12-22\n"]
} -returnCodes error -match glob -result {*run.txt has no commit}

test datasheet-6.6 {failures are listed, and none is said so} -body {
    list [sheet::failures [write_file [file join $scratch none.csv] "failure\n"]] \
        [sheet::failures [write_file [file join $scratch two.csv] "failure\ngrid_2.0_50: no figure\nburst_2.0_50: stopped\n"]]
} -result {{Every point of the sweep gave its figures.} {The following points failed.

- grid_2.0_50: no figure
- burst_2.0_50: stopped}}

test datasheet-6.7 {offset statistics of two runs} -body {
    foreach {run offset turnon} {1 1.0 98.0 2 3.0 102.0} {
        file mkdir [file join $scratch trips run_$run]
        write_file [file join $scratch trips run_$run post.log] \
            "offset_mv = $offset\nturnon_mv = $turnon\n"
    }
    lrange [split [sheet::offset [file join $scratch trips]] \n] 3 4
} -result [list \
    [format "%-13s  %7s  %9s  %10s  %19s  %19s" {Turn-off trip} 2 2.00 1.41 -2.24 6.24] \
    [format "%-13s  %7s  %9s  %10s  %19s  %19s" {Turn-on trip} 2 100.00 2.83 91.51 108.49]]

test datasheet-6.8 {one offset run is too few} -body {
    file mkdir [file join $scratch single run_1]
    write_file [file join $scratch single run_1 post.log] "offset_mv = 1\nturnon_mv = 99\n"
    sheet::offset [file join $scratch single]
} -returnCodes error -match glob -result {1 run logs in *single, at least 2 are needed}

test datasheet-6.9 {areas from a report, the top last} -body {
    sheet::area [write_file [file join $scratch report.json] \
        {{"figures": {"odiode.area_um2": 11695.25, "bias.area_um2": 1294.07, "spec.top_efficiency": 96.2, "converter.area_um2": 933.4}}}] odiode
} -result {=========  ==========
Cell       Area (um2)
=========  ==========
bias             1294
converter         933
odiode          11695
=========  ==========}

test datasheet-6.10 {a report without the top's area fails} -body {
    sheet::area [write_file [file join $scratch report.json] {{"figures": {"bias.area_um2": 1294.07}}}] odiode
} -returnCodes error -match glob -result {*report.json has no area of odiode}

# ------------------------------------------------------------------------------
# Curves against load, source and amplitude, and the hold time
# ------------------------------------------------------------------------------

test datasheet-7.1 {efficiency and output power against load, a column each corner} -body {
    sheet::load_table [write_file [file join $scratch load.csv] \
"corner,rload,efficiency_pct,vout_v
tt,5000,90.123,2.0
tt,20000,95.958,2.2256
ff_hot,5000,91.5,1.9
ff_hot,20000,95.448,2.2199
"]
} -result {===========  ======  ==========  =======  ===========
Load (kOhm)  tt (%)  ff_hot (%)  tt (uW)  ff_hot (uW)
===========  ======  ==========  =======  ===========
5             90.12       91.50      800          722
20            95.96       95.45    247.7        246.4
===========  ======  ==========  =======  ===========}

test datasheet-7.2 {a corner without a run at a load fails} -body {
    sheet::load_table [write_file [file join $scratch load.csv] \
"corner,rload,efficiency_pct,vout_v
tt,5000,90.123,2.0
ff_hot,20000,95.448,2.2199
"]
} -returnCodes error -match glob -result {*has no run for ff_hot (%) at 5000 Ohm}

test datasheet-7.3 {efficiency against source resistance, a column each locked point} -body {
    sheet::source_table [write_file [file join $scratch source.csv] \
"corner,amp,rload,rsrc,efficiency_pct
tt,2.75,20000,1000,95.958
tt,2.75,20000,5000,92.1
tt,2.0,50000,1000,95.0
tt,2.0,50000,5000,90.25
"]
} -result {=============  ===================  ===================
Source (kOhm)  2.75 V, 20 kOhm (%)  2.00 V, 50 kOhm (%)
=============  ===================  ===================
1                            95.96                95.00
5                            92.10                90.25
=============  ===================  ===================}

test datasheet-7.4 {the lowest amplitude, with a figure, no figure or an ended search below it} -body {
    sheet::lowest_table [write_file [file join $scratch lowest.csv] \
"corner,lowest_v,step_v,below_v,below_pulses,below_reverse_pct
tt,1.3,0.1,1.2,1,0.0123
ss_cold,1.5,0.1,1.4,,
ff_hot,1.0,0.1,,,
"]
} -result {=======  ==========  ========  ==================  =================  ==================
Corner   Lowest (V)  Step (V)  Next step down (V)  Turn-ons a period  Reverse charge (%)
=======  ==========  ========  ==================  =================  ==================
tt             1.30      0.10                1.20  1                  0.0123
ss_cold        1.50      0.10                1.40  no figure          no figure
ff_hot         1.00      0.10                      search ended
=======  ==========  ========  ==================  =================  ==================}

test datasheet-7.5 {the hold time with the currents at both ends} -body {
    sheet::hold_table [write_file [file join $scratch hold.csv] \
"corner,iq_low_ua,iq_high_ua,hold_s
tt,0.60006,0.65507,9.521
"]
} -result {======  =====================  =====================  ======================
Corner  Current at 1.6 V (uA)  Current at 2.2 V (uA)  Hold, 2.2 to 1.6 V (s)
======  =====================  =====================  ======================
tt                      0.600                  0.655                    9.52
======  =====================  =====================  ======================}

test datasheet-7.6 {a hold table with a garbled number fails} -body {
    sheet::hold_table [write_file [file join $scratch hold.csv] \
"corner,iq_low_ua,iq_high_ua,hold_s
tt,0.6,0.65,nine
"]
} -returnCodes error -match glob -result {*'nine' is no number}

test datasheet-7.7 {one burst on the transistors against the model} -body {
    sheet::burst_check [write_file [file join $scratch burst_check.csv] \
"amp_v,freq_hz,model_lowest_v,transistor_lowest_v,error_mv
2.75,500,2.3012,2.2987,2.5
"]
} -result {One burst on the transistors at 2.75 V peak and 500 Hz, started 50 ms after the buffer is preset to 0.9 times the amplitude, once it has charged under the 2 uA sleep current, takes the buffer down to 2.299 V, against 2.301 V on the model (2.5 mV).}

test datasheet-7.8 {a failed burst check fails} -body {
    sheet::burst_check [write_file [file join $scratch burst_check.csv] \
"amp_v,freq_hz,model_lowest_v,transistor_lowest_v,error_mv
2.75,500,2.3012,failed,failed
"]
} -returnCodes error -match glob -result {*'failed' is no number}

file delete -force $scratch
cleanupTests
