# ==============================================================================
# bias.tcl   Beta-multiplier bias layout
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell bias

# Everything is built far from the origin and moved to (0, 0) at the end.

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Resistor across the bottom, NMOS row above it, PMOS row on top, capacitor
# to the right of the rows. Columns 0 and 4 hold dummies so that every mirror
# unit has an equal neighbour on both sides.

set res_x  200.0
set res_y  200.0
set nmos_y 208.755
set pmos_y 213.82
set c0     205.31
set pitch  9.67
set c1     [expr {$c0 + $pitch}]
set c2     [expr {$c1 + $pitch}]
set c3     [expr {$c2 + $pitch}]
set c4     [expr {$c3 + $pitch}]
set c5     [expr {$c4 + 7.67}]
set cap_x  264.5
set cap_y  211.7
set top    216.9

# Rings are 0.02 um wider a side than the default to keep the HV n+ implants
# of neighbouring units 0.7 um apart.
set ring     {set_x_to_guard 0.545}
set unit_p   [dict merge $ring {w 2 l 8 topc 0 viagb 100 viagt 100}]
set dummy_p  [dict merge $unit_p {viasrc 0 viadrn 0 viagate 0}]
set inject_p [dict merge $ring {w 1 l 4 topc 0 viagb 100 viagt 100 set_y_to_guard 1.025}]
set unit_n   [dict merge $ring {w 1 l 8 topc 0 viagb 100}]
set dummy_n  [dict merge $unit_n {viasrc 0 viadrn 0 viagate 0}]
set sense_n  [dict merge $ring {w 1 l 4 botc 0 viagb 100}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# 1,200 squares in six bars, turned to run along the block
device_at sky130_fd_pr__res_high_po_0p35 {l 70 nx 6 viagl 100 viagr 100} \
    [expr {$res_x + 2.9}] [expr {$res_y + 37.73}] 1

# NMOS row: dummy, xmn1, xmn2a, xmn2b, dummy, xmsense
device_at sky130_fd_pr__nfet_g5v0d10v5   $dummy_n  $c0 $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5   $unit_n   $c1 $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5   $unit_n   $c2 $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5   $unit_n   $c3 $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5   $dummy_n  $c4 $nmos_y
device_at sky130_fd_pr__nfet_05v0_nvt    $sense_n  $c5 $nmos_y

# PMOS row: dummy, xmp1, xmp2, xmrelease, dummy, xminject
device_at sky130_fd_pr__pfet_g5v0d10v5   $dummy_p  $c0 $pmos_y
device_at sky130_fd_pr__pfet_g5v0d10v5   $unit_p   $c1 $pmos_y
device_at sky130_fd_pr__pfet_g5v0d10v5   $unit_p   $c2 $pmos_y
device_at sky130_fd_pr__pfet_g5v0d10v5   $unit_p   $c3 $pmos_y
device_at sky130_fd_pr__pfet_g5v0d10v5   $dummy_p  $c4 $pmos_y
device_at sky130_fd_pr__pfet_g5v0d10v5   $inject_p $c5 $pmos_y

# xhold
device_at sky130_fd_pr__cap_mim_m3_1     {w 10 l 10} $cap_x $cap_y

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
# Tied on li alone, so that the gate lines can pass over them on met1.

foreach c [list $c0 $c4] {
    rect li [expr {$c - 4.23}] [expr {$pmos_y + 1.2}]   [expr {$c - 4.06}] [expr {$pmos_y + 1.75}]
    rect li [expr {$c + 4.06}] [expr {$pmos_y + 1.2}]   [expr {$c + 4.23}] [expr {$pmos_y + 1.75}]
    rect li [expr {$c - 0.3}]  [expr {$pmos_y - 1.75}]  [expr {$c + 0.3}]  [expr {$pmos_y - 1.225}]
    rect li [expr {$c - 4.23}] [expr {$nmos_y + 0.675}] [expr {$c - 4.06}] [expr {$nmos_y + 1.225}]
    rect li [expr {$c + 4.06}] [expr {$nmos_y + 0.675}] [expr {$c + 4.23}] [expr {$nmos_y + 1.225}]
    rect li [expr {$c - 0.3}]  [expr {$nmos_y - 1.225}] [expr {$c + 0.3}]  [expr {$nmos_y - 0.705}]
}

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------

# n-well ring rails on out
rect m1 [expr {$c0 - 4.81}] [expr {$pmos_y + 1.72}] [expr {$c5 + 2.81}] [expr {$pmos_y + 1.95}]
rect m1 [expr {$c0 - 4.81}] [expr {$pmos_y - 1.95}] [expr {$c5 + 2.81}] [expr {$pmos_y - 1.72}]

# sources up to the rail
foreach c [list $c1 $c2 $c3] {
    rect m1 [expr {$c + 4.03}] [expr {$pmos_y + 1.18}] [expr {$c + 4.26}] [expr {$pmos_y + 1.72}]
}
rect m1 [expr {$c5 + 2.03}] [expr {$pmos_y + 0.68}] [expr {$c5 + 2.26}] [expr {$pmos_y + 1.72}]

# vbp gate line and the diode of xmp2
rect m1 [expr {$c1 - 3.98}] [expr {$pmos_y - 1.255}] [expr {$c3 + 3.98}] [expr {$pmos_y - 1.025}]
rect m1 [expr {$c2 - 4.26}] [expr {$pmos_y - 1.255}] [expr {$c2 - 3.98}] [expr {$pmos_y - 0.82}]

# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------

# substrate ring rail on vss
rect m1 [expr {$c0 - 4.81}] [expr {$nmos_y - 1.425}] [expr {$c5 + 2.81}] [expr {$nmos_y - 1.195}]

# xmn1 source and xmsense gate to the ring
rect li [expr {$c1 + 4.06}]  [expr {$nmos_y + 0.675}] [expr {$c1 + 4.23}]  [expr {$nmos_y + 1.225}]
rect li [expr {$c5 - 0.085}] [expr {$nmos_y + 0.705}] [expr {$c5 + 0.085}] [expr {$nmos_y + 1.225}]

# vbn gate line, from the diode of xmn1 to the source of xmsense
rect m1 [expr {$c1 - 4.26}] [expr {$nmos_y - 0.735}] [expr {$c1 - 3.98}] [expr {$nmos_y - 0.345}]
rect m1 [expr {$c1 - 3.98}] [expr {$nmos_y - 0.735}] [expr {$c5 - 2.03}] [expr {$nmos_y - 0.505}]

# vbp line over the drains of xmn2a and xmn2b
rect m1 [expr {$c2 - 4.26}] [expr {$nmos_y + 0.815}] [expr {$c3 - 4.03}] [expr {$nmos_y + 1.045}]
rect m1 [expr {$c2 - 4.26}] [expr {$nmos_y + 0.655}] [expr {$c2 - 4.03}] [expr {$nmos_y + 0.815}]
rect m1 [expr {$c3 - 4.26}] [expr {$nmos_y + 0.655}] [expr {$c3 - 4.03}] [expr {$nmos_y + 0.815}]

# ------------------------------------------------------------------------------
# vbp and its shields
# ------------------------------------------------------------------------------
# vbp runs between out on every side: a met1 slab on out fills the gap
# between the rows, and met2 lines on out flank the vertical run to the port.
# Its wire load must return to out, because a load to vss lets the buffer
# ramp start the loop without the start-up leg.

set vbp_x [expr {$c2 - 4.145}]

rect m1 [expr {$c1 - 3.3}] [expr {$nmos_y + 1.185}] [expr {$c3 + 4.5}] [expr {$pmos_y - 1.72}]

rect m2 [expr {$vbp_x - 0.15}] [expr {$nmos_y + 0.2}] [expr {$vbp_x + 0.15}] $top
via1_at $vbp_x [expr {$nmos_y + 0.36}]
via1_at $vbp_x [expr {$pmos_y - 0.4}]

foreach side {-1 1} {
    set shield_x [expr {$vbp_x + $side * 0.84}]
    rect m2 [expr {$shield_x - 0.16}] [expr {$nmos_y + 0.2}] [expr {$shield_x + 0.16}] $top
    via1_at $shield_x [expr {$nmos_y + 2.2}]
    via1_at $shield_x [expr {$pmos_y - 1.835}]
    via1_at $shield_x [expr {$pmos_y + 1.835}]
}

# ------------------------------------------------------------------------------
# vbn
# ------------------------------------------------------------------------------

set vbn_x1 [expr {$c1 - 4.145}]
set vbn_x5 [expr {$c5 - 2.145}]
set gap    [expr {($nmos_y + 1.455 + $pmos_y - 2.31) / 2.0}]

rect m2 [expr {$vbn_x1 - 0.16}] [expr {$nmos_y + 0.2}] [expr {$vbn_x1 + 0.16}] [expr {$pmos_y - 0.38}]
via1_at $vbn_x1 [expr {$nmos_y + 0.36}]
via1_at $vbn_x1 [expr {$pmos_y - 0.54}]

rect m2 [expr {$vbn_x5 - 0.16}] [expr {$nmos_y - 0.3}] [expr {$vbn_x5 + 0.16}] [expr {$pmos_y + 0.0}]
via1_at $vbn_x5 [expr {$nmos_y - 0.14}]
via1_at $vbn_x5 [expr {$pmos_y - 0.16}]

# ------------------------------------------------------------------------------
# kick
# ------------------------------------------------------------------------------
# kick stays clear of the out shields, because its coupling to out works
# against the hold capacitor.

rect m2 [expr {$c3 - 4.305}] [expr {$pmos_y + 0.6}]  [expr {$c5 + 2.305}] [expr {$pmos_y + 0.92}]
rect m2 [expr {$c5 + 1.6}]   [expr {$nmos_y - 0.3}]  [expr {$c5 + 2.305}] [expr {$pmos_y + 0.92}]
via1_at [expr {$c3 - 4.145}] [expr {$pmos_y + 0.76}]
via1_at [expr {$c5 + 1.76}]  [expr {$pmos_y - 0.64}]
via1_at [expr {$c5 + 2.145}] [expr {$nmos_y - 0.14}]

# top plate through met4 and met3 to met2, beside the plate
rect m2 [expr {$c5 + 1.6}] [expr {$nmos_y - 0.3}] [expr {$cap_x - 8.25}] [expr {$nmos_y + 0.3}]
rect m3 [expr {$cap_x - 8.9}] [expr {$nmos_y - 0.5}] [expr {$cap_x - 7.3}]  [expr {$nmos_y + 0.5}]
rect m4 [expr {$cap_x - 8.0}] [expr {$nmos_y - 0.5}] [expr {$cap_x - 5.4}]  [expr {$nmos_y + 0.5}]
via2_at [expr {$cap_x - 8.55}] $nmos_y
via3_at [expr {$cap_x - 7.65}] $nmos_y

# ------------------------------------------------------------------------------
# Resistor string
# ------------------------------------------------------------------------------
# Bar k (0 at the bottom) is centred at res_y + 0.825 + 0.83 k. The string runs
# from the sources of xmn2a and xmn2b into the top bar and ends in the bottom
# bar on vss.

set left_a  [expr {$res_x + 0.68}]
set left_b  [expr {$res_x + 2.785}]
set right_a [expr {$res_x + 72.675}]
set right_b [expr {$res_x + 74.78}]
proc bar {k} { return [expr {$::res_y + 0.825 + 0.83 * $k}] }

foreach {k1 k2} {5 4 3 2 1 0} {
    rect m1 $right_a [expr {[bar $k2] - 0.125}] $right_b [expr {[bar $k1] + 0.125}]
}
foreach {k1 k2} {4 3 2 1} {
    rect m1 $left_a  [expr {[bar $k2] - 0.125}] $left_b  [expr {[bar $k1] + 0.125}]
}
rect m1 $left_a [expr {$res_y + 0.2}] $left_b [expr {[bar 0] + 0.125}]

# sources of xmn2a and xmn2b to the top bar
set string_y [expr {$res_y + 6.55}]
foreach c [list $c2 $c3] {
    set source_x [expr {$c + 4.145}]
    via1_at $source_x [expr {$nmos_y - 0.185}]
    rect m2 [expr {$source_x - 0.16}] [expr {$string_y - 0.2}] [expr {$source_x + 0.16}] [expr {$nmos_y - 0.185}]
}
rect m2 [expr {$res_x + 1.04}] [expr {$string_y - 0.2}] [expr {$c3 + 4.305}] [expr {$string_y + 0.2}]
rect m2 [expr {$res_x + 1.04}] [bar 5] [expr {$res_x + 1.36}] [expr {$string_y + 0.2}]
via1_at [expr {$res_x + 1.2}] [bar 5]

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------

rect m1 [expr {$c0 - 4.81}] [expr {$res_y + 5.6}] [expr {$c5 + 2.81}] [expr {$nmos_y - 1.195}]

# capacitor bottom plate down to the resistor ring
via2_at [expr {$cap_x + 5.1}] [expr {$cap_y - 4.6}]
rect m2 [expr {$cap_x + 4.8}] [expr {$res_y + 5.4}] [expr {$cap_x + 5.4}] [expr {$cap_y - 4.6}]
via1_at [expr {$cap_x + 5.1}] [expr {$res_y + 5.715}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The substrate marker around the resistor ring sets the left and bottom
# edges 0.18 um beyond the taps, so the pads there reach out to it.

port_label vbp m2 [expr {$vbp_x - 0.5}]  [expr {$top - 1.0}] [expr {$vbp_x + 0.5}]  $top
port_label out m2 [expr {$vbp_x - 2.5}]  [expr {$top - 1.0}] [expr {$vbp_x - 0.68}] $top
rect       m2     [expr {$vbp_x + 0.68}] [expr {$top - 1.0}] [expr {$vbp_x + 2.5}]  $top
port_label vbn m2 [expr {$res_x - 0.18}] [expr {$gap - 0.5}] [expr {$vbn_x1 + 0.16}] [expr {$gap + 0.5}]

via1_at [expr {$res_x + 4.5}] [expr {$res_y + 0.085}]
via1_at [expr {$res_x + 5.5}] [expr {$res_y + 0.085}]
port_label vss m2 [expr {$res_x + 4.0}] [expr {$res_y - 0.18}] [expr {$res_x + 6.0}] [expr {$res_y + 0.82}]

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

finish bias
