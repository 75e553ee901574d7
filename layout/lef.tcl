# ==============================================================================
# lef.tcl   LEF abstract of the top cell odiode
# ==============================================================================
# Reads the drawn top from build/layout, where make runs it after odiode.tcl,
# and writes odiode.lef. The .mag and GDS are left as they are.

load odiode
select top cell
box 0 0 0 0

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Only the four ports of the schematic become pins, in its order. The probe
# labels (anode, gate, cmp, vbn, vbp) stay plain labels, so they are no pins.

set ports {inp inn out vss}
set index 1
foreach name $ports {
    findlabel $name
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# -hide gives everything but the pins as obstruction, layer by layer.

lef write odiode.lef -hide
quit -noprompt
