# ==============================================================================
# comparator.tcl   Common-gate comparator with sinks, dwell hold and timers
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell comparator
snap internal

# The generators draw at the origin, so the block is built 200 um away from
# it and each device is moved into place as soon as it is drawn.
set shift 200.0

# via1 centred on (x, y), both pads stretched along x
proc via {x y} {
    place [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    place [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint m1
    paint m2
}

# li to met1 contact centred on (x, y)
proc mcon {x y} {
    place [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

# via2 and via3 centred on (x, y)
proc via2 {x y} {
    place [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    place [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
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

# vertical and horizontal met2 lines of the usual width
proc vline {x y1 y2 {half 0.07}} {
    rect m2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc back_tie {x back ring} {
    rect li [expr {$x - 0.085}] [expr {min($back, $ring)}] [expr {$x + 0.085}] [expr {max($back, $ring)}]
}

proc hline {layer y x1 x2 {half 0.13}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The input pair is a row of four n-well islands A B B A across the top. Each
# B island holds two fingers of xmpo; each A island two fingers of xmpa and,
# at the end of the row, a shorted dummy finger of the same width that shares
# their outer diffusion. The dummies are 4 um long, which leaves room for
# xmfp in the top right corner. The sink rows lie below, S C C S over C S S C
# above and below the level-load row, so every row holds as much of sense as
# of common about its own middle; the timer string is the bottom row. Right
# of the rows stand the sense column (xmhs, xmg, xmh) and the logic, two rows
# of cells about a met1 channel.

set ring_x     {-41.9 58.1}
set ring_y     {-10.36 19.45}
set ring_half  0.5

set pair_y     13.06
set width_a    7.75
set width_b    9
set narrow_y   [expr {$pair_y - ($width_b - $width_a) / 2.0}]
set finger     8.29
# island centres and kinds; the first and last island carry the dummies
set islands    {-27.595 a -6.725 b 14.145 b 35.015 a}
set dummy_length 4
set row_middle   [expr {(-27.595 + 35.015) / 2.0}]

set rows_x     -5.7
set unit_first [expr {$rows_x - 4 * $finger}]
set rows_y     {5.24 2.62 0.0 -2.62 -5.24 -7.86}

# met2 tracks of the NMOS rows, relative to the row centre
set track_middle {-0.34 0.03}
set track_under  {-1.185 -0.815}

set gate_line   {8.3025 8.5325}
set sense_bar   {6.2 6.57}
set common_bar  {7.0 7.45}
set out_bar     {15.16 15.76}
set anode_bar   {16.06 16.66}

set common_link {-41.2 -40.83}
set sense_link  {-40.5 -40.13}
set vbn_line    {28.0 28.37}
set vbn_x       -39.4

# sense column
set column_x    {29.965 31.0 30.495}
set hyst_y      -6.55
set switch_y    4.41
set gain_y      0.215

# logic rows; the channel tracks start above the lower PMOS row
set logic_x     33.9
set lower_n     -9.05
set lower_p     -5.35
set upper_p     0.15
set upper_n     3.85
set track_first -4.4
set track_pitch 0.4

# xmfp in the top right corner
set corner      {54.13 7.6}

# timer capacitors and their top-plate vias between them; xcf is placed by
# the top left corner of its top plate, so that its wiring holds for any size
set cap_on      {23.67 -1.2}
set off_size    18
set off_corner  {38.835 7.905}
set on_stack    {33.35 2.0}
set off_stack   {37.05 6.4}

# hold capacitor in the gap between them, and its top-plate vias
set hold_cap    {35.0 -5.93}
set hold_stack  {35.2 -0.14}

proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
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

place [middle $ring_x] [middle $ring_y] [middle $ring_x] [middle $ring_y]
substrate_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]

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
# An A island is drawn without the generator's ring, because its dummy has
# another length; the same ring is drawn around both.

proc a_island {x side} {
    set length $::dummy_length
    device pfet [list w $::width_a l 8 nf 2 topc 0 guard 0] $x $::narrow_y
    set dummy_x [expr {$x + $side * (8.435 + $length / 2.0)}]
    device pfet [list w $::width_a l $length nf 1 topc 0 guard 0] $dummy_x $::narrow_y

    set centre [expr {$x + $side * ($length + 0.29) / 2.0}]
    set width  [expr {18.21 + $length}]
    place $centre $::narrow_y $centre $::narrow_y
    sky130::guard_ring $width 9.55 [dict merge $sky130::ruleset {
        plus_diff_type    mvnsd
        plus_contact_type mvnsc
        sub_type          nwell
        guard_sub_surround 0.33
        full_metal        1
    }]
    rect nwell [expr {$centre - $width / 2.0 - 0.475}] [expr {$::narrow_y - 5.25}] \
               [expr {$centre + $width / 2.0 + 0.475}] [expr {$::narrow_y + 5.25}]
}

foreach {x kind} $islands {
    if {$kind eq "b"} {
        device pfet [list w $width_b l 8 nf 2 topc 0] $x $pair_y
    } elseif {$x == [lindex $islands 0]} {
        a_island $x -1
    } else {
        a_island $x 1
    }
}

# ------------------------------------------------------------------------------
# NMOS rows
# ------------------------------------------------------------------------------

set unit_row {w 1 l 8 nf 8 botc 0}
foreach y $rows_y role {sink sink load sink sink timer} {
    if {$role eq "load"} {
        device nfet {w 1 l 8 nf 2 botc 0} [expr {$unit_first + 7 * $finger}] $y
    } else {
        device nfet $unit_row $rows_x $y
    }
}

# ------------------------------------------------------------------------------
# Sense column
# ------------------------------------------------------------------------------

lassign $column_x hyst_x switch_x gain_x
device nfet {w 6 l 2 botc 0 set_x_to_guard 0.545} $hyst_x $hyst_y
device nfet {w 1 l 0.5 topc 0} $switch_x $switch_y
device pfet {w 2 l 1 botc 0} $gain_x $gain_y

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# Cell centres relative to logic_x. The gain column holds the decision
# inverter below, xmlf and xmwp above. The tail switches have no PMOS of
# their own; xmfp stands in the top right corner. The hold gate's PMOS and
# NMOS stand alone in neighbouring upper cells.

# Neighbouring NMOS share their ring sides only 0.01 um further apart than
# the generator puts them, to hold the HV n-tip implants 0.7 um apart. A
# single finger gets the ring of two, so that it still shares its sides.
set guard  {set_x_to_guard 0.535}
set single_guard {set_x_to_guard 0.93}
set cell_x {2.825 8.475 12.77 15.71 18.65 21.59}
set lower_cells {decide long single nand   switch pair}
set upper_cells {mixed  long pair   hold_p hold_n none}

set logic_right [expr {$logic_x + 23.06}]

proc cell_devices {kind x row} {
    if {$row eq "lower"} {
        set n_y $::lower_n
        set p_y $::lower_p
        set n_pads {botc 0}
        set p_pads {topc 0}
    } else {
        set n_y $::upper_n
        set p_y $::upper_p
        set n_pads {topc 0}
        set p_pads {botc 0}
    }
    switch -- $kind {
        pair - nand {
            device nfet [concat {w 1 l 0.5 nf 2} $::guard $n_pads] $x $n_y
            device pfet [concat {w 1 l 0.5 nf 2} $::guard $p_pads] $x $p_y
        }
        switch {
            device nfet [concat {w 1 l 0.5 nf 2} $::guard $n_pads] $x $n_y
        }
        single {
            device nfet [concat {w 1 l 0.5} $::single_guard $n_pads] $x $n_y
            device pfet [concat {w 1 l 0.5} $::single_guard $p_pads] $x $p_y
        }
        hold_p {
            device pfet [concat {w 1 l 0.5} $::single_guard $p_pads] $x $p_y
        }
        hold_n {
            device nfet [concat {w 1 l 0.5} $::single_guard $n_pads] $x $n_y
        }
        long {
            device nfet [concat {w 1 l 4} $::guard $n_pads] $x $n_y
            device pfet [concat {w 1 l 4} $::guard $p_pads] $x $p_y
        }
        decide {
            device nfet [concat {w 1 l 1 set_x_to_guard 2.035} $n_pads] $x $n_y
            device pfet [concat {w 1 l 4} $::guard $p_pads] $x $p_y
        }
        mixed {
            device nfet [concat {w 1 l 4} $::guard $n_pads] $x $n_y
            device pfet [concat {w 1 l 4} $::guard $p_pads] $x $p_y
        }
    }
}

foreach offset $cell_x lower $lower_cells upper $upper_cells {
    set x [expr {$logic_x + $offset}]
    cell_devices $lower $x lower
    cell_devices $upper $x upper
}

lassign $corner corner_x corner_y
device pfet {w 1 l 4 topc 0} $corner_x $corner_y

# one n-well over both PMOS rows and the channel, bridged to xmg's well
rect nwell [expr {$logic_x - 0.475}] [expr {$lower_p - 1.81}] \
           [expr {$logic_right + 0.475}] [expr {$upper_p + 1.81}]
rect nwell [expr {$gain_x + 1.79}] [expr {$gain_y - 2.31}] \
           [expr {$logic_x - 0.475}] [expr {$upper_p + 1.81}]

# ------------------------------------------------------------------------------
# Timer and hold capacitors
# ------------------------------------------------------------------------------
# xcw is mirrored so that both top plates face the vias between them. xch is
# turned so that its bottom-plate contact lies below it, clear of the top
# plates on either side.

proc capacitor {size x y mirror {turn 0}} {
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    box -45um -45um 45um 45um
    select area
    if {$mirror} {
        sideways
    }
    if {$turn} {
        clockwise 90 -origin
    }
    move e [format %.3fum [expr {$x + $::shift}]]
    move n [format %.3fum [expr {$y + $::shift}]]
    select clear
}

set cap_off [list [expr {[lindex $off_corner 0] + $off_size / 2.0 + 0.535}] \
                 [expr {[lindex $off_corner 1] - $off_size / 2.0 + 0.195}]]
capacitor 14 {*}$cap_on 1
capacitor $off_size {*}$cap_off 0
capacitor 5 {*}$hold_cap 0 1

# ------------------------------------------------------------------------------
# Pair wiring
# ------------------------------------------------------------------------------
# The B halves are diodes, so their middle diffusion joins the gate line in
# the gap between the fingers. The A drains cross the gate line on met2. The
# sources reach their bars through vias; the outer diffusions and the rings
# are tied with li.

lassign $gate_line gate_bottom gate_top
lassign $common_bar common_bottom common_top
lassign $sense_bar sense_bottom sense_top

# Strips of an island from left to right; an A island lists its dummy's
# outer diffusion first or last.
proc island_strips {x kind} {
    set strips [lmap k {-1 0 1} {expr {$x + $k * $::finger}}]
    if {$kind eq "a"} {
        set outer [expr {8.58 + $::dummy_length}]
        if {$x == [lindex $::islands 0]} {
            set strips [linsert $strips 0 [expr {$x - $outer}]]
        } else {
            lappend strips [expr {$x + $outer}]
        }
    }
    return $strips
}

foreach {x kind} $islands {
    set strips [island_strips $x $kind]
    set reach_left  8.96
    set reach_right 8.96
    if {$kind eq "a"} {
        set y $narrow_y
        set width $width_a
        set bar $anode_bar
        if {$x == [lindex $islands 0]} {
            set side -1
            set reach_left [expr {9.25 + $dummy_length}]
            lassign $strips dummy source drain far
        } else {
            set side 1
            set reach_right [expr {9.25 + $dummy_length}]
            lassign $strips far drain source dummy
        }
        set sources [list $source $far]
        set riser [expr {$drain - $side * $finger / 2}]
    } else {
        set y $pair_y
        set width $width_b
        set bar $out_bar
        lassign $strips left drain right
        set sources [list $left $right]
        set riser [expr {$drain + ($x < $row_middle ? 1 : -1) * $finger / 2}]
    }
    set bottom [expr {$y + 0.24 - $width / 2.0}]
    set top    [expr {$y + $width / 2.0 + 0.12}]

    # gate pads joined across the drain, and one riser to the common bar
    rect m1 [expr {$drain - 0.2}] $gate_bottom [expr {$drain + 0.2}] $gate_top
    rect m1 [expr {$riser - 0.5}] $common_bottom [expr {$riser + 0.5}] $gate_top

    # outer diffusions to the ring
    rect li [expr {$x - $reach_left}] $bottom [lindex $strips 0] $top
    rect li [lindex $strips end] $bottom [expr {$x + $reach_right}] $top

    # sources to their bar
    foreach source $sources {
        via $source [middle $bar]
    }

    if {$kind eq "a"} {
        set drain_via [expr {$bottom + 0.4}]
        via $drain $drain_via
        rect m2 [expr {$drain - 0.185}] $sense_bottom [expr {$drain + 0.185}] [expr {$drain_via + 0.13}]

        # dummy gate to its outer diffusion
        set pad_end [expr {$dummy - $side * 0.165}]
        set tie [lsort -real [list [expr {$dummy + $side * 0.115}] [expr {$pad_end - $side * 0.24}]]]
        rect m1 [lindex $tie 0] $gate_bottom [lindex $tie 1] [expr {$bottom + 0.2}]
    } else {
        rect m1 [expr {$drain - 0.165}] $gate_bottom [expr {$drain + 0.165}] [expr {$bottom + 0.1}]
    }
}

# bars; the anode bar stops short of the out pin
set first_island [lindex $islands 0]
set last_island  [lindex $islands end-1]
set first_strips [island_strips $first_island a]
set last_strips  [island_strips $last_island a]
set anode_left   [expr {[lindex $first_strips 1] - 0.2}]
set anode_right  [expr {[lindex $last_strips 2] + 0.2}]
set out_left     [expr {[lindex [island_strips [lindex $islands 2] b] 0] - 0.2}]
set out_pin      {49.6 51.6}
set out_end      57.1
set out_drop     [expr {$logic_x + 5.65}]
set anode_pin    {4.5 6.5}
rect m2 $anode_left [lindex $anode_bar 0] $anode_right [lindex $anode_bar 1]
rect m2 $out_left [lindex $out_bar 0] $out_end [lindex $out_bar 1]

set sense_right [expr {[lindex $last_strips 1] + 0.185}]
rect m1 [lindex $common_link 0] $common_bottom [expr {$last_island - $finger / 2 + 0.5}] $common_top
rect m2 [lindex $sense_link 0] $sense_bottom $sense_right $sense_top

# ------------------------------------------------------------------------------
# NMOS row wiring
# ------------------------------------------------------------------------------
# In the sink rows the common track runs under the diffusion, over the gap to
# the ring, which keeps it away from the sense track. Both tracks end in the
# links at the left; the gates meet the vbn line at the right.

set row_nets {
    {sense  - vss - common - vss - sense}
    {common - vss - sense  - vss - common}
    {- - - - - - vss level vss}
    {sense  - vss - common - vss - sense}
    {common - vss - sense  - vss - common}
    {vss - - - - - - - tail}
}

proc track_y {band y} {
    set band [set ::track_$band]
    return [list [expr {$y + [lindex $band 0]}] [expr {$y + [lindex $band 1]}]]
}

set vbn_left  [lindex $vbn_line 0]
set vbn_right [lindex $vbn_line 1]
set level_x   [expr {$unit_first + 7 * $finger}]
set tail_x    [expr {$unit_first + 8 * $finger}]

foreach y $rows_y nets $row_nets {
    # vbn gate line
    set first [expr {$y == [lindex $rows_y 2] ? $level_x - $finger : $unit_first}]
    set start [expr {$y == [lindex $rows_y end] ? $vbn_x - 0.2 : $first + 0.165}]
    rect m1 $start [expr {$y + 0.505}] $vbn_right [expr {$y + 0.735}]

    # sense and common tracks to their links
    foreach {net band link} [list sense middle $sense_link common under $common_link] {
        lassign [track_y $band $y] low high
        set last ""
        for {set k 0} {$k < 9} {incr k} {
            if {[lindex $nets $k] ne $net} continue
            set x [expr {$unit_first + $k * $finger}]
            set last $x
            if {$band eq "under"} {
                rect m1 [expr {$x - 0.115}] [expr {$low + 0.035}] [expr {$x + 0.115}] [expr {$y - 0.6}]
            }
            via $x [expr {($low + $high) / 2.0}]
        }
        if {$last eq ""} continue
        rect m2 [lindex $link 0] $low [expr {$last + 0.2}] $high
        via [middle $link] [expr {($low + $high) / 2.0}]
    }

    # sources to the ring below
    for {set k 0} {$k < 9} {incr k} {
        if {[lindex $nets $k] ne "vss"} continue
        set x [expr {$unit_first + $k * $finger}]
        rect li [expr {$x - 0.085}] [expr {$y - 1.31}] [expr {$x + 0.085}] [expr {$y - 0.6}]
    }
}

# links up to the bars, and the vbn line
set lowest_sink [lindex $rows_y 4]
lassign [track_y under $lowest_sink] common_low
lassign [track_y middle $lowest_sink] sense_low
rect m1 [lindex $common_link 0] $common_low [lindex $common_link 1] $common_top
rect m1 [lindex $sense_link 0] $sense_low [lindex $sense_link 1] $sense_top
via [middle $sense_link] [middle $sense_bar]
rect m1 $vbn_left [expr {[lindex $rows_y end] + 0.505}] $vbn_right [expr {[lindex $rows_y 0] + 0.735}]

# level from the middle diffusion of the load units
set load_y [lindex $rows_y 2]
lassign [track_y middle $load_y] level_low level_high
via $level_x [expr {($level_low + $level_high) / 2.0}]
rect m2 [expr {$level_x - 0.2}] $level_low [expr {$vbn_right + 0.6}] $level_high

# ------------------------------------------------------------------------------
# Sense column wiring
# ------------------------------------------------------------------------------
# One sense line falls from the bar over xmhs's drain to xmg's gate. cmp
# reaches xmhs's gate pad from above, between its drain and source, and the
# extra line falls from the source to xmh's drain past xmg.

set switch_drain  [expr {$switch_x - 0.395}]
set switch_source [expr {$switch_x + 0.395}]
set switch_gate_y [expr {$switch_y - 0.62}]
set gain_gate_y   [expr {$gain_y + 1.14}]
set gain_drain    [expr {$gain_x - 0.645}]
set gain_source   [expr {$gain_x + 0.645}]
set hyst_drain    [expr {$hyst_x + 1.145}]
set hyst_source   [expr {$hyst_x - 1.145}]
set hyst_gate_y   [expr {$hyst_y + 3.12}]
set level_wire    -1.3
set out_wire      0.0

# sense
via $switch_drain [expr {$switch_y + 0.525}]
via $switch_drain $gain_gate_y
vline $switch_drain $gain_gate_y $sense_top

# extra
set extra_turn [expr {$hyst_gate_y + 0.5}]
set extra_end  [expr {$hyst_y + 2.715}]
via $switch_source [expr {$switch_y - 0.05}]
vline $switch_source [expr {$switch_y - 0.05}] [expr {$extra_turn - 0.07}]
hline m2 $extra_turn [expr {min($switch_source, $hyst_drain) - 0.07}] [expr {max($switch_source, $hyst_drain) + 0.07}] 0.07
via $hyst_drain $extra_end
vline $hyst_drain $extra_end [expr {$extra_turn + 0.07}]

# vbn to xmh's gate pad, vss to the rings
rect m1 $vbn_left [expr {$hyst_gate_y - 0.115}] $hyst_x [expr {$hyst_gate_y + 0.115}]
back_tie $hyst_source [expr {$hyst_y - 3.155}] [expr {$hyst_y - 3.81}]
rect li [expr {$rows_x + 33.83}] [expr {$switch_y - 0.085}] [expr {$switch_x - 1.065}] [expr {$switch_y + 0.085}]

# level from the load row under xmg to the logic, and xmg's drain
via [expr {$vbn_right + 0.38}] $level_wire
vline [expr {$vbn_right + 0.38}] $level_low $level_wire
hline m1 $level_wire [expr {$vbn_right + 0.22}] [expr {$logic_x + 0.84}]
rect m1 [expr {$gain_drain - 0.115}] $level_wire [expr {$gain_drain + 0.115}] [expr {$gain_y - 0.8}]

# xmg's source to its ring
rect li $gain_source [expr {$gain_y - 0.5}] [expr {$gain_x + 1.315}] [expr {$gain_y + 0.5}]

# ------------------------------------------------------------------------------
# Logic cell wiring
# ------------------------------------------------------------------------------
# In each row the gate pads of NMOS and PMOS face each other across a gap,
# where met1 joins them and met2 joins the drains. Sources reach the rings
# on the far side with li.

set lower_gap_jog -7.3

proc row_levels {row} {
    if {$row eq "lower"} {
        set n $::lower_n
        set p $::lower_p
        return [dict create \
            n_via    [expr {$n + 0.215}]   p_via    [expr {$p - 0.19}] \
            gate_lo  [expr {$n + 0.505}]   gate_hi  [expr {$p - 0.525}] \
            n_back   [expr {$n - 0.655}]   n_ring   [expr {$n - 1.31}] \
            p_back   [expr {$p + 0.68}]    p_ring   [expr {$p + 1.335}] \
            jog      $::lower_gap_jog      turn     -7.0]
    }
    set n $::upper_n
    set p $::upper_p
    return [dict create \
        n_via    [expr {$n - 0.215}]   p_via    [expr {$p + 0.19}] \
        gate_lo  [expr {$p + 0.525}]   gate_hi  [expr {$n - 0.505}] \
        n_back   [expr {$n + 0.655}]   n_ring   [expr {$n + 1.31}] \
        p_back   [expr {$p - 0.68}]    p_ring   [expr {$p - 1.335}] \
        turn     2.3]
}

proc cell_wiring {kind x row} {
    set levels [row_levels $row]
    dict with levels {}
    switch -- $kind {
        pair {
            foreach gate {-0.395 0.395} {
                rect m1 [expr {$x + $gate - 0.15}] $gate_lo [expr {$x + $gate + 0.15}] $gate_hi
            }
            foreach drain {-0.79 0.79} {
                via [expr {$x + $drain}] $n_via
                via [expr {$x + $drain}] $p_via
                vline [expr {$x + $drain}] $n_via $p_via
            }
            back_tie $x $n_back $n_ring
            back_tie $x $p_back $p_ring
        }
        switch {
            foreach drain {-0.79 0.79} {
                via [expr {$x + $drain}] $n_via
            }
        }
        single {
            rect m1 [expr {$x - 0.15}] $gate_lo [expr {$x + 0.15}] $gate_hi
            via [expr {$x - 0.395}] $n_via
            via [expr {$x - 0.395}] $p_via
            vline [expr {$x - 0.395}] $n_via $p_via
            back_tie [expr {$x + 0.395}] $n_back $n_ring
            back_tie [expr {$x + 0.395}] $p_back $p_ring
        }
        hold_p {
            foreach side {-0.395 0.395} {
                via [expr {$x + $side}] $p_via
            }
        }
        hold_n {
            foreach side {-0.395 0.395} {
                via [expr {$x + $side}] $n_via
            }
        }
        nand {
            foreach gate {-0.395 0.395} {
                rect m1 [expr {$x + $gate - 0.15}] $gate_lo [expr {$x + $gate + 0.15}] $gate_hi
            }
            via [expr {$x - 0.79}] $n_via
            vline [expr {$x - 0.79}] $n_via $jog
            hline m2 $jog [expr {$x - 0.79 - 0.07}] [expr {$x + 0.07}] 0.07
            via $x $p_via
            back_tie [expr {$x + 0.79}] $n_back $n_ring
            back_tie [expr {$x - 0.79}] $p_back $p_ring
            back_tie [expr {$x + 0.79}] $p_back $p_ring
        }
        long {
            rect m1 [expr {$x - 0.3}] $gate_lo [expr {$x + 0.3}] $gate_hi
            via [expr {$x + 2.145}] $n_via
            via [expr {$x + 2.145}] $p_via
            back_tie [expr {$x - 2.145}] $n_back $n_ring
            back_tie [expr {$x - 2.145}] $p_back $p_ring
        }
        decide {
            rect m1 [expr {$x - 0.3}] $gate_lo [expr {$x + 0.3}] $gate_hi
            via [expr {$x + 0.645}] $n_via
            vline [expr {$x + 0.645}] $n_via $jog
            hline m2 $jog [expr {$x + 0.645 - 0.07}] [expr {$x + 2.145 + 0.07}] 0.07
            via [expr {$x + 2.145}] $p_via
            back_tie [expr {$x - 0.645}] $n_back $n_ring
            back_tie [expr {$x - 2.145}] $p_back $p_ring
        }
        mixed {
            via [expr {$x - 2.145}] $n_via
            back_tie [expr {$x + 2.145}] $n_back $n_ring
            via [expr {$x + 2.145}] $p_via
            back_tie [expr {$x - 2.145}] $p_back $p_ring
        }
    }
}

foreach offset $cell_x lower $lower_cells upper $upper_cells {
    set x [expr {$logic_x + $offset}]
    cell_wiring $lower $x lower
    cell_wiring $upper $x upper
}

# long inverters' drains to the gates of the short ones beside them
set long_drain [expr {$logic_x + 10.62}]
foreach row {lower upper} gate {12.77 12.375} {
    set levels [row_levels $row]
    set turn [dict get $levels turn]
    vline $long_drain [dict get $levels n_via] [dict get $levels p_via]
    via $long_drain $turn
    hline m1 $turn [expr {$long_drain - 0.16}] [expr {$logic_x + $gate + 0.15}]
}

# freeb from its inverter's drain to the hold gate's PMOS
set levels [row_levels upper]
set freeb_drain [expr {$logic_x + 13.56}]
set freeb_gate  [expr {$logic_x + 15.71}]
set freeb_y     [dict get $levels turn]
rect m1 [expr {$freeb_gate - 0.15}] [dict get $levels gate_lo] \
        [expr {$freeb_gate + 0.15}] [expr {$freeb_y + 0.13}]
via $freeb_gate $freeb_y
hline m2 $freeb_y [expr {$freeb_drain - 0.07}] [expr {$freeb_gate + 0.07}] 0.07

# upper NMOS rings across the cell that has none, and on to the substrate
# ring
set x [expr {$logic_x + [lindex $cell_x 3]}]
foreach side {-1.31 1.31} {
    rect li [expr {$x - 1.555}] [expr {$upper_n + $side - 0.085}] \
            [expr {$x + 1.555}] [expr {$upper_n + $side + 0.085}]
}
set x [expr {$logic_x + [lindex $cell_x 4] + 1.47}]
rect li $x [expr {$upper_n - 0.085}] $ring_right [expr {$upper_n + 0.085}]

# ------------------------------------------------------------------------------
# Logic channel
# ------------------------------------------------------------------------------
# Every pin line runs on met2 from its via to its met1 track. Side 1 pins
# rise from the lower row, side 2 pins fall from the upper row or from
# outside. Kinds: g gate (via on the PMOS pad), ng gate on an NMOS pad,
# y NMOS diffusion, p PMOS diffusion with no NMOS under it, n output of
# the decision inverter or NAND (from the drain jog), x line drawn
# elsewhere, ending at the channel edge.

set channel {
    level    0 {1.3 1 g    0.68 2 y}
    cmp      0 {19.045 1 ng    21.195 1 g    22.38 1 y    2.1 2 x}
    offwait  1 {8.475 1 g    19.44 1 y    3.15 2 x}
    state    2 {18.255 1 ng    20.8 1 y    2.6 2 g}
    onhold   3 {15.315 1 g    11.98 2 y}
    offhold  4 {12.375 1 y    16.105 1 g}
    rise     5 {4.97 1 n    3.9 2 ng    15.315 2 p    19.045 2 y}
    onwait   6 {17.86 1 y    8.475 2 g    -0.55 2 x    4.97 2 p}
    free     7 {15.71 1 n    13.165 2 g    18.65 2 ng}
    hold     8 {21.985 1 g    16.105 2 p    18.255 2 y    1.3 2 x}
}

proc pin_start {side kind} {
    if {$side == 1} {
        switch -- $kind {
            g  {return [expr {$::lower_p - 0.64}]}
            y  {return [expr {$::lower_n + 0.215}]}
            n  {return $::lower_gap_jog}
            ng {return [expr {$::lower_n + 0.65}]}
            x  {return [expr {$::lower_p + 0.68}]}
        }
    }
    switch -- $kind {
        g  {return [expr {$::upper_p + 0.64}]}
        y  {return [expr {$::upper_n - 0.215}]}
        ng {return [expr {$::upper_n - 0.62}]}
        p  {return [expr {$::upper_p + 0.19}]}
        x  {return [expr {$::upper_p - 0.68}]}
    }
}

foreach {net track pins} $channel {
    set y [expr {$track_first + $track * $track_pitch}]
    set xs {}
    foreach {offset side kind} $pins {
        set x [expr {$logic_x + $offset}]
        lappend xs $x
        if {$kind eq "g" || $kind eq "ng"} {
            via $x [pin_start $side $kind]
        }
        vline $x [pin_start $side $kind] $y
        via $x $y
    }
    set xs [lsort -real $xs]
    hline m1 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]

    # neighbouring pads of one net on one track share their met2
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set left  [lindex $xs [expr {$k - 1}]]
        set right [lindex $xs $k]
        if {$right - $left < 0.6} {
            hline m2 $y [expr {$left - 0.16}] [expr {$right + 0.16}]
        }
    }
}

# ------------------------------------------------------------------------------
# Logic connections outside the channel
# ------------------------------------------------------------------------------

set channel_top [expr {$upper_p - 0.68}]

# level into xmlf's drain line; out to xmg's source through xmwp's, and to
# the PMOS rings
via [expr {$logic_x + 0.68}] $level_wire
hline m1 $out_wire $gain_source [expr {$logic_x + 0.68}]
rect m2 [expr {$out_drop - 0.07}] [expr {$lower_p - 0.2}] [expr {$out_drop + 0.07}] [lindex $out_bar 1]
via $out_drop [expr {$out_wire + 0.35}]
rect m1 [expr {$out_drop - 0.16}] [expr {$out_wire - 0.13}] [expr {$out_drop + 0.16}] [expr {$out_wire + 0.48}]
mcon $out_drop $out_wire
via $out_drop [expr {$lower_p + 0.35}]
rect m1 [expr {$out_drop - 0.16}] [expr {$lower_p - 0.115}] [expr {$out_drop + 0.16}] [expr {$lower_p + 0.48}]
mcon $out_drop $lower_p

# cmp up to xmhs's gate pad
set cmp_exit [expr {$logic_x + 2.1}]
set cmp_wire 5.0
vline $cmp_exit $channel_top $cmp_wire
hline m2 $cmp_wire [expr {$switch_x - 0.07}] [expr {$cmp_exit + 0.07}] 0.07
via $switch_x $switch_gate_y
vline $switch_x $switch_gate_y $cmp_wire

# timer capacitors' top plates
foreach stack [list $on_stack $off_stack] {
    lassign $stack x y
    via2 $x $y
    via3 $x [expr {$y + 0.8}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.1}] [expr {$x + 0.21}] [expr {$y + 0.95}]
    vline $x $channel_top $y
}
lassign $on_stack x y
rect m4 [expr {[lindex $cap_on 0] + 7.5}] [expr {$y + 0.635}] [expr {$x + 0.165}] [expr {$y + 0.965}]
lassign $off_stack x y
rect m4 [expr {$x - 0.165}] [expr {$y + 0.635}] [expr {[lindex $off_corner 0] + 0.1}] [expr {$y + 0.965}]

# xch: top plate up to its vias over the hold track. The gap either side of
# its bottom plate is filled with met3 into the timer capacitors' plates,
# which are vss too, because plates kept apart need 1.2 um each side.
lassign $hold_stack x y
via2 $x $y
via3 $x [expr {$y - 0.8}]
rect m3 [expr {$x - 0.21}] [expr {$y - 0.95}] [expr {$x + 0.21}] [expr {$y + 0.1}]
vline $x $channel_top $y
set cap_y [lindex $hold_cap 1]
rect m4 [expr {$x - 0.165}] [expr {$cap_y + 2.9}] [expr {$x + 0.165}] [expr {$y - 0.635}]
rect m3 [expr {[lindex $cap_on 0] + 7.83}] [expr {$cap_y - 3.43}] \
        [expr {[lindex $off_corner 0] - 0.335}] [expr {$cap_y + 4.43}]

# xmfp: cmp from xmi2's drain on through the channel, offwait over A2 on
# met4 to the top-plate via of xcf, out from the out bar
set cmp_rise  [expr {$logic_x + 22.38}]
set cmp_turn  6.4
set cmp_pad   [expr {$corner_x + 1.47}]
vline $cmp_rise $track_first $cmp_turn
hline m2 $cmp_turn [expr {$cmp_pad - 0.07}] [expr {$cmp_rise + 0.07}] 0.07
via $cmp_pad [expr {$corner_y - 0.64}]
vline $cmp_pad [expr {$corner_y - 0.64}] $cmp_turn

set corner_drain  [expr {$corner_x - 2.145}]
set corner_source [expr {$corner_x + 2.145}]
set plate_via     9.9
via $corner_drain [expr {$corner_y + 0.55}]
vline $corner_drain [expr {$corner_y + 0.55}] $plate_via
via2 $corner_drain $plate_via
via3 $corner_drain [expr {$plate_via + 0.8}]
rect m3 [expr {$corner_drain - 0.21}] [expr {$plate_via - 0.1}] [expr {$corner_drain + 0.21}] [expr {$plate_via + 0.95}]
lassign $off_stack x y
hline m4 [expr {$plate_via + 0.8}] [expr {$x - 0.165}] [expr {$corner_drain + 0.165}] 0.165
rect m4 [expr {$x - 0.165}] [expr {$y + 0.635}] [expr {$x + 0.165}] [expr {$plate_via + 0.965}]

set corner_ring [expr {$corner_x + 2.815}]
rect li $corner_source [expr {$corner_y - 0.4}] $corner_ring [expr {$corner_y + 0.4}]
mcon $corner_ring [expr {$corner_y + 0.4}]
via $corner_ring [expr {$corner_y + 0.8}]
rect m1 [expr {$corner_ring - 0.16}] [expr {$corner_y + 0.285}] [expr {$corner_ring + 0.16}] [expr {$corner_y + 0.93}]
rect m2 [expr {$corner_ring - 0.07}] [expr {$corner_y + 0.8}] [expr {$corner_ring + 0.07}] [lindex $out_bar 1]

# tail from the tail switches to the end of the timer string
set tail_cell [expr {$logic_x + 18.65}]
set tail_wire [expr {$ring_bottom - 0.04}]
via $tail_cell [expr {$lower_n - 0.525}]
vline $tail_cell [expr {$lower_n - 0.525}] $tail_wire
hline m2 $tail_wire $tail_x $tail_cell
set timer_y [lindex $rows_y end]
via $tail_x [expr {$timer_y - 0.525}]
vline $tail_x [expr {$timer_y - 0.525}] $tail_wire

# the lower PMOS rings either side of the tail switches
set switches_x [expr {$logic_x + [lindex $cell_x 4]}]
foreach side {-1.335 1.335} {
    rect li [expr {$switches_x - 1.555}] [expr {$lower_p + $side - 0.085}] \
            [expr {$switches_x + 1.555}] [expr {$lower_p + $side + 0.085}]
}

# capacitor bottom plates to the ring
set plate_y [lindex $cap_off 1]
hline m3 $plate_y [lindex $cap_off 0] [expr {$ring_right + 0.2}] 0.3
via2 $ring_right $plate_y
via $ring_right [expr {$plate_y + 0.6}]
vline $ring_right $plate_y [expr {$plate_y + 0.6}] 0.14
set plate_x [expr {[lindex $cap_on 0] - 6.0}]
rect m3 [expr {$plate_x - 0.3}] $edge_bottom [expr {$plate_x + 0.3}] [expr {[lindex $cap_on 1] - 7.0}]
via2 $plate_x $ring_bottom
via [expr {$plate_x + 0.6}] $ring_bottom
hline m2 $ring_bottom $plate_x [expr {$plate_x + 0.6}] 0.19

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------

set lowest [lindex $rows_y end]
foreach x {-30.0 0.0} {
    rect li [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] [expr {$lowest - 1.31}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set cmp_x [expr {$logic_x + 22.38}]
via $vbn_x [expr {$lowest + 0.62}]
rect m2 [expr {$vbn_x - 0.5}] $edge_bottom [expr {$vbn_x + 0.5}] [expr {$ring_bottom + 0.5}]
vline $vbn_x $edge_bottom [expr {$lowest + 0.62}]
via $cmp_x [expr {$lower_n - 0.525}]
rect m2 [expr {$cmp_x - 0.5}] $edge_bottom [expr {$cmp_x + 0.5}] [expr {$ring_bottom + 0.5}]
vline $cmp_x $edge_bottom [expr {$lower_n - 0.525}]
rect m2 {*}[lrange $anode_pin 0 0] [lindex $anode_bar 1] {*}[lrange $anode_pin 1 1] $edge_top
rect m2 {*}[lrange $out_pin 0 0] [lindex $out_bar 1] {*}[lrange $out_pin 1 1] $edge_top

place [expr {$cmp_x - 0.5}] $edge_bottom [expr {$cmp_x + 0.5}] $inner_bottom
label cmp c metal2
place [expr {$vbn_x - 0.5}] $edge_bottom [expr {$vbn_x + 0.5}] $inner_bottom
label vbn c metal2
place {*}[lrange $anode_pin 0 0] $inner_top {*}[lrange $anode_pin 1 1] $edge_top
label anode c metal2
place {*}[lrange $out_pin 0 0] $inner_top {*}[lrange $out_pin 1 1] $edge_top
label out c metal2
place 2.0 $edge_bottom 4.0 $inner_bottom
label vss c metal1

# ------------------------------------------------------------------------------
# Origin and output
# ------------------------------------------------------------------------------

finish comparator
