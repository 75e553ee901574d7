# ==============================================================================
# odiode.tcl   Top level: five blocks and their wiring
# ==============================================================================

foreach block {converter pass_switch comparator gate_driver bias} {
    if {![file exists $block.mag]} {
        puts stderr "error: $block.mag is missing, draw the blocks first"
        exit 1
    }
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

open_cell odiode
snap internal

proc via2 {x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::via3_draw
}

# Stacked vias sit side by side, because Magic keeps one contact type where
# two are painted over each other.

proc instance {cell x y} {
    place $x $y $x $y
    getcell $cell
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Converter and switch on the left. The bias, the driver turned upside down
# and the comparator stand in a column on the right, the driver shifted so
# that its out, vbp and out pads face those of the bias across a 3 um gap.
# The comparator is wider than the column and reaches left under the out
# riser, which carries no met4 of the comparator below it.

set switch_x 28.0
set switch_y 20.0
set column_x 44.0
set driver_x [expr {$column_x + 15.375}]
set driver_y 20.08
set compare_x 38.5
set compare_y 43.2

instance converter   0.0       0.0
instance pass_switch $switch_x $switch_y
instance bias        $column_x 0.0
instance gate_driver $driver_x $driver_y
upsidedown
instance comparator  $compare_x $compare_y

# ------------------------------------------------------------------------------
# anode
# ------------------------------------------------------------------------------
# Converter to switch on a wide met2 strap. The comparator's sense line starts
# at the switch's anode pad, away from the converter's current path.

rect m2 25.0 23.5 28.6 29.0

via2 28.2 25.6 29.0 26.6
rect m3 28.1 25.5 29.1 28.1
via3 28.2 27.0 29.0 28.0
rect m4 28.1 26.9 29.1 79.36
via3 28.2 78.46 29.0 79.26
rect m3 28.1 78.36 87.4 79.36
rect m3 85.4 73.01 87.4 79.36
via2 85.6 73.21 87.2 73.81

# ------------------------------------------------------------------------------
# out
# ------------------------------------------------------------------------------
# The buffer pin is the met4 riser on the switch's out pad. The comparator
# senses out at the same pad, and the bias and driver feed from it at the
# out jumper on the left of their vbp.

via2 37.6 25.6 38.4 28.0
rect m3 37.5 25.5 38.5 31.7
via3 37.6 29.0 38.4 31.6
rect m4 37.5 18.2 38.5 81.36

via3 37.6 18.3 38.4 18.9
rect m3 37.5 18.2 64.0 19.0
via2 62.4 18.3 63.8 18.9

via3 37.6 80.46 38.4 81.26
rect m3 37.5 80.36 132.5 81.36
rect m3 130.5 73.01 132.5 81.36
via2 130.7 73.21 132.3 73.81

# ------------------------------------------------------------------------------
# vbp between out shields
# ------------------------------------------------------------------------------

rect m2 62.185 16.58 64.005 20.58
rect m2 64.185 16.58 65.185 20.58
rect m2 65.365 16.58 67.185 20.58

# ------------------------------------------------------------------------------
# vbn
# ------------------------------------------------------------------------------

rect m2 41.0 10.54 44.5 11.54
rect m2 41.0 10.54 42.0 44.2

# ------------------------------------------------------------------------------
# gate
# ------------------------------------------------------------------------------

via2 32.9 34.2 33.7 35.2
rect m3 32.8 34.1 33.8 38.6
rect m3 32.8 37.8 119.06 38.6
rect m3 118.06 35.3 119.06 38.6
via2 118.16 35.4 118.96 36.0

# ------------------------------------------------------------------------------
# cmp
# ------------------------------------------------------------------------------
# The driver's cmp pad is met1 on its right edge; the line climbs to met2
# outside the driver.

rect m1 122.0 28.67 123.3 29.67
via1 122.8 29.02 123.1 29.32
rect m2 122.7 28.77 137.68 29.57
rect m2 136.68 28.77 137.68 44.2

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------
# A met2 bus below the blocks. The driver's vss pad, at its top after the
# flip, joins the comparator's ring above it.

rect m2 -1.0 -4.0 142.5 -2.0

rect m2 3.0 -4.0 5.0 0.8
via1 3.6 0.2 4.4 0.8

rect m2 30.0 -4.0 32.0 20.8
via1 30.6 20.2 31.4 20.8

rect m2 48.18 -4.0 50.18 0.5

rect m2 101.5 35.4 102.5 44.0
via1 101.6 43.4 102.4 43.9

rect m1 139.0 50.0 142.5 52.0
via1 141.2 50.7 141.8 51.3
rect m2 140.5 -4.0 142.5 52.0

# ------------------------------------------------------------------------------
# Generator pins
# ------------------------------------------------------------------------------

via2 11.9 0.5 12.7 1.5
rect m3 11.8 -8.0 12.8 1.6
via2 13.3 0.5 14.1 1.5
rect m3 13.2 -8.0 14.2 1.6

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

place 11.8 -8.0 12.8 -6.0
label inn c metal3
place 13.2 -8.0 14.2 -6.0
label inp c metal3
place 37.5 40.0 38.5 42.0
label out c metal4
place 70.0 -4.0 72.0 -2.0
label vss c metal2

# inner nets, named for probes of the extracted netlist
place 28.1 50.0 29.1 52.0
label anode c metal4
place 60.0 37.8 62.0 38.6
label gate c metal3
place 125.0 28.77 127.0 29.57
label cmp c metal2
place 41.0 25.0 42.0 27.0
label vbn c metal2
place 64.185 18.0 65.185 19.0
label vbp c metal2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
save odiode
gds write odiode
quit -noprompt
