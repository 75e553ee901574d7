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
path. The comparator keeps each decision for a minimum time, so it also
handles a generator with a coil's inductance. The minimum on time lets the
coil's current build from zero before the low turn-off trip is judged, and
the minimum off time ignores the kick that the coil gives the anode at
turn-off. Behind 32 mH and 1 kOhm the switch turns on twice a period at
every corner (design review, RV5).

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
(`signoff run signoff/odiode.toml`). The offset row's 30 mismatch samples
run on the same extracted blocks, and the model rows compare the Verilog-A
model, calibrated on those blocks, with them. All figures in this section
come from one `make datasheet` run, which makes the three sign-off runs, in
a clean clone of commit b6b5e33 with an empty HOME on 2026-12-23
(`spec/values.csv` of each), the run that made the datasheet.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| efficiency_typical | at least 85 % | 95.81 % | tt amp=2.75 rload=20000 | met |
| efficiency_high_amplitude | at least 75 % | 95.25 % | ff_hot amp=2.75 rload=20000 | met |
| efficiency_low_amplitude | at least 75 % | 93.77 % | ff_hot amp=2.0 rload=50000 | met |
| cold_start | at most 60 ms | 1.422 ms | ss_cold | met |
| reverse_high_amplitude | at most 5 % | 0.001727 % | tt amp=2.75 rload=20000 | met |
| reverse_low_amplitude | at most 5 % | 0.003488 % | tt amp=2.0 rload=50000 | met |
| quiescent_current | at most 2 uA | 0.6989 uA | tt | met |
| comparator_offset | -30 to 30 mV | 2.21 to 9.42 mV | tt, mean and 3 sigma of 30 samples | met |
| model_agreement | -3 to 3 points | 0.0614 points | tt amp=2.75 rload=20000 | met |
| function_typical | at least 2.1 V | 2.219 V | tt amp=2.75 rload=20000 | met |
| function_corners | at least 1.6 V | 1.736 V | ff_hot amp=2.0 rload=50000 | met |
| single_pulse_high_amplitude | exactly 2 | 2 | every corner, amp=2.75 rload=20000 | met |
| single_pulse_low_amplitude | exactly 2 | 2 | every corner, amp=2.0 rload=50000 | met |
| bias_startup | at least 10 nA | 56.92 nA | ss_cold | met |
| efficiency_typical_stretch | at least 90 % | 95.81 % | tt amp=2.75 rload=20000 | met (stretch) |
| quiescent_current_stretch | at most 1 uA | 0.6989 uA | tt | met (stretch) |

The project adds rows of its own, also on the extracted leaf blocks. The two
start rows run at ss_cold with the switch body diode modelled as the kit's
vertical PNP, whose collector current is lost to the substrate. The model
rows show that the model is not tuned to the locked point alone, and that
its fitted turn-off trip lies above zero; the loss row holds the datasheet's
loss budget to the input energy. The coil rows run the rectify bench with
the generator as a coil, and offset_margin holds the turn-off trip less
three sigma of 30 mismatch samples above zero at every corner.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| restart_after_decay | at most 20 ms | 2.346 ms | ss_cold | met |
| cold_start_body_pnp | at most 60 ms | 1.403 ms | ss_cold | met |
| idle_current_on_state | at most 2 uA | 1.048 uA | ff_hot temp=85 vdd=3.3 | met |
| quiescent_current_held | at most 0.7 uA | 0.6989 uA | tt | met |
| light_load_reverse | at most 5 % | 0.0703 % | ss_cold amp=2.75 periods=8 rload=1000000 | met |
| light_load_pulses | at most 2 | 2 | tt amp=2.0 periods=8 rload=200000, the highest of 12 | met |
| coil_pulses_high | exactly 2 | 2 | every corner, 2.75 V peak, 20 kOhm, 32 mH and 20 pF behind 1 kOhm | met |
| coil_pulses_low | exactly 2 | 2 | every corner, 2.0 V peak, 50 kOhm, the same coil | met |
| coil_forward_high | at least 95 % | 99.88 % | ff_hot, 2.75 V peak, 20 kOhm, the same coil | met |
| coil_forward_low | at least 95 % | 99.43 % | ff_hot, 2.0 V peak, 50 kOhm, the same coil | met |
| offset_margin | at least 0 mV | 0.909 mV | ss_cold, mean less 3 sigma of 30 samples | met |
| loss_closure | -0.5 to 0.5 % | 1.2e-10 % | tt amp=2.75 rload=20000 | met |
| model_agreement_light | -3 to 3 points | 0.0650 points | tt, 2.0 V peak, 50 kOhm | met |
| model_agreement_source | -3 to 3 points | 0.0401 points | tt, 2.75 V peak behind 5 kOhm | met |
| model_agreement_200k | -1 to 1 points | 0.893 points | tt, 2.75 V peak, 200 kOhm | met |
| model_agreement_1meg | -1 to 1 points | 0.816 points | tt, 2.75 V peak, 1 MOhm, 32 periods | met |
| model_coldstart | -20 to 20 % | -0.256 % | tt, 2.0 V peak, 168 Hz, 2.05 kOhm, 100 nF | met |
| model_turnoff_trip | at least 0 mV | 6.03 mV | tt amp=2.75 rload=20000 | met |

The drawn blocks and the drawn top level are signed off in their own
configurations, with zero DRC errors in the kit's KLayout deck and in Magic's
full rules and an LVS match for each cell. Each block has one row of its own,
from a short bench of that block with its next stage as load, and the whole
drawn rectifier, top-level wiring included, has one row at tt.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| converter_resistance | at most 110 Ohm | 92.32 Ohm | ff_hot | met |
| switch_resistance | at most 300 Ohm | 239.5 Ohm | ss_cold | met |
| driver_gate_rise | at most 0.5 us | 0.2244 us | tt | met |
| bias_block_startup | at least 10 nA | 56.92 nA | ss_cold | met |
| comparator_turnon | 120 to 250 mV | 151.0 mV | ss_cold | met |
| comparator_min_on | 40 to 120 us | 52.92 us | ff_hot | met |
| comparator_min_off | 60 to 250 us | 85.35 us | ff_hot | met |
| comparator_area | at most 3119 um2 | 3112 um2 | drawn comparator | met |
| top_efficiency | at least 85 % | 95.81 % | tt amp=2.75 rload=20000 | met |

The sign-off prints SIGNOFF PASS for `signoff/odiode.toml`,
`signoff/odiode_blocks.toml` and `signoff/odiode_top.toml` in that run. The
planted faults are caught: an opened bias start-up leg, a comparator sink
string left out (which moves the model's fitted turn-off trip below zero and
fails model_turnoff_trip) and dwell timers tied straight to vss (which lets
the switch fire several times a period behind the coil and fails
coil_pulses_high) in the rectifier, a contact row left out of the pass
switch and a timer capacitor drawn too small in the blocks, and a probe
label made a LEF pin in the top level, whose configuration also judges the LEF abstract (signoff's `lef`
check). Only a last line of SIGNOFF PASS is signed off. `signoff/pending`,
which `make test` prints after the three runs, holds items of the project's own that are not met or not
built. Under 30-sample mismatch of the extracted blocks on the comparator
before the dwell hold, one run of 180 at a 1 MOhm load (ss_cold, 2.75 V)
returned 7.88 % of its forward charge against 5 % (design review, section
3, and failure note 16), and up to a 5 kOhm source every one of 540 runs
turned the switch on twice a period; those 500 Hz source points have not
been rerun on the landed comparator. On the landed comparator, 4 of 30
mismatch samples at ff_hot, 50 Hz behind 5 kOhm, turn the switch on four
or six times a period (failure note 28), and at a 1 MOhm load at ss_cold
and 2.75 V, 5 of 30 samples return more than 5 % of their forward charge,
worst 61.21 % (failure note 29). The pending list gives both guards. This IP has no logic, so it has no logic bench, flow or logic
fault.

## 2 Layout

The whole rectifier is 143.5 by 89.36 um (12,823 um2). The converter and
the pass switch stand at the left in substrate and n-well guard rings. The
bias, the gate driver turned upside down and the comparator stand in a column
at the right, with the driver's vbp pad facing the bias's between two out
pads. The top level labels inp, inn, out and vss on metal, and names anode,
gate, cmp, vbn and vbp for probes of the extracted netlist.

![Top layout](doc/layout.png)

The picture is drawn from the built GDS by `doc/plots/layout.py` (`make
picture`).

## 3 Integration

The IP is one hard macro, `odiode`, for the sensor node's chip. Its views:

| View | File | Made by |
|------|------|---------|
| layout | `build/layout/odiode.gds` | `make layout` |
| abstract | `build/layout/odiode.lef` | `make layout` (from the .mag by `layout/lef.tcl`) |
| netlist stub | `cells/odiode.v` | committed; `make unit` reads it with Yosys |
| schematic | `cells/odiode.spice` and the blocks it includes | committed |
| extracted netlist | `build/extracted/odiode.spice` | `make pex` |
| behavioural model | `build/model/odiode.osdi` from `model/odiode.va` | `make model` |

The GDS and LEF are built, not committed. The sign-off's `lef` check in
`signoff/odiode_top.toml` judges the LEF against the layout, and
`tests/views.test` checks that Yosys (`read_verilog` and `read_slang`) reads
the stub with the top cell's ports in its order, inp, inn, out, vss. The stub
is a black box: the macro has no logic.

The footprint is 143.5 by 89.36 um (12,823 um2), LEF class BLOCK. The pins,
in um from the lower left corner of the footprint (the LEF's ORIGIN shifts
the drawing's own coordinates by 1.0 and 8.0 um):

| Pin | Layer | x | y | Where |
|-----|-------|---|---|-------|
| inn | met3 | 12.8 to 13.8 | 0 to 8.5 | on the bottom edge |
| inp | met3 | 14.2 to 15.2 | 0 to 8.5 | on the bottom edge |
| out | met4 | 38.5 to 39.5 | 39.6 to 88.46 | a strap ending 0.9 um below the top edge |
| vss | met2 | 0 to 143.5 | 4.0 to 6.0 | a strap across the whole width near the bottom |

All other metal, from li1 to met4, and the n-well are obstruction.

What the IP expects around it:

- **Generator.** inp and inn take a floating generator, neither terminal tied
  to vss or to any supply: 2.0 to 2.75 V peak, 50 to 500 Hz, behind 1 to
  5 kOhm. The converter references the terminals to vss itself.
- **Buffer and load.** out needs an external buffer capacitor to vss; the
  locked rows use 10 uF (100 nF for the cold start) and loads from 20 kOhm to
  1 MOhm, with the buffer between 1.6 and 3.3 V. out is also the supply of
  the comparator, driver and bias, so the IP has no supply pin and no
  enable.
- **Pads and ESD.** The IP has none. Pads, their ESD protection and the
  wiring to the generator and the buffer capacitor belong to the
  integrator.

## 4 Use

The main job runs the whole rectifier on transistors at 2.75 V peak, 500 Hz,
1 kOhm, into a 10 uF buffer preset to its settled voltage and a 20 kOhm load,
and prints efficiency and reverse charge:

    make sim CORNER=tt

No set-up step comes first, also in a fresh clone: every bench target builds
the layout and the model that it simulates.

The layout is drawn, checked and extracted, and the whole drawn rectifier is
rerun at tt, by:

    make layout lvs pex

The Verilog-A model is compiled by OpenVAF into `build/model/odiode.osdi`,
which every simulation of the sign-off loads:

    make model

The sign-off's model bench fits the model to runs of the extracted blocks at
tt and compares it with the transistors in the rectify bench at five points,
two of them the sleeping node's 200 kOhm and 1 MOhm loads, and in a cold
start from an empty buffer. The model then
sweeps amplitude and frequency and feeds a duty-cycled sensor node, with one
transistor run at 50 Hz and one burst on the transistors as checks (about 5
minutes, not part of CI, written to `build/sweep`):

    make sweep

The datasheet's curves and tables against load (5 kOhm to 1 MOhm at tt,
ss_cold and ff_hot), source resistance (1 to 5 kOhm at tt, both locked
points) and amplitude (the lowest working amplitude of each corner), and the
buffer's hold time with the generator still, come from runs of the extracted
blocks written to `build/datasheet/curves`:

    make curves

The datasheet `doc/datasheet.rst` and its plots are made afresh from the
three sign-off runs, 300 offset samples, the curves and the sweep, all on
one commit (about half an hour on 8 cores):

    make datasheet

The tests run the reductions' tcltest cases, draw the layout, compile the
model, then run `signoff run` on every configuration in `signoff/`:

    make test

The design review's guards run 30 fixed-seed mismatch samples of the
extracted blocks at every corner (1, 2.05 and 5 kOhm sources at both locked
points, a 1 MOhm load at both amplitudes and the offset bench) and at
ss_cold and ff_hot at 50 Hz behind 5 kOhm, and the nominal circuit at 50 Hz
behind 5 kOhm at every corner and both locked points. They are tallied
against exactly two turn-ons a period, 95 % of the forward charge carried
while the gate is low, 5 % reverse charge at 1 MOhm, the rows' 75 %
efficiency and the offset ramp's 500 mV into `build/mismatch/summary.txt`
(about an hour and a half on 8 cores, not part of CI; `make mismatch-tally`
reads the runs again):

    make mismatch

The review's runs at the crossings of the specification's ranges beyond the
locked corners (slow and hot, fast and cold at 1.6 V, fast and hot at
1.6 V, slow and cold at 3.3 V, and passives against transistors) use the scratch configuration
`benches/crossings.toml` (about a quarter of an hour, not part of CI):

    make crossings

Other targets are `make coldstart CORNER=ss TEMP=-20`, `make offset` (300
fixed-seed mismatch samples of the comparator, with mean and sigma),
`make quiescent`, `make bias`, `make restart` and `make picture`. `make
restart` runs at tt unless CORNER and TEMP are given, and there it exits
non-zero, since its figure misses the 20 ms of restart_after_decay, a row of
ss_cold (failure note 27 and the pending list); `make restart CORNER=ss
TEMP=-20` runs the row's corner.

## 5 Tools

The project needs ngspice 45, Magic 8.3 with the sky130A PDK (read from
`$PDK_ROOT`), OpenVAF, Yosys (for the stub's test), Tcl 8.6 with tcllib,
GNU make and the `signoff` command, which is the project's sign-off and
runs KLayout and netgen for DRC and LVS. Only a last line of SIGNOFF PASS
is signed off. The datasheet's plots need gnuplot, which `make datasheet` installs from Debian's `gnuplot-nox`
where it is missing. The layout picture needs the klayout Python module of
`$PYTHON_EXE`.

## 6 Files

| Folder | Contents |
|--------|----------|
| cells | one subcircuit a block, the top `odiode`, and its Verilog stub |
| layout | one Magic Tcl script a block, the top level, its LEF abstract and their shared procedures |
| benches | ngspice decks, one a bench, and the model and loss benches |
| model | the Verilog-A model, its fits, fixtures and sweep |
| measure | Tcl reductions of the bench waveforms, and of run folders into the datasheet's curves |
| tests | tcltest cases, their waveforms and the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet and its generator, design review, failure notes, plots and their generators |
