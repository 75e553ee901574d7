# ==============================================================================
# comparator.tcl   Common-gate comparator with its sinks and output stage
# ==============================================================================

load comparator -silent
snap internal
select top cell
select area
delete

# The generators draw at the origin, so the block is built 200 um away from
# it and each device is moved into place as soon as it is drawn.
set shift 200.0

proc place {x1 y1 x2 y2} {
    set corners [list [expr {$x1 + $::shift}] [expr {$y1 + $::shift}] \
                      [expr {$x2 + $::shift}] [expr {$y2 + $::shift}]]
    box {*}[lmap value $corners {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# via1 of 0.26 um centred on (x, y)
proc via {x y} {
    place [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc device {type parameters x y} {
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults] $parameters]
    box -45um -45um 45um 45um
    select area
    move e [format %.3fum [expr {$x + $::shift}]]
    move n [format %.3fum [expr {$y + $::shift}]]
    select clear
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The input pair is one row of four n-well islands, A B B A, each a two-finger
# half of xmpa (A, well on anode) or xmpo (B, well on out). Below it are three
# NMOS rows of eight l = 8 units on vbn: sink rows S C C S and C S S C (S on
# sense, C on common), then the hysteresis row with xml at its right end. The
# gain stage and the inverters stand in a column at the right, signal
# diffusions and gates to the right, where four vertical met1 lines collect
# them.

set pair_x     {-31.305 -10.435 10.435 31.305}
set pair_y     13.3
# the A halves are narrower, so they sit lower to share the gate line
set narrow_y   [expr {$pair_y - 0.375}]
set finger     8.29

set rows_y     {5.24 2.62 0.0}
set unit_first -33.16

set column_x   46.1
set column_y   {0.0 2.62 5.24 7.86 11.69 14.53 17.87}

# met2 tracks over each NMOS row, relative to its centre
set track_high {-0.085 0.285}
set track_low  {-0.595 -0.225}

set common_bar {7.0 7.45}
set sense_bar  {6.2 6.57}
set out_bar    {19.35 19.95}
set anode_bar  {20.1 20.7}

set sense_link  {34.4 34.77}
set common_link {35.1 35.47}
set vbn_line    {-34.8 -34.43}
set lines       {sense 49.85 level 50.4 rise 50.95 cmp 51.5}
set line_width  0.37

set ring_x     {-41.9 52.6}
set ring_y     {-2.5 21.3}
set ring_half  0.5

proc line_x {net} {
    set left [dict get $::lines $net]
    return [list $left [expr {$left + $::line_width}]]
}

# ------------------------------------------------------------------------------
# Substrate ring on vss
# ------------------------------------------------------------------------------
# Drawn before the devices, because the ring fills its inside with substrate
# and the PMOS n-wells must paint over it.

lassign $ring_x ring_left ring_right
lassign $ring_y ring_bottom ring_top
set edge_left   [expr {$ring_left - $ring_half}]
set edge_right  [expr {$ring_right + $ring_half}]
set edge_bottom [expr {$ring_bottom - $ring_half}]
set edge_top    [expr {$ring_top + $ring_half}]

set centre_x [expr {($ring_left + $ring_right) / 2.0}]
set centre_y [expr {($ring_bottom + $ring_top) / 2.0}]
place $centre_x $centre_y $centre_x $centre_y
set outer [dict merge $sky130::ruleset {
    plus_diff_type    mvpsd
    plus_contact_type mvpsc
    sub_type          psub
    full_metal        1
    viagl 100 viagr 100 viagt 90  viagb 90
}]
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] $outer

set inner_left   [expr {$ring_left + $ring_half}]
set inner_right  [expr {$ring_right - $ring_half}]
set inner_bottom [expr {$ring_bottom + $ring_half}]
set inner_top    [expr {$ring_top - $ring_half}]
rect m1 $edge_left $edge_bottom $inner_left $edge_top
rect m1 $inner_right $edge_bottom $edge_right $edge_top
rect m1 $edge_left $edge_bottom $edge_right $inner_bottom
rect m1 $edge_left $inner_top $edge_right $edge_top

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

set half_a {w 8.25 l 8 nf 2 topc 0 viagt 100}
set half_b {w 9    l 8 nf 2 topc 0 viagt 100}
foreach x $pair_x kind {a b b a} {
    if {$kind eq "a"} {
        device pfet $half_a $x $narrow_y
    } else {
        device pfet $half_b $x $pair_y
    }
}

# ------------------------------------------------------------------------------
# NMOS rows
# ------------------------------------------------------------------------------

set unit_row {w 1 l 8 nf 8 botc 0}
foreach y $rows_y {
    device nfet $unit_row 0 $y
}

# ------------------------------------------------------------------------------
# Output column
# ------------------------------------------------------------------------------
# Every ring in the column is as wide as the one of the l = 4 devices, so the
# rings stack on shared sides.

set column {
    nfet {w 1 l 0.5 botc 0 set_x_to_guard 2.275}
    nfet {w 1 l 4   botc 0 set_x_to_guard 0.525}
    nfet {w 1 l 1   botc 0 set_x_to_guard 2.025}
    nfet {w 1 l 0.5 botc 0 set_x_to_guard 2.275}
    pfet {w 1 l 0.5 topc 0 set_x_to_guard 2.275}
    pfet {w 1 l 4   topc 0 set_x_to_guard 0.525}
    pfet {w 2 l 1   topc 0 set_x_to_guard 2.025 viagt 100}
}
foreach {type parameters} $column y $column_y {
    device $type $parameters $column_x $y
}

# ------------------------------------------------------------------------------
# Origin and output
# ------------------------------------------------------------------------------

# The ring procedures fix the cell's box at their centre lines.
property FIXED_BBOX ""
select top cell
select area
move to 0 0
select clear

save comparator
gds write comparator
quit -noprompt
