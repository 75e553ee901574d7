# ==============================================================================
# common.tcl   Drawing procedures shared by the layout scripts
# ==============================================================================

# Offset of the drawing from the origin. The kit's generators always draw at
# the origin, so scripts that build away from it and move each device out set
# this after sourcing.
set shift 0.0

proc open_cell {cell} {
    # load reads a stale copy of the cell otherwise
    file delete -force $cell.mag
    load $cell -silent
}

proc place {x1 y1 x2 y2} {
    set corners [list [expr {$x1 + $::shift}] [expr {$y1 + $::shift}] \
                      [expr {$x2 + $::shift}] [expr {$y2 + $::shift}]]
    box {*}[lmap value $corners {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::via1_draw
}

# via1 centred on (x, y) with square metal pads
proc via1_at {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 and via3 centred on (x, y) with square metal pads
proc via2_at {x y} {
    rect m2   [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3   [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect m3   [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4   [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Substrate guard ring on vss, centred on the box, of the 5 V diffusion
proc substrate_ring {width height} {
    sky130::guard_ring $width $height [dict merge $sky130::ruleset {
        plus_diff_type    mvpsd
        plus_contact_type mvpsc
        sub_type          psub
        full_metal        1
        viagl 100 viagr 100 viagt 90  viagb 90
    }]
}

# A kit device drawn at the origin and moved to (x, y), turned by 90 degrees
# where asked.
proc device_at {device parameters x y {turn 0}} {
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    box values -100um -100um 100um 100um
    select area
    if {$turn} {
        rotate 90
    }
    box values 0 0 0 0
    move to ${x}um ${y}um
    select clear
}

# Moves the drawing to (0, 0), writes the cell and its GDS and leaves Magic.
# The generators' guard rings fix the cell's box at their centre lines, so
# that property is cleared first.
proc finish {cell} {
    property FIXED_BBOX {}
    select top cell
    set bounds [box values]
    select area
    box values [lindex $bounds 0] [lindex $bounds 1] [lindex $bounds 0] [lindex $bounds 1]
    move to 0 0
    select clear
    save $cell
    gds write $cell
    quit -noprompt
}
