# ==============================================================================
# comparator.tcl   Common-gate comparator with its sinks and output stage
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell comparator
snap internal

# The generators draw at the origin, so the block is built 200 um away from
# it and each device is moved into place as soon as it is drawn.
set shift 200.0

# via1 centred on (x, y)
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
# The input pair is a row of four n-well islands A B B A. Each island holds
# one two-finger half of xmpa (A, well on anode) or xmpo (B, well on out), so
# every finger sees the same neighbours. The sink strings are placed S C C S
# over C S S C (S on sense, C on common), the two hysteresis rows lie below
# them and two more sink rows S C C S over C S S C below those, so every row
# holds as much of sense as of common about its own middle. The gain stage
# and the inverters stand in a column at the right.

set pair_x     {-31.305 -10.435 10.435 31.305}
set pair_y     13.3
# finger widths of the A (anode) and B (out) halves; the A halves are
# narrower, so they sit lower by half the difference to share the gate line
set width_a    8.25
set width_b    9
set narrow_y   [expr {$pair_y - ($width_b - $width_a) / 2.0}]
set finger     8.29

set rows_y     {5.24 2.62 0.0 -2.62 -5.24 -7.86}
set unit_first -33.16

set column_x   46.1
set column_y   {0.0 2.62 5.24 7.86 11.69 14.53 17.87}

# met2 tracks of the NMOS rows, relative to the row centre
set track_high   {-0.085 0.285}
set track_low    {-0.595 -0.225}
set track_middle {-0.34 0.03}
set track_under  {-1.185 -0.815}

set common_bar {7.0 7.45}
set sense_bar  {6.2 6.57}
set out_bar    {19.35 19.95}
set anode_bar  {20.1 20.7}

set sense_link  {34.4 34.77}
set common_link {35.1 35.47}
set vbn_line    {-34.8 -34.43}
set extra_link  {36.0 36.37}
set lines       {level 49.85 cmp 50.4 rise 50.95 sense 51.5}
set line_width  0.37

set ring_x     {-41.9 52.6}
set ring_y     {-10.36 21.3}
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

set half_a [list w $width_a l 8 nf 2 topc 0 viagt 100]
set half_b [list w $width_b l 8 nf 2 topc 0 viagt 100]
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
# Pair wiring
# ------------------------------------------------------------------------------
# The B halves are diodes, so their middle diffusion joins the gate line in
# the gap between the fingers. The A drains cross the gate line on met2.

set gate_line {8.545 8.775}
lassign $gate_line gate_bottom gate_top
lassign $common_bar common_bottom common_top
lassign $sense_bar sense_bottom sense_top
lassign $out_bar out_bottom out_top
lassign $anode_bar anode_bottom anode_top

foreach x $pair_x kind {a b b a} {
    # the diffusion contacts span the finger less 0.24 below and plus 0.12
    # above its middle, and the ring's inner edge lies 0.835 above the top
    if {$kind eq "a"} {
        set y $narrow_y
        set width $width_a
    } else {
        set y $pair_y
        set width $width_b
    }
    set contact [list [expr {0.24 - $width / 2.0}] [expr {$width / 2.0 + 0.12}]]
    set ring_top [expr {$y + $width / 2.0 + 0.835}]
    set bottom [expr {$y + [lindex $contact 0]}]
    set top    [expr {$y + [lindex $contact 1]}]

    rect m1 [expr {$x - 0.2}] $gate_bottom [expr {$x + 0.2}] $gate_top
    foreach side {-1 1} {
        set middle [expr {$x + $side * 4.145}]
        rect m1 [expr {$middle - 0.5}] $common_bottom [expr {$middle + 0.5}] $gate_top
    }

    # sources to the ring
    rect li [expr {$x - 8.96}] $bottom [expr {$x - 8.29}] $top
    rect li [expr {$x + 8.29}] $bottom [expr {$x + 8.96}] $top

    if {$kind eq "a"} {
        set drain [expr {$bottom + 0.4}]
        via $x $drain
        rect m2 [expr {$x - 0.185}] $sense_bottom [expr {$x + 0.185}] [expr {$drain + 0.18}]
        set bar $anode_bar
    } else {
        rect m1 [expr {$x - 0.165}] $gate_bottom [expr {$x + 0.165}] [expr {$bottom + 0.1}]
        set bar $out_bar
    }

    # ring to its bar
    set level [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    foreach side {-1 1} {
        set middle [expr {$x + $side * 5.5}]
        rect m1 [expr {$middle - 0.5}] [expr {$ring_top - 0.1}] \
                [expr {$middle + 0.5}] [expr {$level + 0.2}]
        via [expr {$middle - 0.2}] $level
        via [expr {$middle + 0.2}] $level
    }
}

# common, sense, anode and out bars
set pair_left  [lindex $pair_x 0]
set pair_right [lindex $pair_x end]
rect m1 [expr {$pair_left - 4.645}] $common_bottom [lindex $common_link 1] $common_top
rect m2 [expr {$pair_left - 0.185}] $sense_bottom [lindex [line_x sense] 1] $sense_top
rect m2 [expr {$pair_left - 5.9}] $anode_bottom [expr {$pair_right + 5.9}] $anode_top
rect m2 [expr {[lindex $pair_x 1] - 5.9}] $out_bottom [expr {$column_x + 2.0}] $out_top

# ------------------------------------------------------------------------------
# NMOS row wiring
# ------------------------------------------------------------------------------
# In the sink rows the common track runs under the diffusion, over the gap to
# the ring, which keeps it away from the sense track.

# Two level-load units sit in the middle of the upper hysteresis row. The
# lower hysteresis row joins extra through a link left of the column; its
# vss-to-vss fingers are dummies.
set row_nets {
    {sense  - vss - common - vss - sense}
    {common - vss - sense  - vss - common}
    {extra  vss extra vss level vss extra vss extra}
    {vss    vss extra vss extra vss extra vss vss}
    {sense  - vss - common - vss - sense}
    {common - vss - sense  - vss - common}
}
set row_tracks {
    {sense middle sense_link common under common_link}
    {sense middle sense_link common under common_link}
    {extra high xmhs       level  low level}
    {extra high extra_link}
    {sense middle sense_link common under common_link}
    {sense middle sense_link common under common_link}
}

proc track_y {name y} {
    set band [set ::track_$name]
    return [list [expr {$y + [lindex $band 0]}] [expr {$y + [lindex $band 1]}]]
}

proc track_end {target} {
    switch -- $target {
        sense_link  {return [lindex $::sense_link 1]}
        common_link {return [lindex $::common_link 1]}
        extra_link  {return [lindex $::extra_link 1]}
        xmhs        {return [expr {$::column_x - 0.395 + 0.2}]}
        default     {return [lindex [line_x $target] 1]}
    }
}

proc link_x {target} {
    switch -- $target {
        sense_link  {set band $::sense_link}
        common_link {set band $::common_link}
        extra_link  {set band $::extra_link}
        xmhs        {return [expr {$::column_x - 0.395}]}
        default     {set band [line_x $target]}
    }
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

foreach y $rows_y nets $row_nets tracks $row_tracks {
    # vbn gate line
    rect m1 [lindex $vbn_line 0] [expr {$y + 0.505}] 33.0 [expr {$y + 0.735}]

    # tracks and their vias
    foreach {net band target} $tracks {
        lassign [track_y $band $y] low high
        set middle [expr {($low + $high) / 2.0}]
        set first ""
        for {set k 0} {$k < 9} {incr k} {
            if {[lindex $nets $k] ne $net} continue
            set x [expr {$unit_first + $k * $finger}]
            if {$first eq ""} {set first $x}
            if {$band eq "under"} {
                rect m1 [expr {$x - 0.115}] [expr {$low + 0.035}] [expr {$x + 0.115}] [expr {$y - 0.6}]
            }
            via $x $middle
        }
        rect m2 [expr {$first - 0.2}] $low [track_end $target] $high
        via [link_x $target] $middle
    }

    # sources to the ring below
    for {set k 0} {$k < 9} {incr k} {
        if {[lindex $nets $k] ne "vss"} continue
        set x [expr {$unit_first + $k * $finger}]
        rect li [expr {$x - 0.085}] [expr {$y - 1.31}] [expr {$x + 0.085}] [expr {$y - 0.6}]
    }
}

# vbn line, the links up to the pair and the extra link between the
# hysteresis rows
set lowest [lindex $rows_y end]
lassign $vbn_line vbn_left vbn_right
rect m1 $vbn_left [expr {$lowest - 1.83}] $vbn_right [expr {[lindex $rows_y 0] + 0.735}]
rect m1 {*}[lrange $sense_link 0 0] [expr {$lowest - 0.34}] \
        {*}[lrange $sense_link 1 1] $sense_top
rect m1 {*}[lrange $common_link 0 0] [expr {$lowest - 1.185}] \
        {*}[lrange $common_link 1 1] $common_top
via [link_x sense_link] [expr {($sense_bottom + $sense_top) / 2.0}]

set upper_extra [track_y high [lindex $rows_y 2]]
set lower_extra [track_y high [lindex $rows_y 3]]
rect m1 [lindex $extra_link 0] [lindex $lower_extra 0] [lindex $extra_link 1] [lindex $upper_extra 1]
via [link_x extra_link] [expr {([lindex $upper_extra 0] + [lindex $upper_extra 1]) / 2.0}]

# ------------------------------------------------------------------------------
# Column wiring
# ------------------------------------------------------------------------------
# The right diffusion and the gate of each device leave on met1 and change
# to met2 outside the ring to cross to their vertical line.

set column_nets {
    {0.5 sense cmp}
    {4   level rise}
    {1   rise  level}
    {0.5 cmp   rise}
    {0.5 cmp   rise}
    {4   rise  level}
    {1   level sense}
}
set turn 49.3
set reach [expr {$turn + 0.185}]

foreach {type parameters} $column y $column_y nets $column_nets {
    lassign $nets length drain_net gate_net
    set left  [expr {$column_x - $length / 2.0 - 0.145}]
    set right [expr {$column_x + $length / 2.0 + 0.145}]
    if {$type eq "nfet"} {
        set contact {-0.595 0.285}
        set drain_y [expr {$y + 0.1}]
        set gate_y  [expr {$y + 0.62}]
        rect m1 [expr {$right - 0.115}] [expr {$y - 0.2}] $reach [expr {$y + 0.3}]
    } else {
        set wide [expr {[dict get $parameters w] > 1}]
        set contact [expr {$wide ? {-0.76 1.12} : {-0.26 0.62}}]
        set drain_y [expr {$y + 0.2}]
        set gate_y  [expr {$y - ($wide ? 1.14 : 0.64)}]
        rect m1 [expr {$right - 0.115}] [expr {$y - 0.1}] $reach [expr {$y + 0.4}]
    }
    rect m1 $column_x [expr {$gate_y - 0.13}] $reach [expr {$gate_y + 0.13}]

    foreach net [list $drain_net $gate_net] level [list $drain_y $gate_y] {
        via $turn $level
        rect m2 [expr {$turn - 0.185}] [expr {$level - 0.185}] \
                [lindex [line_x $net] 1] [expr {$level + 0.185}]
        via [link_x $net] $level
    }

    # sources to the ring
    if {$drain_net ne "sense"} {
        rect li [expr {$column_x - 2.9}] [expr {$y + [lindex $contact 0]}] \
                [expr {$left + 0.085}] [expr {$y + [lindex $contact 1]}]
    }
}

# out bar to the top ring of the column
set column_top [expr {[lindex $column_y end] + 1.92}]
rect m1 [expr {$column_x - 1.0}] [expr {$out_bottom - 0.05}] \
        [expr {$column_x + 1.0}] [expr {$column_top + 0.115}]
via [expr {$column_x - 0.5}] [expr {($out_bottom + $out_top) / 2.0}]
via [expr {$column_x + 0.5}] [expr {($out_bottom + $out_top) / 2.0}]

# vertical lines
foreach {net bottom top} {sense -0.1 16.93  level -0.6 18.27  rise 3.04 14.93  cmp -1.83 12.09} {
    lassign [line_x $net] left right
    rect m1 $left $bottom $right $top
}
via [link_x sense] [expr {($sense_bottom + $sense_top) / 2.0}]

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------

foreach x {-30.0 0.0 30.0} {
    rect li [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] [expr {$lowest - 1.31}]
}
rect li [expr {$column_x - 0.5}] $ring_bottom [expr {$column_x + 0.5}] -1.31

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

via [link_x cmp] -1.65
via [expr {($vbn_left + $vbn_right) / 2.0}] [expr {$lowest - 1.65}]
set cmp_x [link_x cmp]
set vbn_x [expr {($vbn_left + $vbn_right) / 2.0}]
rect m2 [expr {$cmp_x - 0.5}] $edge_bottom [expr {$cmp_x + 0.5}] -1.5
rect m2 [expr {$vbn_x - 0.5}] $edge_bottom [expr {$vbn_x + 0.5}] [expr {$lowest - 1.5}]
rect m2 -1.0 $anode_bottom 1.0 $edge_top
rect m2 [expr {$column_x - 2.0}] $out_bottom $column_x $edge_top

place [expr {$cmp_x - 0.5}] $edge_bottom [expr {$cmp_x + 0.5}] $inner_bottom
label cmp c metal2
place [expr {$vbn_x - 0.5}] $edge_bottom [expr {$vbn_x + 0.5}] $inner_bottom
label vbn c metal2
place -1.0 $inner_top 1.0 $edge_top
label anode c metal2
place [expr {$column_x - 2.0}] $inner_top $column_x $edge_top
label out c metal2
place 2.0 $edge_bottom 4.0 $inner_bottom
label vss c metal1

# ------------------------------------------------------------------------------
# Origin and output
# ------------------------------------------------------------------------------

finish comparator
