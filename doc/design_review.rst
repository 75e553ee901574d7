==========================
odiode design review
==========================

The plan was reviewed before any circuit existed, by reviewers who were given
only the requirements and the plan, and a second reading of the plan followed
later. Each finding below keeps its failing case, its severity, the fix in the
design, the test or run that covers it and the result so far. Every figure is
from the schematic and names the command that made it, run between commits
2f2e935 and 887e47f, which leave the circuits unchanged.

1. Findings
===========

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 36

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - A one-inverter driver after the common-gate stage turns the switch on
       when anode falls below out, so it conducts backwards near each zero
       crossing.
     - critical
     - Three inversions from the common-gate output: the anode-side drain
       rises, the gain stage pulls cmp low and two inverters pull the gate to
       vss.
     - The offset bench shows the gate at out before the rising ramp and at
       vss after the turn-on trip at every corner (``signoff sim
       signoff/odiode.toml offset --samples 0``). The offset reduction refuses
       a gate that starts in the wrong state or crosses the wrong way
       (tcltest ``offset-*`` cases, including a swapped edge). Rectify
       reverse charge is 0.48 % at tt. Whether any gate-low interval carries
       reverse current was not checked on its own.
   * - DR2
     - The passive path crosses 1.6 V in the first half wave and falls back
       in every trough, so "first time at 1.6 V" reports a start that never
       holds.
     - major
     - start_ms is the time after which out stays at or above 1.6 V to the end
       of 70 ms, printed only if the gate pulses in the last period.
     - tcltest case of a waveform that crosses 1.6 V and falls back prints no
       start time. With the start-up leg opened (the ``open_startup`` patch on
       a clone), ``signoff sim signoff/odiode.toml coldstart --corner
       ss_cold`` prints no start time; out swings from 1.16 to 1.94 V in every
       period and the gate never pulses.
   * - DR3
     - After turn-off the anode jumps to k times the turn-off trip, and a
       positive trip fires the switch again.
     - major
     - Turn-off trip nominally negative, turn-on trip 60 to 100 mV.
     - The offset bench prints both trips for every sample: turn-on 70.9,
       80.8 and 95.2 mV, turn-off -4.5, -9.2 and -12.4 mV at ss_cold, tt and
       ff_hot. Rectify at tt, 2.75 V counts 2 turn-ons a period with sources
       of 1 kOhm, 2.05 kOhm and 5 kOhm and with a 1 MOhm load (``signoff sim
       signoff/odiode.toml rectify --corner tt --at amp=2.75 --at rsrc=...``
       or ``--at rload=1e6``). With ``--samples 30`` added, every sample
       counts 2 at the three sources. At 1 MOhm, 23 samples count 2, and in
       the other 7 the secant search overshoots the settled buffer, so the
       measured period has no pulse and the drift gate refuses the run
       (drift near -0.6 mV). Runs at the single extreme offset samples were
       not made, because the two benches' netlists differ and a seed need
       not give the same draw in both.
   * - DR4
     - Input pairs of 8 um2 give a sigma of 6 to 7.5 mV and fail the offset
       row for some seed sets.
     - major
     - PMOS pair of 72 and 82 um2 at L = 4 um, sinks of 64 um2 a side.
     - ``make offset``: 300 samples at tt give a turn-off trip of -9.29 mV
       mean and 2.12 mV sigma (-15.65 to -2.93 mV at 3 sigma), against a
       hand value of 2.5 mV at most. The 30-sample row gives -15.2 to
       -3.3 mV.
   * - DR5
     - The buffer settles with a time constant of 28 to 41 ms, so four
       periods from a wrong preset read a wrong efficiency and out.
     - major
     - i_out at the out pin, preset by secant steps on the net buffer charge
       of one period, and no figure when out drifts more than 0.2 mV over the
       measured period.
     - tcltest case drifting 1 mV a period returns its known efficiency from
       the efficiency procedure, and the script prints no figure. Moving the
       secant's start by +-20 mV leaves the efficiency at 96.216 % and out at
       2.2264 V (``--at search_shift=0.02`` and ``-0.02`` at tt, 2.75 V,
       20 kOhm). Moving the measured run's preset by +-20 mV (``--at
       shift=...``) makes the bench print no figure (drift of 1.13 and
       1.14 mV); the efficiency procedure on those waveforms gives 96.33 and
       96.10 %, 0.12 points from the settled 96.22 %, while out is 15.5 mV
       off, which is why the drift gate stands.
   * - DR6
     - Between the driver's threshold and the comparator's floor nothing holds
       the gate low, so the start may rest on the body diode, which in silicon
       is a vertical PNP that loses most of its current to the substrate.
     - major
     - The last inverter's pull-up runs through eight PMOS units biased from
       vbp, so the gate cannot rise before the bias has started.
     - Coldstart prints the highest gate voltage before the bias reaches half
       its final current: 0.104 V at ss_cold, 0.002 V at tt and 0.0002 V at
       ff_hot (``make corners``). The row cold_start_body_pnp, a cold start at
       ss_cold with the body junction modelled as the kit's PNP, gives
       1.40 ms.
   * - DR7
     - The comparator lag moves the trip by 2 to 3 mV, so a fast ramp reads a
       flattering offset.
     - minor
     - Ramps at 30 V/s, each starting beyond both trips.
     - ``signoff sim signoff/odiode.toml offset --samples 0 --at rate=120``
       against the default 30 V/s: the turn-off trip moves by 0.31 mV at tt,
       0.33 mV at ss_cold and 0.26 mV at ff_hot.
   * - DR8
     - Pulse current, conduction loss and the split of the comparator current
       were misquoted in the budget.
     - minor
     - Budget corrected; reverse flow is charged against the input energy.
     - The loss budget of the datasheet is not built yet. The efficiency
       figures above follow that definition.
   * - DR9
     - Hysteresis by positive feedback in the gain stage refers back through
       the common-gate gain as a few mV, and the switch turns on several
       times at each turn-on.
     - critical
     - Seven bias units switched onto the anode-side drain while the switch
       is off, so the turn-on trip rises to 70 to 95 mV.
     - Offset bench trips as under DR3. Rectify counts 2 turn-ons a period at
       every corner and both amplitudes (``make corners``).
   * - SR1
     - After a pause the load drains out to 0.6 V with the switch off and the
       gate left at 0.6 V. When the vibration returns the body junction
       clamps anode near 1.3 V, the channel stays off and the PNP loses most
       of the current, so the buffer may never recover.
     - major
     - A native NMOS holds the gate at vss while the bias is dead, flagged by
       a native detector that works at out = 0.6 V.
     - Row restart_after_decay at ss_cold (2.0 V, 500 Hz, 1 kOhm, 100 nF,
       50 kOhm, body junction as the kit's PNP, out and gate preset to 0.6 V)
       gives 1.37 ms. With the hold device disconnected on a copy, the same
       bench still restarted in 1.38 ms, because the comparator's anode-side
       input, fed from anode, turns the driver's pull-down on in weak
       inversion, though the gate first rose to 0.84 V.

2. Not checked
==============

The reviewers did not check the coil's inductive kick at turn-off, the delay
at ss, -20 C in detail, layout parasitics or the model's error. Of these, the
turn-off delay has been measured (2.7 us at ss_cold, 3.0 us at tt and 2.0 us
at ff_hot, from the trip at 30 V/s against 800 V/s); the others wait for the
layout and the model.
