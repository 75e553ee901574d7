# ==============================================================================
# converter.tcl   Cross-coupled converter in its guard rings
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell converter
snap internal

# The generators draw at the origin, so the block is built 100 um away from
# it and each device is moved into place as soon as it is drawn.
set shift 100.0

proc device {draw parameters x y} {
    box 0 0 0 0
    $draw $parameters
    box -15um -15um 15um 15um
    select area
    move e [format %.3fum [expr {$x + $::shift}]]
    move n [format %.3fum [expr {$y + $::shift}]]
    select clear
}

# via1 on every second strip, from strip first
proc strip_vias {center first bottom top} {
    for {set k $first} {$k <= 10} {incr k 2} {
        set x [expr {$center + ($k - 5) * 0.79}]
        via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] \
             [expr {$x + 0.13}] [expr {$top - 0.05}]
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# MP1 over MN1 on the left, MP2 over MN2 on the right, even strips sources and
# odd strips drains. The left drains reach the inp bus across the inn bus and
# the right drains the other way round, so the drain strap rows alternate
# between the columns to keep the two apart in the channel.

set left       0.0
set right      13.0
set nmos_y     0.0
set pmos_y     16.9
set pmos_rows  {9.22 12.22 15.22 18.22 21.22 24.22}
set pmos_half  1.25
set nmos_rows  {-3.905 -1.405 1.095 3.595}
set nmos_half  1.0

set inn_bus    {5.3 6.3}
set inp_bus    {6.7 7.7}
set bus_bottom -6.0

set edge_left   -6.5
set edge_right  19.5
set edge_bottom -7.3
set edge_top    28.6

# ------------------------------------------------------------------------------
# Substrate ring on vss
# ------------------------------------------------------------------------------
# Drawn before the devices, because the ring fills its inside with substrate
# and the PMOS n-wells must paint over it.

place 6.5 10.65 6.5 10.65
substrate_ring 25.0 34.9

rect m1 $edge_left  $edge_bottom -5.5 $edge_top
rect m1 18.5 $edge_bottom $edge_right $edge_top
rect m1 $edge_left  $edge_bottom $edge_right -6.3
rect m1 $edge_left  27.6 $edge_right $edge_top

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Only the ring side facing the block edge carries metal, so that the gate
# lines can leave through the side facing the channel.

set pmos [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] {
    w 18  l 0.5  nf 10  botc 0
}]
set nmos [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] {
    w 10  l 0.5  nf 10  botc 0
}]

set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5_draw
set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5_draw
device $pfet [dict merge $pmos {viagl 100}] $left  $pmos_y
device $pfet [dict merge $pmos {viagr 100}] $right $pmos_y
device $nfet [dict merge $nmos {viagl 100}] $left  $nmos_y
device $nfet [dict merge $nmos {viagr 100}] $right $nmos_y

# NMOS rings joined to the outer ring
rect m1 -5.5 -5.785 -4.505 5.785
rect m1 17.505 -5.785 18.5 5.785

# ------------------------------------------------------------------------------
# Channel buses and gate lines
# ------------------------------------------------------------------------------

foreach bus [list $inn_bus $inp_bus] {
    rect m1 [lindex $bus 0] $bus_bottom [lindex $bus 1] 26.35
}

rect m1 -3.785 25.925 [lindex $inn_bus 1] 26.35
rect m1 [lindex $inp_bus 0] 25.925 16.785 26.35
rect m1 -3.785 5.005 [lindex $inn_bus 1] 5.4
rect m1 [lindex $inp_bus 0] 5.005 16.785 5.4

# ------------------------------------------------------------------------------
# Drain and source straps
# ------------------------------------------------------------------------------
# Source vias are given for the left device and mirrored on the right.

foreach {rows half source_left source_right via_inner via_outer} [list \
        $pmos_rows $pmos_half $edge_left $edge_right -4.49 -4.75 \
        $nmos_rows $nmos_half -6.0       19.0        -4.75 -5.85] {
    set row 0
    foreach y $rows {
        set bottom [expr {$y - $half}]
        set top    [expr {$y + $half}]
        set low    [expr {$bottom + 0.05}]
        set high   [expr {$top - 0.05}]
        if {$row % 2 == 0} {
            rect m2 -3.36 $bottom [lindex $inp_bus 1] $top
            strip_vias $left 1 $bottom $top
            via1 6.85 $low 7.55 $high

            rect m2 8.85 $bottom $source_right $top
            strip_vias $right 0 $bottom $top
            via1 [expr {$right - $via_inner}] $low [expr {$right - $via_outer}] $high
        } else {
            rect m2 [lindex $inn_bus 0] $bottom 16.36 $top
            strip_vias $right 1 $bottom $top
            via1 5.45 $low 6.15 $high

            rect m2 $source_left $bottom 4.15 $top
            strip_vias $left 0 $bottom $top
            via1 [expr {$left + $via_outer}] $low [expr {$left + $via_inner}] $high
        }
        incr row
    }
}

# ------------------------------------------------------------------------------
# Anode bars over the outer ring
# ------------------------------------------------------------------------------

rect m2 $edge_left 10.97 -5.3 $edge_top
rect m2 18.3 7.97 $edge_right $edge_top
rect m2 $edge_left 27.4 $edge_right $edge_top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach bus [list $inn_bus $inp_bus] {
    set x1 [lindex $bus 0]
    set x2 [lindex $bus 1]
    via1 [expr {$x1 + 0.15}] -5.85 [expr {$x2 - 0.15}] -5.4
    rect m2 $x1 $edge_bottom $x2 -5.35
}

place 5.3 $edge_bottom 6.3 -6.3
label inn c metal2
place 6.7 $edge_bottom 7.7 -6.3
label inp c metal2
place 5.5 27.4 7.5 $edge_top
label anode c metal2
place 0 $edge_bottom 2 -6.3
label vss c metal1

# ------------------------------------------------------------------------------
# Origin and output
# ------------------------------------------------------------------------------

finish converter
