# ==============================================================================
# pass_switch.tcl   PMOS pass switch in its guard rings
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell pass_switch
snap internal

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Strip k lies at (k - 3.5) * pitch, even strips anode and odd strips out.

set pitch      0.79
set strips     8
set strap_y    {-3.93 -1.43 1.07 3.57}
set strap_half 1.0
set ring_x     4.8
set ring_y     7.2
set ring_half  0.5
set edge_x     [expr {$ring_x + $ring_half}]
set edge_y     [expr {$ring_y + $ring_half}]

# ------------------------------------------------------------------------------
# Substrate ring on vss
# ------------------------------------------------------------------------------
# Drawn before the device, because the ring fills its inside with substrate
# and the device's n-well must paint over it.

box 0 0 0 0
substrate_ring [expr {2 * $ring_x}] [expr {2 * $ring_y}]

set inner_x [expr {$ring_x - $ring_half}]
set inner_y [expr {$ring_y - $ring_half}]
rect m1 -$edge_x -$edge_y -$inner_x $edge_y
rect m1  $inner_x -$edge_y  $edge_x $edge_y
rect m1 -$edge_x -$edge_y  $edge_x -$inner_y
rect m1 -$edge_x  $inner_y $edge_x  $edge_y

# ------------------------------------------------------------------------------
# Switch, n-well ring on out
# ------------------------------------------------------------------------------

box 0 0 0 0
set switch [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] {
    w 10  l 0.5  nf 7
    botc  0
    viagr 100
}]
sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $switch

# ------------------------------------------------------------------------------
# Drain and source straps
# ------------------------------------------------------------------------------
# Anode straps end in the met2 bar on the left edge, out straps in the bar on
# the right edge, tied on the way to the n-well ring.

set ring_tie  3.435
set bar_inner [expr {$edge_x - 1.2}]
set row 0
foreach y $strap_y {
    set bottom [expr {$y - $strap_half}]
    set top    [expr {$y + $strap_half}]
    set net    [expr {$row % 2}]
    if {$net == 0} {
        rect m2 -$edge_x $bottom 2.175 $top
    } else {
        rect m2 -2.175 $bottom $edge_x $top
        via1 [expr {$ring_tie - 0.13}] [expr {$bottom + 0.05}] \
             [expr {$ring_tie + 0.13}] [expr {$top - 0.05}]
    }
    for {set k $net} {$k < $strips} {incr k 2} {
        set x [expr {($k - 3.5) * $pitch}]
        via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] \
             [expr {$x + 0.13}] [expr {$top - 0.05}]
    }
    incr row
}
rect m2 -$edge_x -4.93 -$bar_inner 2.07
rect m2 $bar_inner -2.43 $edge_x 4.57

# ------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------

rect m1 -2.6 5.025 2.6 5.45
via1 -0.45 5.08 0.45 5.395
rect m2 -0.5 5.03 0.5 $edge_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

place -$edge_x -1.0 -$bar_inner 1.0
label anode c metal2
place -0.5 $inner_y 0.5 $edge_y
label gate c metal2
place $bar_inner 1.0 $edge_x 3.0
label out c metal2
place -1.0 -$edge_y 1.0 -$inner_y
label vss c metal1

# ------------------------------------------------------------------------------
# Origin and output
# ------------------------------------------------------------------------------

finish pass_switch
