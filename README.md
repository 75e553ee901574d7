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
| vss | ground | substrate, converter NMOS sources and bulks |

## 1 Results

The table below gives every row of the specification with its worst figure over
the corners it names. All figures are from the schematic (transistors with
junction areas and estimated wire loads); no block is drawn yet, so the rows
that name extracted transistors are still open. They come from
one `make test` run (`signoff run signoff/odiode.toml`, then `make corners`)
in a clean clone of commit 887e47f on 2026-12-22, except the model row, which
has no figure yet.

| Row | Condition | Limit | Worst figure | Corner | Status |
|-----|-----------|-------|--------------|--------|--------|
| efficiency_typical | 2.75 V, 20 kOhm | at least 85 % | 96.2 % | tt | met on schematic |
| efficiency_high_amplitude | 2.75 V, 20 kOhm | at least 75 % | 95.8 % | ff_hot | met on schematic, judged by `make corners` |
| efficiency_low_amplitude | 2.0 V, 50 kOhm | at least 75 % | 95.6 % | ff_hot | met on schematic, judged by `make corners` |
| cold_start | 100 nF, 2.0 V, 168 Hz, 2.05 kOhm | at most 60 ms | 1.42 ms | ss_cold | met on schematic, judged by `make corners` |
| reverse_high_amplitude | 2.75 V, 20 kOhm | at most 5 % | 0.55 % | ff_hot | met on schematic, judged by `make corners` |
| reverse_low_amplitude | 2.0 V, 50 kOhm | at most 5 % | 1.19 % | ff_hot | met on schematic, judged by `make corners` |
| quiescent_current | buffer held at 2.75 V | at most 2 uA | 0.349 uA | tt | met |
| comparator_offset | 30 samples, 3 sigma | within 30 mV | -15.2 to -3.3 mV | tt | met |
| model_agreement | 2.75 V, 20 kOhm | within 3 points | none | tt | open, no model yet |
| function_typical | 2.75 V, 20 kOhm | at least 2.1 V | 2.226 V | tt | met on schematic |
| function_corners | 2.0 V, 50 kOhm | at least 1.6 V | 1.761 V | ff_hot | met on schematic, judged by `make corners` |
| single_pulse_high_amplitude | 2.75 V, 20 kOhm | 2 a period | 2 | all | met on schematic, judged by `make corners` |
| single_pulse_low_amplitude | 2.0 V, 50 kOhm | 2 a period | 2 | all | met on schematic, judged by `make corners` |
| bias_startup | 10 ms ramp to the corner supply | at least 10 nA | 56.9 nA | ss_cold | met |
| efficiency_typical_stretch | 2.75 V, 20 kOhm | at least 90 % | 96.2 % | tt | met on schematic |
| quiescent_current_stretch | buffer held at 2.75 V | at most 1 uA | 0.349 uA | tt | met |

The project adds two rows of its own. Both run at ss_cold with the switch body
diode modelled as the kit's vertical PNP, whose collector current is lost to
the substrate.

| Row | Condition | Limit | Figure | Status |
|-----|-----------|-------|--------|--------|
| restart_after_decay | buffer decayed to 0.6 V with the gate left at 0.6 V, 2.0 V, 500 Hz, 1 kOhm, 50 kOhm | at most 20 ms | 1.37 ms | met |
| cold_start_body_pnp | cold start stimulus, as cold_start | at most 60 ms | 1.40 ms | met |

The sign-off prints SIGNOFF OPEN. The rows judged by `make corners` are held
open in `signoff/pending` because their locked entries give no reason why the
rectifier benches ignore the corner supply, and the Verilog-A model, the
layout, the sweep and the datasheet are not built yet.

## 2 Use

The main job runs the whole rectifier on transistors at 2.75 V peak, 500 Hz,
1 kOhm, into a 10 uF buffer preset to its settled voltage and a 20 kOhm load,
and prints efficiency and reverse charge:

    make sim CORNER=tt

The tests run the reductions' tcltest cases, then `signoff run` on every
configuration in `signoff/`, then the per-corner rows:

    make test

Other targets are `make coldstart CORNER=ss TEMP=-20`, `make offset` (300
fixed-seed mismatch samples of the comparator, with mean and sigma),
`make quiescent`, `make bias` and `make restart`.

## 3 Tools

The project needs ngspice 45, Tcl 8.6 with tcllib, GNU make and the `signoff`
command, which is the project's sign-off. Only a last line of SIGNOFF PASS is
signed off. The SKY130 PDK (sky130A) is read from `$PDK_ROOT`.

## 4 Files

| Folder | Contents |
|--------|----------|
| cells | one subcircuit a block, and the top `odiode` |
| benches | ngspice decks, one a bench |
| measure | Tcl reductions of the bench waveforms |
| tests | tcltest cases, their waveforms and the planted fault |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review and failure notes |
