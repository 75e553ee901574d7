# odiode

odiode is an active full-wave rectifier IP for the SKY130 process. It turns the
floating AC output of an inductive vibration generator (1 to 5 kOhm, 2.0 to
2.75 V peak, 50 to 500 Hz) into a buffer supply for a duty-cycled sensor node.
A cross-coupled negative voltage converter flips the negative half wave, and an
active diode passes the charge to the buffer and blocks it on the way back. The
active diode is a PMOS pass switch driven by a common-gate comparator, an
inverter gate driver and a beta-multiplier bias, all supplied from the buffer.
The switch gate rests low while the buffer is empty, so the rectifier starts
from cold through the switch channel with no start-up circuit in the power
path.

```
            converter                          pass switch
  inp o--+--[MP1]--+                        +--[MPS]--+--o out ---- Cb || load
         |  [MN1]  |                        |   gate  |        (external)
         |         +------ anode -----------+    |    |
  inn o--+--[MP2]--+          |                  |    |
            [MN2]             +--> comparator --> driver
                                  (anode, out)       ^
                                      ^              |
                                    bias ------------+   (all supplied from out)
  vss o---- MN1, MN2 sources and bulks, substrate
```

The top cell `odiode` has the four ports listed below. There is no enable,
trim or digital pin.

| Port | Kind | Description |
|------|------|-------------|
| inp | analog | generator terminal, floating |
| inn | analog | generator terminal, floating |
| out | supply | buffer, and the supply of comparator, driver and bias |
| vss | ground | substrate, converter NMOS sources and bulks, guard rings |

## 1 Results

The table below gives every row of the specification with its worst figure over
the corners it names. Every figure comes from the drawn leaf blocks, extracted
by Magic with capacitance only and wired by the schematic top level
(`signoff run signoff/odiode.toml`), except the offset row, whose 30 mismatch
samples run on the same extracted blocks, and the model row, which has no
figure yet. They come from one `make test` run in a clean clone of commit
@@COMMIT@@ on @@DATE@@.

@@TABLE@@

The project adds rows of its own, also on the extracted leaf blocks. The two
start rows run at ss_cold with the switch body diode modelled as the kit's
vertical PNP, whose collector current is lost to the substrate.

@@OWN@@

The drawn blocks and the drawn top level are signed off in their own
configurations, with zero DRC errors in the kit's KLayout deck and in Magic's
full rules and an LVS match for each cell. Each block has one row of its own,
from a short bench of that block with its next stage as load, and the whole
drawn rectifier, top-level wiring included, has one row at tt.

@@BLOCKS@@

The sign-off prints SIGNOFF OPEN for `signoff/odiode.toml`, because the
Verilog-A model, its agreement row, the sweep and the datasheet are not built
yet, and SIGNOFF PASS for `signoff/odiode_blocks.toml` and
`signoff/odiode_top.toml`. `signoff/pending` lists what is open. This IP has no
logic, so it has no logic bench, flow or logic fault.

## 2 Layout

The whole rectifier is 143.5 by 81.5 um (11,695 um2). The converter and
the pass switch stand at the left in substrate and n-well guard rings. The
bias, the gate driver turned upside down and the comparator stand in a column
at the right, with the driver's vbp pad facing the bias's between two out
pads. The top level labels inp, inn, out and vss on metal, and names anode,
gate, cmp, vbn and vbp for probes of the extracted netlist.

![Top layout](doc/layout.png)

The picture is drawn from the built GDS by `doc/plots/layout.py` (`make
picture`).

## 3 Use

The main job runs the whole rectifier on transistors at 2.75 V peak, 500 Hz,
1 kOhm, into a 10 uF buffer preset to its settled voltage and a 20 kOhm load,
and prints efficiency and reverse charge:

    make sim CORNER=tt

The layout is drawn, checked and extracted, and the whole drawn rectifier is
rerun at tt, by:

    make layout lvs pex

The tests run the reductions' tcltest cases, draw the layout, then run
`signoff run` on every configuration in `signoff/`:

    make test

Other targets are `make coldstart CORNER=ss TEMP=-20`, `make offset` (300
fixed-seed mismatch samples of the comparator, with mean and sigma),
`make quiescent`, `make bias`, `make restart` and `make picture`.

## 4 Tools

The project needs ngspice 45, Magic 8.3 with the sky130A PDK (read from
`$PDK_ROOT`), Tcl 8.6 with tcllib, GNU make and the `signoff` command, which is
the project's sign-off and runs KLayout and netgen for DRC and LVS. Only a last
line of SIGNOFF PASS is signed off. The layout picture needs the klayout Python
module of `$PYTHON_EXE`.

## 5 Files

| Folder | Contents |
|--------|----------|
| cells | one subcircuit a block, and the top `odiode` |
| layout | one Magic Tcl script a block, the top level and their shared procedures |
| benches | ngspice decks, one a bench |
| measure | Tcl reductions of the bench waveforms |
| tests | tcltest cases, their waveforms and the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | design review, failure notes, the layout picture and its generator |
