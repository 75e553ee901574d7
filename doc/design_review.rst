==========================
odiode design review
==========================

The plan was reviewed before any circuit existed, by reviewers who were given
only the requirements and the plan, and the first landed circuit was reviewed
again. Each finding below keeps its failing case, its severity, the fix in the
design, the test or run that covers it and the result. Unless a figure says
otherwise it comes from the drawn leaf blocks, extracted by Magic with
capacitance only and wired by the schematic top level
(``signoff/odiode.toml``), and it names the command and commit that made it.
The comparator was redrawn on commit 4900efa (failure note 15); the entries
that depend on it were rerun on that commit or on later commits with the same
circuits, and each names its commit. Figures of commit e548eb2 come from the
earlier comparator and are kept only where the entry says why.

1. Findings on the plan
=======================

The findings on the plan and their coverage are listed in the following
table.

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
       rises, the gain stage and two inverters bring cmp low, and the
       driver's two inverters pull the gate to vss.
     - The offset bench shows the gate at out before the rising ramp and at
       vss after the turn-on trip at every corner (``signoff sim
       signoff/odiode.toml offset --samples 0``). The offset reduction refuses
       a gate that starts in the wrong state or crosses the wrong way
       (tcltest ``offset-*`` cases, including a swapped edge). The rectify
       bench prints the reverse charge carried while the gate is low
       (``reverse_on_pct``): at most 0.014 % of forward charge over the 18
       rectify runs of the sign-off (``make datasheet`` on commit 920b81e).
   * - DR2
     - The passive path crosses 1.6 V in the first half wave and falls back
       in every trough, so "first time at 1.6 V" reports a start that never
       holds.
     - major
     - start_ms is the time after which out stays at or above 1.6 V to the end
       of 70 ms, printed only if the gate pulses in the last eight periods.
     - tcltest cases of a waveform that crosses 1.6 V and falls back, and of
       one with no pulse in the counted periods, print no start time. With
       the start-up leg opened (the ``open_startup`` patch on a clone, with
       the bias layout redrawn), ``signoff sim signoff/odiode.toml coldstart
       --corner ss_cold`` printed no start time on commit e548eb2: out swung
       from 1.16 to 1.94 V in every period, the gate stayed at vss and the
       bias carried at most 3.5 pA. That run was not repeated on the present
       comparator; the sign-off's run of the same planted fault (``make
       datasheet`` on commit 920b81e) gives a bias current of 0.14 to 3.9 pA
       against the 10 nA of bias_startup.
   * - DR3
     - After turn-off the anode jumps to k times the turn-off trip, and a
       positive trip fires the switch again.
     - major
     - Turn-off trip 1.3 to 2.8 mV above zero (ss_cold to ff_hot) with an
       offset sigma of 1.2 to 1.3 mV, and a turn-on trip of 85 to 126 mV,
       so k times the trip stays below the turn-on trip up to 5 kOhm
       (k = 37). The comparator with sinks of eight strings a side and
       twelve hysteresis units holds it; the first drawing, with four
       strings and seven units, re-fired at 2.05 and 5 kOhm (failure
       notes 11 and 15).
     - 30 mismatch samples of the rectify bench at tt, ss_cold and ff_hot,
       1 kOhm, 2.05 kOhm and 5 kOhm sources, both locked amplitudes
       (``make mismatch`` on commit 6eef717, section 3): two turn-ons a
       period in all 540 runs. Met.
   * - DR4
     - Input pairs of 8 um2 give a sigma of 6 to 7.5 mV and fail the offset
       row for some seed sets.
     - major
     - PMOS pair of 264 and 288 um2 at L = 8 um, sinks of 128 um2 a side
       (64 um2 until failure note 15).
     - 300 offset samples at tt (``signoff sim signoff/odiode.toml offset
       --samples 300 --seed 0`` in ``make datasheet`` on commit 920b81e): a
       turn-off trip of +1.76 mV mean and 1.32 mV sigma (-2.20 to +5.71 mV
       at 3 sigma), on the extracted comparator, against a hand value of
       2.5 mV at most. The 30-sample row gives -2.19 to 5.45 mV (mean and
       3 sigma).
   * - DR5
     - The buffer settles with a time constant of 28 to 41 ms, so four
       periods from a wrong preset read a wrong efficiency and out.
     - major
     - i_out at the out pin, preset by bracketed steps on the net buffer
       charge of one period, and no figure when out drifts more than 0.2 mV a
       period over the measured periods.
     - tcltest case drifting 1 mV a period returns its known efficiency from
       the efficiency procedure, and the script prints no figure. Moving the
       search's start by +-20 mV (``--at search_shift=0.02`` and ``-0.02`` at
       tt, 2.75 V, 20 kOhm, commit 4900efa) gives 95.960 and 95.957 % and out
       at 2.2256 V both times. Moving the measured run's preset by +-20 mV
       (``--at shift=...``, same commit) makes the bench print no figure
       (drift of 1.13 and 1.14 mV). On commit e548eb2, with the earlier
       comparator, the efficiency procedure on those waveforms gave 96.32
       and 96.09 %, 0.12 points from the settled figure, while out was
       15.5 mV off, which is why the drift gate stands; that reading was not
       repeated on the present comparator.
   * - DR6
     - Between the driver's threshold and the comparator's floor nothing holds
       the gate low, so the start may rest on the body diode, which in silicon
       is a vertical PNP that loses most of its current to the substrate.
     - major
     - The last inverter's pull-up runs through eight PMOS units biased from
       vbp, and a native gate hold keeps the gate at vss while the bias is
       dead.
     - Coldstart prints the highest gate voltage before the bias reaches half
       its final current: 0.145 V at ss_cold, 0.065 V at tt and 0.0004 V at
       ff_hot (``make datasheet`` on commit 920b81e), so the gate stays near
       vss and the start runs through the channel: 1.348, 1.421 and
       1.288 ms. On commit e548eb2, with the earlier comparator, the gate
       rose to 1.07 V at tt and 1.00 V at ff_hot for a few microseconds
       after the gate hold let go, without delaying the start. The row
       cold_start_body_pnp, a cold start at ss_cold with the body junction
       modelled as the kit's PNP, gives 1.402 ms.
   * - DR7
     - The comparator lag moves the trip by 2 to 3 mV, so a fast ramp reads a
       flattering offset.
     - minor
     - Ramps at 30 V/s, each starting beyond both trips.
     - ``signoff sim signoff/odiode.toml offset --samples 0 --at rate=120``
       against the default 30 V/s (commit 4900efa): the turn-off trip
       moves by 0.34 mV at tt (1.84 to 1.50 mV), 0.25 mV at ss_cold and
       0.39 mV at ff_hot, so the turn-off delay is 2.8 to 4.3 us. The
       larger input pair keeps the comparator slower than the plan's 3 us
       at tt and ff_hot, which at 30 V/s moves the trip by under 0.15 mV.
   * - DR8
     - Pulse current, conduction loss and the split of the comparator current
       were misquoted in the budget.
     - minor
     - Budget corrected; reverse flow is charged against the input energy.
     - The loss bench splits the transistor run at tt into block energies
       taken at every block port, and the row loss_closure holds their sum
       to the input within 0.5 %. The datasheet's loss budget (section 12)
       is made from that run; on commit 920b81e the terms add up to the
       input within 0.00 % of it.
   * - DR9
     - Hysteresis by positive feedback in the gain stage refers back through
       the common-gate gain as a few mV, and the switch turns on several
       times at each turn-on.
     - critical
     - Bias units switched onto the anode-side drain while the switch is
       off, so the turn-on trip rises to 85 to 126 mV: twelve units against
       sinks of eight strings a side (seven against four in the first
       drawing, failure note 15).
     - Offset bench trips at 30 V/s (``signoff sim signoff/odiode.toml
       offset --samples 0``, commit 4900efa): turn-on 103.6, 84.7 and
       125.7 mV, turn-off +1.84, +1.32 and +2.82 mV at tt, ss_cold and
       ff_hot. Rectify counts two turn-ons a period at every corner and both
       amplitudes (``signoff run signoff/odiode.toml``).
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
       gives 1.374 ms (``make datasheet`` on commit 920b81e).

2. Findings on the first landing
================================

The review of the first landed circuit found the faults in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 36

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RV1
     - With the input idle and the switch started on, the negative turn-off
       trip held the switch on while the converter drained the buffer
       through it: 21.7 uA at tt, 1.6 V, 27 C.
     - major
     - The gain stage is a PMOS from out, so the trip no longer moves with
       the buffer, and the input pair is set for a turn-off trip about 1 mV
       above zero (failure notes 6 and 7). The locked idle current is taken
       after a buffer ramp from 0 V.
     - Row idle_current_on_state: the idle current from the forced on state
       is at most 2 uA at every corner, 1.6, 2.75 and 3.3 V, -20, 27 and
       85 C. Worst 1.047 uA (ff_hot, 85 C, 3.3 V; ``make datasheet`` on
       commit 920b81e), the same as after a buffer ramp, so the switch lets
       go at every point.
   * - RV2
     - At light load the switch conducted backwards after each peak, 4.5 to
       9.1 % reverse charge at 200 kOhm and 28 to 32 % at 1 MOhm, with a
       second turn-on at ff_hot, 2.75 V, 200 kOhm.
     - major
     - Same as RV1.
     - Rows light_load_reverse and light_load_pulses at 200 kOhm and 1 MOhm,
       both amplitudes, every corner, over eight periods, hold on the
       nominal circuit (figures in the README's results). Under mismatch,
       on the comparator before the dwell hold (``make mismatch`` on
       commit 6eef717, section 3), 179 of 180 runs at
       1 MOhm stay under 5 % reverse charge and all give at most two
       turn-ons a period; sample 20 at ss_cold, 2.75 V gives 7.88 %. Six
       attempts (failure notes 15 and 16) show that the window between this
       tail and re-firing at 5 kOhm needs a smaller offset spread than the
       present input pair gives, so this guard stays in the pending list.
       On the dwell-hold comparator (the same 1 MOhm runs on commit
       eb176e2, section 3) 5 of 30 samples at ss_cold, 2.75 V exceed 5 %,
       worst 61.21 %, so the guard fails there (failure note 29).
   * - RV3
     - At a 1 MOhm load 7 of 30 samples gave no figure, because the preset
       search overshot and the drift gate refused the run.
     - minor
     - The search brackets the settled preset and steps by regula falsi with
       the Illinois halving. At light load the switch fires in some half
       waves only, so the light-load figures are taken over eight periods.
     - 30 samples at 1 MOhm, both amplitudes, at tt, ss_cold and ff_hot
       (``make mismatch`` on commit 6eef717, section 3): every one of the
       180 runs gives a figure. Met; the reverse-charge tail of those runs
       is RV2's.
   * - RV4
     - The README's results did not say which figures were extracted.
     - minor
     - The results table names the view and the run of every figure.
     - Read again with this landing.

3. Corners and mismatch
=======================

Each block's shortest bench, and the whole rectifier, ran once outside CI at
the crossings that the specification's ranges allow, with a scratch
configuration of the drawn blocks (the five leaf layouts and the crossing
corners, ``benches/crossings.toml``). Its corners are slow at 85 C and
1.6 V (ss_hot), fast at -20 C and 1.6 V (ff_cold_low), slow at -20 C and
3.3 V (ss_high), passives against transistors: fast at 85 C and 3.3 V with
high resistors and capacitors (ff_rc_high) and slow at -20 C and 1.6 V with
low ones (ss_rc_low), and fast at 85 C and 1.6 V (ff_hot_low, added for
RV5). The offset, cold start, quiescent and rectify rows come from ``make
crossings`` as a whole on commit 4e68683, whose circuits are those of
4900efa, with the offset bench of RS4. The first four rows, of the bias,
converter, switch and driver benches (``signoff sim CONFIG BENCH --corner C
--samples 0``), come from commit e548eb2 and were not rerun, nor run at
ff_hot_low: those four blocks have not changed since, and the comparator,
which has, loads none of those benches. The table is of the comparator
before the dwell hold; ``make crossings`` has not been rerun on the landed
comparator. The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold_low
     - ss_high
     - ff_rc_high
     - ss_rc_low
     - ff_hot_low
   * - Bias start (nA)
     - 99.2
     - 61.1
     - 88.1
     - 91.4
     - 83.7
     - not run
   * - Converter resistance (Ohm)
     - 105.6
     - 69.7
     - 79.9
     - 92.3
     - 79.9
     - not run
   * - Switch resistance (Ohm)
     - 268.9
     - 195.3
     - 134.2
     - 149.3
     - 239.5
     - not run
   * - Gate rise (us)
     - 0.109
     - 0.170
     - 0.291
     - 0.293
     - 0.122
     - not run
   * - Turn-on trip (mV)
     - 117.9
     - 85.4
     - 93.4
     - 115.6
     - 91.7
     - 119.8
   * - Turn-off trip (mV)
     - 4.01
     - 2.03
     - 0.44
     - 2.16
     - 1.32
     - 4.26
   * - Cold start (ms)
     - 1.346
     - 1.343
     - 1.421
     - 1.288
     - 1.422
     - 1.288
   * - Idle current (uA)
     - 0.778
     - 0.465
     - 0.660
     - 0.737
     - 0.635
     - 0.883
   * - Idle current from the on state (uA)
     - 0.778
     - 0.465
     - 0.660
     - 0.737
     - 0.635
     - 0.883
   * - Efficiency, 2.75 V, 20 kOhm (%)
     - 95.09
     - 96.65
     - 96.22
     - 95.74
     - 96.08
     - 95.45
   * - Turn-ons, 2.75 V, 20 kOhm
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Forward share, 2.75 V, 20 kOhm (%)
     - 99.96
     - 99.98
     - 99.98
     - 99.97
     - 99.97
     - 99.95
   * - Efficiency, 2.0 V, 50 kOhm (%)
     - 94.37
     - 96.31
     - 95.76
     - 95.34
     - 95.36
     - 94.47
   * - Settled out, 2.0 V, 50 kOhm (V)
     - 1.751
     - 1.770
     - 1.764
     - 1.759
     - 1.762
     - 1.757
   * - Turn-ons, 2.0 V, 50 kOhm
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Forward share, 2.0 V, 50 kOhm (%)
     - 99.81
     - 99.91
     - 99.90
     - 99.85
     - 99.87
     - 99.78

Every block works at every crossing, and every row holds there. The
turn-off trip is highest fast and hot at 1.6 V (+4.26 mV) and lowest slow
at 3.3 V and -20 C (+0.44 mV). The switch lets go at idle at every
crossing, because the idle current from the on state equals the one after a
buffer ramp, and it carries at least 99.78 % of the forward charge while
its gate is low. At ss_hot, where the trip was highest of the first five
crossings, a 5 kOhm source (``signoff sim
benches/crossings.toml rectify --corner ss_hot --samples 0 --at rsrc=5000``
at both locked points) gives two turn-ons a period, 94.63 % at 2.75 V and
94.34 % at 2.0 V.

The fast, 85 C, 1.6 V crossing (ff_hot_low) had first run on commit
884bba0 with the commands of ``make crossings`` for that corner alone, and
gave the same figures as the column above.

The nominal rectifier at 50 Hz behind 5 kOhm (``signoff sim
signoff/odiode.toml rectify --samples 0 --corner C --at freq=50 --at
rsrc=5000 --at amp=A --at rload=R``, the nominal runs of ``make mismatch``,
on commit 884bba0) turns the switch on twice a period at every corner and
both locked points, with 99.82 to 99.99 % of the forward charge carried
while the gate is low and 94.45 to 95.66 % efficiency. The buffer settles at
1.47 V at 2.0 V and 50 kOhm there, below the specification's range, because
the source is five times the locked one.

With 30 fixed-seed mismatch samples at 50 Hz behind 5 kOhm, 2.75 V, 20 kOhm
(``signoff sim signoff/odiode.toml rectify --samples 30 --seed 0 --corner C
--at freq=50 --at rsrc=5000 --at amp=2.75 --at rload=20000``, the 50 Hz
guard of ``make mismatch``, on commit 884bba0), every sample at ss_cold
turns the switch on twice a period with 99.977 % or more of the forward
charge carried while the gate is low. At ff_hot sample 6 turns it on four
times a period, which is RV5's failing case, and the other 29 twice; every
sample carries 99.927 % or more of the forward charge while the gate is
low, and the efficiency runs from 94.80 to 95.49 %. That guard stays in the
pending list.

The rectify bench ran with 30 fixed-seed mismatch samples of the extracted
blocks at each corner (``make mismatch`` on commit 6eef717, whose circuits
are those of 4900efa, tallied by ``make mismatch-tally``; ``signoff sim
signoff/odiode.toml rectify --samples 30 --seed 0 --corner C --at amp=A --at
rload=R --at rsrc=S``). The following table gives, for the 30 samples at
each point, the runs with two turn-ons a period, the worst reverse charge and
the efficiency from the worst to the best sample. Every sample printed its
figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude, load
     - Source
     - Two turn-ons
     - Worst reverse (%)
     - Efficiency (%)
   * - tt
     - 2.75 V, 20 kOhm
     - 1 kOhm
     - 30 of 30
     - 0.086
     - 95.74 to 96.15
   * - tt
     - 2.0 V, 50 kOhm
     - 1 kOhm
     - 30 of 30
     - 0.102
     - 94.78 to 96.04
   * - tt
     - 2.75 V, 20 kOhm
     - 2.05 kOhm
     - 30 of 30
     - 0.058
     - 95.83 to 96.27
   * - tt
     - 2.0 V, 50 kOhm
     - 2.05 kOhm
     - 30 of 30
     - 0.069
     - 94.91 to 96.23
   * - tt
     - 2.75 V, 20 kOhm
     - 5 kOhm
     - 30 of 30
     - 0.021
     - 95.24 to 95.81
   * - tt
     - 2.0 V, 50 kOhm
     - 5 kOhm
     - 30 of 30
     - 0.039
     - 94.59 to 96.08
   * - ss_cold
     - 2.75 V, 20 kOhm
     - 1 kOhm
     - 30 of 30
     - 0.194
     - 96.13 to 96.47
   * - ss_cold
     - 2.0 V, 50 kOhm
     - 1 kOhm
     - 30 of 30
     - 0.290
     - 95.43 to 96.51
   * - ss_cold
     - 2.75 V, 20 kOhm
     - 2.05 kOhm
     - 30 of 30
     - 0.143
     - 96.17 to 96.54
   * - ss_cold
     - 2.0 V, 50 kOhm
     - 2.05 kOhm
     - 30 of 30
     - 0.249
     - 95.52 to 96.64
   * - ss_cold
     - 2.75 V, 20 kOhm
     - 5 kOhm
     - 30 of 30
     - 0.085
     - 95.41 to 95.89
   * - ss_cold
     - 2.0 V, 50 kOhm
     - 5 kOhm
     - 30 of 30
     - 1.653
     - 94.75 to 96.31
   * - ff_hot
     - 2.75 V, 20 kOhm
     - 1 kOhm
     - 30 of 30
     - 0.016
     - 95.19 to 95.68
   * - ff_hot
     - 2.0 V, 50 kOhm
     - 1 kOhm
     - 30 of 30
     - 0.012
     - 93.69 to 95.19
   * - ff_hot
     - 2.75 V, 20 kOhm
     - 2.05 kOhm
     - 30 of 30
     - 0.009
     - 95.31 to 95.84
   * - ff_hot
     - 2.0 V, 50 kOhm
     - 2.05 kOhm
     - 30 of 30
     - 0.003
     - 93.84 to 95.41
   * - ff_hot
     - 2.75 V, 20 kOhm
     - 5 kOhm
     - 30 of 30
     - 0.001
     - 94.82 to 95.50
   * - ff_hot
     - 2.0 V, 50 kOhm
     - 5 kOhm
     - 30 of 30
     - 0.002
     - 93.51 to 95.31

All 540 runs give two turn-ons a period, so the guard against a second turn-on
(DR3) holds up to a 5 kOhm source at every corner, and the efficiency stays
above the rows' 75 % in every sample.

The light-load points ran with 30 samples at 1 MOhm over eight periods (same
command, ``--at rload=1e6 --at periods=8``, no source resistance given, so
1 kOhm). The following table gives their figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude
     - Runs with figures
     - Turn-ons a period
     - Worst reverse (%)
     - Worst reverse while on (%)
     - Runs over 5 %
   * - tt
     - 2.0 V
     - 30 of 30
     - 1 to 2
     - 0.645
     - 0.580
     - 0
   * - tt
     - 2.75 V
     - 30 of 30
     - 2
     - 2.398
     - 2.307
     - 0
   * - ss_cold
     - 2.0 V
     - 30 of 30
     - 2
     - 2.856
     - 2.796
     - 0
   * - ss_cold
     - 2.75 V
     - 30 of 30
     - 2
     - 7.881
     - 7.784
     - 1
   * - ff_hot
     - 2.0 V
     - 30 of 30
     - 1
     - 0.043
     - 0.004
     - 0
   * - ff_hot
     - 2.75 V
     - 30 of 30
     - 2
     - 0.191
     - 0.133
     - 0

One run of 180, sample 20 at ss_cold and 2.75 V, carries 7.88 % reverse
charge; the next worst at that point is 3.81 %. In that sample the switch
carries 68 uA at turn-on at each peak and stays on until anode is 3.7 mV
below out, 17 us after the current reversed (the sample rerun alone with
anode saved), so its turn-off trip lies in the low tail. That guard stays in
the pending list (RV2 and failure note 16).

The table above is of the comparator before the dwell hold. On the landed
dwell-hold comparator the six 1 MOhm points ran again with the same
commands and seeds in a fresh clone of commit eb176e2 (``signoff sim
signoff/odiode.toml rectify --samples 30 --seed 0 --corner C --at amp=A
--at rload=1e6 --at periods=8``, tallied with ``measure/samples.tcl`` as
``make mismatch-tally`` does). Every run printed its figures and turned the
switch on at most twice a period. At ss_cold and 2.75 V five samples exceed
5 % reverse charge: samples 2, 6, 22, 9 and 10 at 61.21, 57.60, 45.00,
27.97 and 9.32 %, against 0.07 % for the nominal run. The worst of the other
five points is 4.90 % (ss_cold, 2.0 V, sample 2 again); at tt and ff_hot no
run exceeds 0.08 %. The guard fails (RV2, failure note 29).

The offset bench with 30 samples at each corner (same run) gives turn-on trips
of 91.2 to 113.6 mV at tt, 73.4 to 93.7 mV at ss_cold and 112.0 to 136.7 mV
at ff_hot, all below the 150 mV of the offset ramp, and turn-off trips of
-0.76 to +3.70 mV, -1.43 to +3.13 mV and +0.14 to +4.55 mV, with 5, 7 and 0
samples below zero.

4. Findings on the drawn landing
================================

The review of the drawn and extracted rectifier found the faults in the
following table. RV7, RV9 and RV11 belong to later work and are not listed
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 36

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RV5
     - The window between re-firing and reverse charge was thin: at ff_hot,
       2.75 V, 50 Hz behind 5 kOhm a +2 mV trip shift gave four turn-ons a
       half wave, and with the generator as a coil the switch turned on 3
       to 20 times a period.
     - major
     - The comparator keeps each decision for a minimum time. A
       transmission gate passes the decision to a hold node only once the
       minimum on time (71 us at tt) and off time (114 us) have run out,
       and the hold keeps it on a 50 fF capacitor while either runs, so no
       part of it has a second stable state (failure notes 17 to 23). The
       turn-on trip rises to 180 mV at tt, which the plan's section 8
       allows up to about 250 mV, so comparator_turnon's window moves from
       60 to 150 mV to 120 to 250 mV, and the input pair is 31/36.
     - The coil is the rectify bench with an inductance of tcoil times the
       source resistance and cwind across the winding; 32 us and 20 pF
       (32 mH behind 1 kOhm) gave 3 and 6 turn-ons a period at ss_cold and
       ff_hot with the comparator before the dwell hold. With the hold
       drawn, the coil rows turn on twice a period at every corner and both
       points, with 99.43 to 99.95 % of the forward charge through the
       channel, and offset_margin reads +2.21, +0.91 and +3.87 mV at tt,
       ss_cold and ff_hot (``make test`` on commit d7a86a2, SIGNOFF PASS
       on all three configurations). ``make mismatch`` on it, stopped
       after its two 50 Hz points, still gave four turn-ons a period in
       three of 30 samples and six in one at ff_hot, 50 Hz behind 5 kOhm
       (failure note 28), so RV5 stays open there. Its 1 MOhm guards,
       rerun on commit eb176e2, fail at ss_cold, 2.75 V (RV2 and failure
       note 29); ``make crossings`` is not yet rerun on it (section 3 and
       the pending list).
   * - RV6
     - ``make sim CORNER=tt`` failed as the first command in a fresh clone,
       because the bench targets did not build the layout and model.
     - major
     - Every bench target depends on ``layout`` and ``model``.
     - ``make sim CORNER=tt`` as the first command in a fresh clone with an
       empty HOME prints the rectify figures (run with the Makefile of
       commit ed4aecf).
   * - RV8
     - The model's start threshold was fitted as 1.7e-18 V, from a sign
       flip of gate less out/2 at about 1 ns.
     - minor
     - The fit takes the start only once out is above 0.3 V.
     - Fit tests on a ramped out (``tests/fit.test``, fit-start and
       fit-comparator-ramped cases); the model bench at tt gives
       v_start_v = 1.099 V (``signoff sim signoff/odiode.toml model
       --corner tt`` on the tree of commit ed4aecf), and so does the
       datasheet (``make datasheet`` on commit 4e68683).
   * - RV10
     - Below the amplitude range the rectifier can hold the switch on and
       conduct backwards: at tt, 1.2 V, 100 kOhm the start-up hold kept the
       switch on with out near 1.0 V (31.6 % reverse charge), and at
       ss_cold, 1.4 V, 50 kOhm it never turned on (13.4 %).
     - minor
     - The datasheet states the lowest working amplitude of every corner
       and what the rectifier does below it.
     - ``make curves`` (run by ``make datasheet`` in clean clones of
       commits fab399b, d9b43e4 and 64fdc98, with the same figures) searches down from 2.0 V in steps of 0.1 V into
       50 kOhm: the lowest amplitude with two turn-ons a period and at most
       5 % reverse charge is 1.40 V at tt, 1.60 V at ss_cold and 1.20 V at
       ff_hot. One step below, the switch never turns on and 23.95, 31.18
       and 22.11 % of the forward charge flows back, all of it while the
       gate rests low, with out at 1.05, 1.23 and 0.87 V (datasheet,
       section 8). With the dwell hold (``make datasheet`` in a clean clone
       of commit 0e7fb11) the lowest amplitudes are the same; one step
       below, 25.49 and 21.63 % flows back at tt and ff_hot, and at
       ss_cold, 1.5 V the bench gave no figure.

5. Findings on the plan's section 8
===================================

The review of the plan's answer to RV5 found the faults in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 36

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RS1
     - A latch that only forbids a second turn-on turns an early opening
       after turn-on into a lost half wave.
     - critical
     - The comparator has no such latch: its minimum on time lets the
       current build before the turn-off trip is judged (RV5).
     - The forward charge carried while the gate is low is a rectify
       figure (forward_on_pct) with tcltest cases, and ``make mismatch``
       guards it at 95 %. At 50 Hz behind 5 kOhm every nominal run and
       every one of 60 mismatch samples carries 99.8 % or more (section 3).
   * - RS2
     - A coil starts each turn-on from zero current, below any positive
       turn-off trip.
     - major
     - A minimum on time of 71 us at tt (comparator_min_on, 40 to 120 us).
     - The coil rows at every corner and both points (RV5), failure notes
       17 and 25.
   * - RS3
     - The anode level cannot re-arm the comparator, because the coil rings
       it.
     - major
     - No re-arm from the anode: a minimum off time of 114 us at tt
       (comparator_min_off, 60 to 250 us), reset while the switch is on.
     - The coil rows (RV5) and the dwell_cap fault of the blocks, which a
       timer capacitor drawn too small fails on comparator_min_off.
   * - RS4
     - The offset bench and the model's trip fit started where a latched
       comparator can rest in either state.
     - minor
     - Every ramp starts from a defined state: the anode rests 300 mV below
       out with cmp and gate set off, and the top is held 0.5 ms before the
       falling ramp, which now reaches 500 mV.
     - The offset rows at every corner and the model rows in CI; tcltest
       offset-rest cases.

6. Not checked
==============

The reviewers did not check the coil's inductive kick at turn-off, the delay
at ss, -20 C in detail or the model's error. The model's error is now the
row model_agreement and its companions of the sign-off, and the delay at
ss_cold is the DR7 figure; the inductive kick is simulated with the coil
of RV5 and handled by the minimum off time. Wire resistance is not extracted, so
the drawn converter, switch and their straps are simulated with their
capacitance only.
