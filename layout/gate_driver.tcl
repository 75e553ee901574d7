# ==============================================================================
# gate_driver.tcl   Pass switch gate driver layout
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell gate_driver

# Everything is built far from the origin and moved to (0, 0) at the end.

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Two PMOS rows of bias units (row 1 on top), the inverter PMOS at the right
# end of row 2, and one NMOS row below with the inverter NMOS under their
# PMOS. Row 1 has dummies at both ends; in row 2 the bias detector xmsa is
# the equal neighbour of xmb8.

set pitch  9.67
set c0     205.31
set c1     [expr {$c0 + $pitch}]
set c2     [expr {$c1 + $pitch}]
set c3     [expr {$c2 + $pitch}]
set c4     [expr {$c3 + $pitch}]
set c5     [expr {$c4 + $pitch}]
set c6     [expr {$c5 + 5.92}]
set c7     [expr {$c6 + 2.17}]
set hold_x [expr {$c6 - 3.92}]
set fu_x   [expr {$hold_x - 5.67}]
set fd_x   [expr {$fu_x - 4.17}]
set sk_x   [expr {$fd_x - 4.17}]

set nmos_y 205.0
set row2_y [expr {$nmos_y + 6.865}]
set row1_y [expr {$row2_y + 3.67}]
set gap_y  [expr {$nmos_y + 2.955 + 0.8}]
set top    [expr {$row1_y + 2.31}]
set floor  [expr {$nmos_y - 3.23}]

# Rings are 0.02 um wider a side than the default to keep the HV n+ implants
# of neighbouring NMOS 0.7 um apart, and every NMOS ring is as tall as the
# one of xmn2.
set ring     {set_x_to_guard 0.545}
set nring    {set_x_to_guard 0.545 set_y_to_guard 2.025}
set unit_p   [dict merge $ring {w 2 l 8 topc 0 viagb 100 viagt 100}]
set dummy_p  [dict merge $unit_p {viasrc 0 viadrn 0 viagate 0}]
set pull_p   [dict merge $ring {w 2 l 0.5 topc 0 viagt 100}]
set first_p  [dict merge $ring {w 1 l 0.5 topc 0 viagt 100 set_y_to_guard 1.025}]
set pull_n   [dict merge $ring {w 4 l 0.5 botc 0 viagb 100}]
set first_n  [dict merge $nring {w 1 l 0.5 botc 0 viagb 100}]
set flag_n   [dict merge $nring {w 1 l 1 botc 0 viagb 100}]
set native_n [dict merge $nring {w 1 l 4 botc 0 viagb 100}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# row 1: dummy, xmb1 to xmb4, dummy
device_at sky130_fd_pr__pfet_g5v0d10v5 $dummy_p  $c0 $row1_y
foreach c [list $c1 $c2 $c3 $c4] {
    device_at sky130_fd_pr__pfet_g5v0d10v5 $unit_p $c $row1_y
}
device_at sky130_fd_pr__pfet_g5v0d10v5 $dummy_p  $c5 $row1_y

# row 2: dummy, xmb5 to xmb8, xmsa, xmp2, xmp1
device_at sky130_fd_pr__pfet_g5v0d10v5 $dummy_p  $c0 $row2_y
foreach c [list $c1 $c2 $c3 $c4 $c5] {
    device_at sky130_fd_pr__pfet_g5v0d10v5 $unit_p $c $row2_y
}
device_at sky130_fd_pr__pfet_g5v0d10v5 $pull_p   $c6 $row2_y
device_at sky130_fd_pr__pfet_g5v0d10v5 $first_p  $c7 $row2_y

# NMOS row: xmsk, xmfd, xmfu, xmhold, xmn2, xmn1
device_at sky130_fd_pr__nfet_05v0_nvt  $native_n $sk_x   $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5 $flag_n   $fd_x   $nmos_y
device_at sky130_fd_pr__nfet_05v0_nvt  $native_n $fu_x   $nmos_y
device_at sky130_fd_pr__nfet_05v0_nvt  $native_n $hold_x $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5 $pull_n   $c6    $nmos_y
device_at sky130_fd_pr__nfet_g5v0d10v5 $first_n  $c7    $nmos_y

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
# Tied to out on li alone, so that the vbp gate lines can pass over them.

foreach {c y} [list $c0 $row1_y $c5 $row1_y $c0 $row2_y] {
    rect li [expr {$c - 4.23}] [expr {$y + 1.2}]  [expr {$c - 4.06}] [expr {$y + 1.75}]
    rect li [expr {$c + 4.06}] [expr {$y + 1.2}]  [expr {$c + 4.23}] [expr {$y + 1.75}]
    rect li [expr {$c - 0.3}]  [expr {$y - 1.75}] [expr {$c + 0.3}]  [expr {$y - 1.225}]
}

# ------------------------------------------------------------------------------
# PMOS rows
# ------------------------------------------------------------------------------

# n-well ring rails on out; the inverter PMOS have none below, so that their
# gates can drop to the NMOS on met1
rect m1 [expr {$c0 - 4.81}] [expr {$row1_y + 1.72}] [expr {$c5 + 4.81}] [expr {$row1_y + 1.95}]
rect m1 [expr {$c0 - 4.81}] [expr {$row2_y + 1.72}] [expr {$c7 + 1.06}] [expr {$row2_y + 1.95}]
rect m1 [expr {$c0 - 4.81}] [expr {$row2_y - 1.95}] [expr {$c5 + 4.81}] [expr {$row2_y - 1.72}]

# sources up to the rails
foreach c [list $c1 $c2 $c3 $c4] {
    rect m1 [expr {$c + 4.03}] [expr {$row1_y + 1.18}] [expr {$c + 4.26}] [expr {$row1_y + 1.72}]
}
foreach c [list $c1 $c2 $c3 $c4 $c5] {
    rect m1 [expr {$c + 4.03}] [expr {$row2_y + 1.18}] [expr {$c + 4.26}] [expr {$row2_y + 1.72}]
}
rect m1 [expr {$c7 - 0.51}] [expr {$row2_y + 0.68}] [expr {$c7 - 0.28}] [expr {$row2_y + 1.72}]

# vbp gate lines, run on over the dummies to the shielded riser
rect m1 [expr {$c0 - 0.16}] [expr {$row1_y - 1.255}] [expr {$c4 + 3.98}] [expr {$row1_y - 1.025}]
rect m1 [expr {$c0 - 0.16}] [expr {$row2_y - 1.255}] [expr {$c5 + 3.98}] [expr {$row2_y - 1.025}]

# supply, the drains of the eight units to the source of xmp2
rect m2 [expr {$c1 - 4.305}] [expr {$row1_y + 0.6}] [expr {$c4 - 3.985}] [expr {$row1_y + 0.92}]
rect m2 [expr {$c1 - 4.305}] [expr {$row2_y + 0.6}] [expr {$c6 + 0.555}] [expr {$row2_y + 0.92}]
rect m2 [expr {$c4 - 4.305}] [expr {$row2_y + 0.6}] [expr {$c4 - 3.985}] [expr {$row1_y + 0.92}]
foreach c [list $c1 $c2 $c3 $c4] {
    via1_at [expr {$c - 4.145}] [expr {$row1_y + 0.76}]
    via1_at [expr {$c - 4.145}] [expr {$row2_y + 0.76}]
}
via1_at [expr {$c6 + 0.395}] [expr {$row2_y + 0.76}]

# ------------------------------------------------------------------------------
# vbp and its shields
# ------------------------------------------------------------------------------
# The riser to the port runs between met2 lines on out, over the dummy
# column, so that the wire load of vbp returns to out as in the bias.

rect m2 [expr {$c0 - 0.15}] [expr {$row2_y - 1.3}] [expr {$c0 + 0.15}] $top
via1_at $c0 [expr {$row2_y - 1.14}]
via1_at $c0 [expr {$row1_y - 1.14}]

foreach side {-1 1} {
    set shield_x [expr {$c0 + $side * 0.84}]
    rect m2 [expr {$shield_x - 0.16}] [expr {$row2_y - 1.995}] [expr {$shield_x + 0.16}] $top
    via1_at $shield_x [expr {$row2_y - 1.835}]
    via1_at $shield_x [expr {$row1_y - 1.835}]
    via1_at $shield_x [expr {$row1_y + 1.835}]
}

# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------

# substrate ring rail on vss
rect m1 [expr {$sk_x - 2.81}] [expr {$nmos_y - 2.925}] [expr {$c7 + 1.06}] [expr {$nmos_y - 2.695}]

# sources down to the rail, and the grounded gate of xmsk
foreach x [list [expr {$sk_x - 2.26}] [expr {$fd_x - 0.76}] [expr {$hold_x - 2.26}] [expr {$c7 - 0.51}]] {
    rect m1 $x [expr {$nmos_y - 2.695}] [expr {$x + 0.23}] [expr {$nmos_y - 0.655}]
}
rect m1 [expr {$c6 + 0.28}]    [expr {$nmos_y - 2.695}] [expr {$c6 + 0.51}]    [expr {$nmos_y - 2.155}]
rect li [expr {$sk_x - 0.085}] [expr {$nmos_y + 0.705}] [expr {$sk_x + 0.085}] [expr {$nmos_y + 2.725}]

# dead: drain of xmfd, source and gate of xmfu, gate of xmhold
rect m1 [expr {$fd_x + 0.53}] [expr {$nmos_y - 0.3}]   [expr {$fu_x - 2.03}]   [expr {$nmos_y + 0.1}]
rect m1 [expr {$fu_x - 2.26}] [expr {$nmos_y + 0.345}] [expr {$fu_x - 1.98}]   [expr {$nmos_y + 0.735}]
rect m1 [expr {$fu_x - 1.98}] [expr {$nmos_y + 0.505}] [expr {$hold_x + 1.98}] [expr {$nmos_y + 0.735}]

# gate: drain of xmhold to the drain of xmn2
rect m1 [expr {$hold_x + 2.03}] [expr {$nmos_y - 0.3}] [expr {$c6 - 0.28}] [expr {$nmos_y + 0.1}]

# alive: drain of xmsa down to the drain of xmsk and the gate of xmfd
set alive_x [expr {$c5 - 4.145}]
via1_at [expr {$sk_x + 2.145}] [expr {$nmos_y - 0.14}]
via1_at $fd_x                  [expr {$nmos_y + 0.62}]
via1_at $alive_x               [expr {$row2_y - 0.4}]
rect m2 [expr {$sk_x + 1.985}]    [expr {$nmos_y - 0.3}]  [expr {$sk_x + 2.305}]    [expr {$nmos_y + 1.66}]
rect m2 [expr {$sk_x + 1.985}]    [expr {$nmos_y + 1.34}] [expr {$alive_x + 0.16}] [expr {$nmos_y + 1.66}]
rect m2 [expr {$fd_x - 0.16}]     [expr {$nmos_y + 0.46}] [expr {$fd_x + 0.16}]     [expr {$nmos_y + 1.66}]
rect m2 [expr {$alive_x - 0.16}] [expr {$nmos_y + 1.34}] [expr {$alive_x + 0.16}] [expr {$row2_y - 0.24}]

# drain of xmfu up to the out rail of row 2
set fu_drain_x [expr {$fu_x + 2.145}]
via1_at $fu_drain_x [expr {$nmos_y - 0.14}]
via1_at $fu_drain_x [expr {$row2_y - 1.835}]
rect m2 [expr {$fu_drain_x - 0.16}] [expr {$nmos_y - 0.3}] [expr {$fu_drain_x + 0.16}] [expr {$row2_y - 1.675}]

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
# Each pair has its gates joined by a met1 riser at the device centre and its
# drains by a met2 riser beside it.

# second inverter, drive in and gate out; the gate riser runs on to the port
rect m1 [expr {$c6 - 0.23}]  [expr {$nmos_y + 2.005}] [expr {$c6 + 0.23}]  [expr {$row2_y - 1.025}]
rect m1 [expr {$c6 - 0.23}]  [expr {$gap_y - 0.25}]   [expr {$c6 + 0.8}]   [expr {$gap_y + 0.25}]
rect m2 [expr {$c6 - 0.555}] $floor                   [expr {$c6 - 0.235}] [expr {$row2_y - 0.24}]
via1_at [expr {$c6 - 0.395}] [expr {$row2_y - 0.4}]
via1_at [expr {$c6 - 0.395}] [expr {$nmos_y + 1.5}]

# first inverter, cmp in and drive out
rect m1 [expr {$c7 - 0.23}]  [expr {$nmos_y + 0.505}] [expr {$c7 + 0.23}]  [expr {$row2_y - 0.525}]
rect m2 [expr {$c7 + 0.235}] [expr {$nmos_y + 0.025}] [expr {$c7 + 0.555}] [expr {$row2_y + 0.0}]
via1_at [expr {$c7 + 0.395}] [expr {$row2_y - 0.16}]
via1_at [expr {$c7 + 0.395}] [expr {$nmos_y + 0.185}]

# drive across to the second inverter
rect m2 [expr {$c6 + 0.39}] [expr {$gap_y - 0.16}] [expr {$c7 + 0.555}] [expr {$gap_y + 0.16}]
via1_at [expr {$c6 + 0.55}] $gap_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The thick-oxide layer that the GDS adds around the NMOS rings reaches
# 0.275 um below their taps, so the pads there reach down to it.

port_label vbp  m2 [expr {$c0 - 0.5}]   [expr {$top - 1.0}]   [expr {$c0 + 0.5}]   $top
port_label out  m2 [expr {$c0 + 0.68}]  [expr {$top - 1.0}]   [expr {$c0 + 2.5}]   $top
rect            m2 [expr {$c0 - 2.5}]   [expr {$top - 1.0}]   [expr {$c0 - 0.68}]  $top
port_label cmp  m1 [expr {$c7 - 0.23}]  [expr {$gap_y - 0.5}] [expr {$c7 + 1.6}]   [expr {$gap_y + 0.5}]
port_label gate m2 [expr {$c6 - 0.895}] $floor                [expr {$c6 + 0.105}] [expr {$floor + 1.0}]

via1_at [expr {$sk_x + 0.5}] [expr {$nmos_y - 2.81}]
via1_at [expr {$sk_x + 1.5}] [expr {$nmos_y - 2.81}]
port_label vss  m2 $sk_x $floor [expr {$sk_x + 2.0}] [expr {$floor + 1.0}]

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

finish gate_driver
