=================
odiode failures
=================

Each note gives a design failure met while the rectifier was brought up, its
cause and its fix. Figures name the run that showed them.

1. Cold start dropping out at ss_cold
=====================================

The first whole-rectifier cold start at ss_cold printed a start time of
57.5 ms with ten gate pulses in the last period, and the rectify bench at tt
counted three turn-ons a period (``signoff sim signoff/odiode.toml coldstart
--corner ss_cold`` and ``rectify --corner tt``, before Gear was set). The
switch gate and the anode alternated in sign from one time step to the next,
which is the ringing of trapezoidal integration. The gate was thrown to
-0.7 V and 2.9 V, the switch stayed on into reverse conduction and the buffer
lost up to 0.35 V. Every run now integrates with Gear (``[spice] options`` in
the sign-off configuration), after which the same benches give 1.42 ms and two
turn-ons a period.

2. Bias not starting at ss, -20 C
=================================

Without a hold capacitor on the start-up node, the bias did not start at ss,
-20 C on a 10 ms ramp to 1.6 V, because the injector's gate was coupled up to
out with the ramp and the injector never conducted. A 200 fF MIM capacitor
(``xhold``) now keeps the node low while out ramps, and the bias starts at
every corner with the default gmin and with gmin lowered to 1 fS.

3. Bias started by its own wire load
====================================

With the estimated wire load of ``vbp`` returned to vss, the displacement
current of the buffer ramp through the PMOS diode started the loop at ff,
85 C even with the start-up leg open, so the bias bench could not tell a
working leg from a broken one. The line is drawn between shields on out, so
its load now returns to out. The layout must keep that shield.

4. Bias current above its range
===============================

With 1,000 squares of res_high_po and a device ratio of 2, the branch current
was 117 nA at tt, above the 50 to 100 nA of the plan, because the unit devices
sit in moderate inversion. The resistor is 1,200 squares (six segments of
200), which gives 91.7 nA at tt, 56.9 nA at ss_cold and 132.5 nA at ff_hot
(``signoff sim signoff/odiode.toml bias`` at each corner).

5. Comparator offset spread
===========================

With sinks of two bias units (16 um2 a side), 30 mismatch samples at tt gave a
turn-off trip sigma of 3.12 mV, over the 2.5 mV that keeps the trip below
+2.5 mV at +3 sigma. Each side now sinks through four strings of two units in
series (64 um2 a side at the same current), which gives 1.98 mV.

6. Turn-off trip moves with the buffer
======================================

The turn-off trip was -4.5 mV at ss_cold, -9.2 mV at tt and -12.4 mV at ff_hot
(``signoff sim signoff/odiode.toml offset --samples 0`` at each corner),
against a nominal -5 mV. The NMOS gain stage tripped about one threshold
above vss while the common-gate node followed out, and the common-gate gain
of about 350 referred that to the input as a few mV per volt of buffer. The
gain stage is now a PMOS from out, which trips with sense near the diode's
own drain, so both input devices see the same drain voltage. With equal
input widths the trip then sits within 0.1 mV of zero and moves by 0.1 mV
from a 1.6 V to a 3.3 V buffer at tt (offset bench with ``--at vdd=...``).

7. Switch left on at idle
=========================

The negative turn-off trip held the switch on at idle while the idle
converter drained the buffer through it: 1.50 uA at ss_cold, and 21.7 uA at
tt with a 1.6 V buffer. At light load the same trip let the switch conduct
backwards after each peak, 4.5 to 9.1 % of forward charge at 200 kOhm and
28 to 32 % at 1 MOhm. The anode side of the input pair is now 33/36 as wide
as the out side, which places the turn-off trip about 1 mV above zero
(+1.17 mV at tt, +0.98 mV at ss_cold, +1.93 mV at ff_hot), so the switch
opens before its current reverses. The pair grew from 72 to 288 um2 a
device, which brings the offset sigma from 2.0 to 1.3 mV (30 samples at tt),
so that the anode jump after turn-off stays below the turn-on trip over the
mismatch spread. From the on state the idle current is now at most 0.67 uA
over every corner, 1.6 to 3.3 V and -20 to 85 C (row
``idle_current_on_state``).

8. Second turn-on from a half-made decision
===========================================

With the PMOS gain stage alone, rectify at tt, 2.75 V, 20 kOhm counted three
turn-ons a period. Its one-unit load pulls the stage output down slowly, and
the output inverters flipped while that node was still near their threshold.
The switch then closed, the anode fell by 80 mV within 0.1 us, and the
half-made decision flipped back for 0.15 us before the switch closed again.
Moving the hysteresis switch to the stage output left a similar race. The
stage output now feeds two inverters, and an NMOS driven by the first
inverter latches the stage output low once that inverter moves, so the
anode drop at turn-on can no longer reach the decision. The rectify bench
then counts two turn-ons a period at every corner and both amplitudes.

9. No pulse in the last period of a cold start
==============================================

With the turn-off trip above zero, no reverse current drains an unloaded
buffer, and after the cold start the switch fires only every 15 ms or so to
make up the quiescent current. The cold start reduction asked for a gate
pulse in the last 5.95 ms period and printed no start time at tt and
ss_cold, although out stayed above 1.6 V from 1.4 ms on. It now asks for a
pulse in the last eight periods (47.6 ms), which still refuses a rectifier
whose active diode never works.

10. Second turn-on from the sense line's neighbour
==================================================

With the drawn comparator, 30 mismatch samples of the rectify bench at
ss_cold, 2.75 V, 20 kOhm and a 1 kOhm source counted three turn-ons a period
in 3 samples, and 1 sample did so at tt (``signoff sim
signoff/odiode.toml rectify --samples 30 --at rsrc=1000``). The schematic
gave two in all 31 samples. In the first layout the met1 line of the gain
stage output ran beside the sense line for 17 um, 3.0 fF of coupling on a
33 fF node. When the latch pulls the gain stage output down by 2.2 V at
turn-on, that kicks sense down by about 0.2 V, close to the gain stage's own
trip, just as the anode drops. The vertical lines now run level, cmp, rise,
sense, so sense sits between rise, which moves the other way at each edge,
and the vss ring. The coupling to the gain stage output fell to 1.3 fF, and
the same 31 samples count two turn-ons at ss_cold, tt and ff_hot.

11. Re-firing at a 5 kOhm source
=================================

With the turn-off trip about 1 mV above zero, 30 mismatch samples of the
drawn rectifier at a 5 kOhm source gave more than two turn-ons a period in
one sample at tt (3 turn-ons) and in one sample at each amplitude at ff_hot
(6 and 4), while the 1 kOhm and 2.05 kOhm sources gave two in every sample
at every corner (``signoff sim signoff/odiode.toml rectify --samples 30 --at
rsrc=5000``). At 5 kOhm the anode moves by 37 times the switch drop when the
switch closes or opens, so a sample whose turn-off trip sits 3 to 4 mV above
zero turns off again right after turn-on, where the current is still small,
or on again right after turn-off, where the anode jumps above the turn-on
trip. Three attempts to hold each new state for 30 to 50 us were made and
withdrawn. Each added 0.9 pF gate capacitors, charged while the switch was in
the other state and run down by 0.4 of a bias unit, that clamped the gain
stage output after turn-on and the sense node after turn-off.

- Timers charged and cleared by rise. In the quiescent bench at ff, -20 C
  and 2.75 V, started with the switch forced on, the on-side clamp and the
  gain stage settled halfway (level at 1.0 V, rise at 1.7 V), which kept the
  timer charged, so the switch stayed on and drew 3.2 mA through the idle
  converter.
- The on-side timer run from a third inverter. The quiescent point let go
  (0.43 uA), and with the nominal trip moved to +6.2 mV at tt and +8.0 mV at
  ff_hot on a copy, the schematic rectifier kept two turn-ons a period at
  5 kOhm where it had 6 and 14 without timers. On the drawn comparator, one
  of 31 samples at ss_cold, 2.75 V, 1 kOhm lost a whole half wave: cmp rested
  at 1.0 V while the comparator tried to turn on, which charged the off-side
  timer and clamped sense.
- The off-side timer run from a fourth inverter, tried on the extracted
  comparator netlist edited to match. The 1 kOhm source gave two turn-ons in
  all samples at every corner, but at 5 kOhm two samples at ss_cold, 2.75 V
  and one at ff_hot, 2.0 V gave no figure, with the switch turning on only
  after the body diode had conducted.

The comparator went back to the circuit without timers. The re-firing was
fixed by the comparator of failure note 15, with twice the sink strings and
twelve hysteresis units, which gives two turn-ons a period in all 540
mismatch runs up to 5 kOhm (``make mismatch`` on commit 6eef717).

12. A turn-on lost to a long time step
======================================

The rectify bench took steps of up to 2 us. At ss_cold, 2.75 V, 20 kOhm and
a 1 kOhm source, one mismatch sample turned off 0.65 us after a turn-on and
stayed off for the rest of that half wave, so out drifted by 0.63 mV and the
run gave no figure. The same run with steps of at most 1 us, 0.5 us or
0.2 us turned on once a half wave, so the solver had landed the latched
comparator in the wrong state across the step. The bench now takes steps of
at most 1 us in every run.

13. Model channels too resistive at the operating drive
========================================================

The model's first channel law was a conductance linear in the smoothed gate
drive. Fitted to the extracted converter and switch over 1.2 to 3.3 V of
drive, it missed the resistance by up to 17 % and gave 31.4 Ohm for the
converter NMOS at 2.2 V where the fixture read 28.4 Ohm at 2.3 V, because
the channels' mobility falls with gate drive (``signoff sim
signoff/odiode.toml model --corner tt`` on the tree before commit 4ccb6a3).
The law now divides by 1 + theta times the overdrive, and the worst miss of the
three fits is 0.4 %.

14. Model with no operating point on a floating input
======================================================

With one sink string of the comparator left out, the model's rectify runs
stopped at the operating point with a singular matrix at inn, and the sensor
burst at 2.75 V and 500 Hz stopped at 42 ms with a time step too small at
the generator. While all four converter channels are off, nothing but a
1 pS leak held the floating input. Each channel now keeps a 1 nS leak and
each converter node 1 pF to vss, which moves the model's efficiency at the
locked point by less than 0.01 points.

15. Light-load reverse charge and re-firing under mismatch
==========================================================

On the extracted blocks with 30 fixed-seed samples, 2 of 62 runs at ss_cold
and a 1 MOhm load gave more than 5 % reverse charge (5.03 % at 2.0 V, 13.7 %
at 2.75 V), and 4 of 124 runs at a 5 kOhm source turned the switch on three
or four times a period (ss_cold and ff_hot, both amplitudes). The same runs
on the schematic gave neither. A switch that opens with current still
flowing lifts the anode by that current times the source resistance, so at
5 kOhm a turn-off trip above about 3.5 mV fires the switch again, while a
trip below zero lets charge flow back at light load. With a trip sigma of
1.2 to 1.4 mV that window is less than four sigma wide. Three attempts were
run as edited copies of the extracted comparator netlist, each at the six
failing points and with the offset bench at ss_cold and ff_hot (30 samples
each):

- Every sink, hysteresis and level-load unit at twice its width. Both
  guards held at all six points (worst reverse charge 2.78 %, at most two
  turn-ons), but the turn-on trip at ff_hot rose to 124 to 147 mV and 3 of
  30 offset samples there turned on above the offset bench's ramp.
- The anode half of the input pair narrowed from 33 to 31.6 um, which moves
  the turn-off trip up by about 1.5 mV. The 1 MOhm tail shrank to one run
  (5.31 %), and the 5 kOhm source re-fired in 14 runs, with up to 11
  turn-ons a period.
- Both changes and two more hysteresis units. Reverse charge stayed under
  1.1 %, and the 5 kOhm source re-fired in 2 runs at ff_hot (6 and 8
  turn-ons), with the turn-on trip at ss_cold up to 131 mV.

The first attempt was the lead. A fourth trial netlist, the doubled units
with ten hysteresis units, brought the ff_hot turn-on trip to 102 to 124 mV
but let one of 30 samples at ff_hot, 2.0 V and 5 kOhm turn on seven times a
period. The comparator was then redrawn on commit 4900efa with sinks of
eight strings a side (128 um2) and twelve hysteresis units: turn-on trips of
84.7, 103.6 and 125.7 mV at ss_cold, tt and ff_hot, 73 to 137 mV over 30
samples at each corner. ``make mismatch`` on commit 6eef717 gives two
turn-ons a period in all 540 runs up to 5 kOhm, which closes the re-firing,
and 179 of 180 runs at 1 MOhm under 5 % reverse charge; the one left is
failure note 16.

16. One light-load sample over 5 % reverse charge (open)
=========================================================

With the comparator of failure note 15, sample 20 of 30 at ss_cold, 2.75 V
and 1 MOhm carries 7.88 % reverse charge (``make mismatch`` on commit
6eef717); the next worst of the 180 light-load runs is 3.81 %. Rerun alone
with anode saved, the switch stays on until anode is 3.7 mV below out, 17 us
after the current reversed: the turn-off trip of that sample lies in the low
tail, where at 1 MOhm the late turn-off returns a large part of the little
charge that a peak delivers. Raising the trip moves the tail up but lets the
5 kOhm source fire again at ff_hot, where the trip is highest. Three trial
netlists of the extracted comparator, each run with the same 30 seeds at the
failing point and at ff_hot, 5 kOhm, moved the trip by narrowing the anode
half of the input pair:

- Fingers of 8.125 um in place of 8.25 um (trip +0.74 mV at ss_cold, +0.91 mV
  at ff_hot): sample 20 at 5.25 %, and every other point run held: ff_hot and
  ss_cold at 5 kOhm at both amplitudes, ss_cold at 2.0 V and tt at 2.75 V
  at 1 MOhm.
- Fingers of 8.05 um (+1.16 and +1.69 mV): sample 20 at 3.81 %, but one of
  30 samples at ff_hot, 2.75 V, 5 kOhm turns on three times a period.
- Fingers of 8.0 um (+1.46 and +2.11 mV): sample 20 at 3.06 %, and two of the
  first six samples at ff_hot, 2.75 V, 5 kOhm turn on four times.

So at this offset spread the window between the two guards is too narrow to
hold both with margin. A fourth trial doubled the input pair, which cut the
offset sigma from 1.22 to 1.01 mV, but moved the ss_cold trip down to
0.68 mV mean and slowed the comparator: four of 30 samples at ss_cold,
2.75 V, 1 MOhm exceeded 5 % (worst 8.50 %) and turned on three times a
period. A larger pair with its ratio and sink current set again is the next
step; it is not drawn, so the guard stays in the pending list with its best
figure, 7.88 % in one run of 180, and the comparator keeps its 8.25 um
fingers.

17. Repeated turn-ons behind a coil
===================================

With the generator modelled as a coil (32 mH behind 1 kOhm, the rectify
bench with ``--at tcoil=32e-6``), the drawn comparator of commit 2fd3323 at
2.75 V and 20 kOhm turned the switch on 3 times a period at ss_cold and 6
times at ff_hot, and 2 at tt; 100 mH behind 1 kOhm gave 5 at tt (``signoff
sim signoff/odiode.toml rectify --corner C --at amp=2.75 --at rload=20000
--at tcoil=...``, steps of at most 1 us, with the bench of commit ed4aecf).
At turn-on the coil's current starts from zero, so the switch drop stays
below the turn-off trip and the switch opened again 4 to 9 us after each
turn-on; the current that the coil had built by then kicked the anode above
the turn-on trip at once. At each turn-off the same kick fired it again.
A comparator that keeps each state for a minimum time, 48 to 73 us on and
78 to 118 us off (ff_hot to ss_cold, dwell bench of the scratch schematic),
lets the coil's current build before the turn-off trip is judged and
ignores the ring after turn-off; both times run out by themselves, so at DC
the switch follows the comparator's decision. It was drawn, and extracted
it turns on twice a period behind the coil at every corner and both locked
points. It was landed at commit 0e7fb11 with the hold of note 23 and the
coil rows of note 25.

18. A dwell latch left halfway
==============================

The first dwell latch was a C-element of the decision and a timer output,
with a weak keeper. In the dwell bench at tt a decision that flipped while
the timer blocked shared the charge of the stack's middle node onto the
latch and turned the switch on after 4.7 us of a 105 us minimum off time.
With the timer input next to the latch node, the slow timer ramp at the
PMOS stack then left the latch at 1.17 V, and with a stronger stack a fast
decision edge coupled into it in one time step, so that behind a coil at tt
the switch opened 10 us after turn-on (scratch runs of the schematic
comparator). The latch is now two static NAND gates, and each timer output
is squared by a long inverter and two short ones. A second fault was met in
the whole rectifier at tt, 2.75 V, 1 MOhm: at turn-off the reset refilled
the on timer within a nanosecond, which released the reset before the
latch had flipped, and the latch rested at 1.08 V with the switch on while
3 mA flowed back into the generator. The two timer pull-ups are now long
(l = 4 um), so a set or reset stays asserted about 0.1 us, far longer than
the latch takes to flip.

19. A coil run landing the converter in a false state
=====================================================

Behind the coil at ff_hot, 2.75 V, 20 kOhm, the solver took one step of
0.38 us across a turn-on and landed with both generator terminals at
0.89 V, the converter's PMOS pair both conducting and the buffer driving
1.8 mA back into the coil. The same run with steps of at most 0.1 us turned
on twice a period with 99.95 % of the forward charge through the channel,
but after the dwell timers' pull-ups were lengthened (failure note 18) it
landed there again at 0.1 us, and gave two turn-ons and 99.89 % at 0.05 us.
This is a step across a latch edge, as in failure note 12, made worse by
the coil, whose current leaves the terminals' common level free at that
instant. The coil runs take steps of at most 0.05 us (``tmax``).

20. A turn-on lost across a 0.4 us step
=======================================

With the dwell latch, the rectify bench at ff_hot, 2.75 V, 200 kOhm gave no
figure: in one of the eight measured periods the solver stepped 0.39 us
across a turn-on and ended the step with the latch at 1.08 V, so the switch
opened again after 1 us and fired a third time, and an earlier settling run
that did the same left the preset search with a false bracket (scratch run
of the schematic comparator with the drawn other blocks). With steps of at
most 0.5 us or 0.25 us the same point gives two turn-ons a period and
88.7 % efficiency. The rectify bench takes its longest step as the
parameter tmax, which stays 1 us for the landed comparator.

21. Turn-off trip less three sigma below zero
=============================================

The turn-off trip must stay above zero over the mismatch spread, so that no
part lets the current reverse at light load, while k times it, the anode
jump after turn-off at 5 kOhm (k about 31 at ff_hot), must stay below the
turn-on trip, or, with the dwell latch, fall below it within the minimum off
time. The trip rises from ss_cold to ff_hot by a factor of about 1.7. Four
pair ratios were run with 30 fixed-seed samples of the offset bench:

- 33/36 (the landed drawing of commit 4900efa, ``make mismatch`` on commit
  6eef717): trips of -0.76 to +3.70 mV at tt, -1.43 to +3.13 mV at
  ss_cold and +0.14 to +4.55 mV at ff_hot, with 5, 7 and 0 samples below
  zero.
- 31.5/36 (the dwell-latch comparator, scratch runs of the schematic): mean
  less three sigma -0.53 mV at tt, -1.35 mV at ss_cold (mean 3.30, sigma
  1.55) and +0.97 mV at ff_hot (mean 5.82, sigma 1.62). Drawn and
  extracted (branch dwell-latch), the sigma is smaller: +0.98 mV at tt and
  -0.014 mV at ss_cold (mean 3.48, sigma 1.16).
- 30/36 (scratch copy of the schematic): +0.82 mV at ss_cold (mean 5.52,
  sigma 1.57), but at ff_hot the mean rose to 9.15 mV (29 samples), which
  puts the anode jump at 5 kOhm near 280 mV, and one sample did not turn
  off on the falling ramp at all.
- 31/36, drawn and extracted with the dwell latch: +1.90 mV at tt (mean
  5.50, sigma 1.20), +0.78 mV at ss_cold (mean 4.26, sigma 1.16) and
  +3.63 mV at ff_hot (mean 7.17, sigma 1.18); the nominal rectifier at
  ff_hot, 50 Hz behind 5 kOhm, 2.75 V still turns on twice a period with
  99.88 % of the forward charge through the channel. The sign-off's
  offset_margin row at all three corners passed on that drawing (note 23).

So 31/36 meets the margin at every corner. With the dwell hold of note 23
drawn, offset_margin reads +2.21, +0.91 and +3.87 mV at tt, ss_cold and
ff_hot (``make test`` on commit d7a86a2), and the pair is landed at 31/36
with it.

(Runs of this note: ``signoff sim signoff/odiode.toml offset --corner C
--samples 30 --seed 0`` and ``rectify --corner ff_hot --at freq=50 --at
rsrc=5000 --at amp=2.75 --at rload=20000`` on scratch copies of the
dwell-latch tree.)

22. An operating point resting the dwell latch halfway
======================================================

The dwell-latch comparator of notes 17 to 21 was drawn (3,111.8 um2, DRC
and LVS clean in the block and top configurations) and its extracted blocks
were run through every row of the rectifier (``signoff run
signoff/odiode.toml --only spec`` on the work tree of branch dwell-latch,
commit 725d18e). Of 30 row items 18 passed, and these failed, all of which
had held with the schematic comparator and the other blocks drawn:

- idle_current_on_state: 92.5 uA at tt, 85 C, 1.6 V, where the switch,
  forced on, stayed on at idle;
- efficiency_low_amplitude and the other rows at ss_cold, 2.0 V, 50 kOhm,
  and light_load_reverse at ss_cold, 2.0 V, 200 kOhm, which printed no
  figure because out drifted over the measured period;
- the coil rows at tt, which printed no figure for the same reason.

The quiescent deck of that run, rerun with the latch's nodes printed,
showed the cause. The benches set the comparator's state at the operating
point through cmp and gate, but cmp is an inverter after the latch, and the
operating point, solved in the sign-off's compatibility mode, put the two
NAND gates at their balance point, state at 0.75 V. There the minimum-on
timer stays half charged, so neither set nor reset can act, and the latch
rests there for good: cmp sat at 0.69 V, the driver held the gate at 0 V,
and the switch stayed on while 92 uA left the buffer. Outside that mode the
same deck found the off state. In the rectify runs the same rest at some
presets gave a first period unlike the settled ones, so the settling search
lost its bracket (at ss_cold, 2.0 V, 50 kOhm it moved +1.7 mV at a preset
of 1.71999 V and -2.5 mV at 1.72 V, over and over for 16 runs). On branch
dwell-latch every bench that sets the comparator at the operating point now
sets the latch's two nodes, state and stateb, as well. Rerun on that tree,
the quiescent deck gives 0.745 uA at tt, 85 C, 1.6 V with the switch let
go, and the rectify point at ss_cold, 2.0 V, 50 kOhm settles in seven runs
at 95.62 % with two turn-ons a period (``signoff sim`` of each bench at
that corner and point).

23. A latch flipped in one step, with set and reset idle
========================================================

With note 22 mended, the coil rows at 2.75 V and 20 kOhm still printed no
figure at tt and ss_cold (``signoff run signoff/odiode.toml --only spec`` on
the tree of branch dwell-latch with that fix; the other 27 of 30 items
passed, the four other coil points with two turn-ons a period). Rerun from
the settled preset at tt with the latch nodes printed, one of eight half
waves turned the switch on 96 us after its turn-off, with the anode 0.73 V
below out: in one step of 4.8 ns, just as the minimum-off timer ran out,
the latch went from off to on while set and reset were both idle (setn and
resetn at 2.22 V before and after, rise at 0 V), and for the 62 us of its
minimum on time up to 0.74 mA flowed back into the coil. Nothing in the
circuit drives that flip; the solver lands in the latch's other stable
state while the timer's squaring inverters switch.

The same fault was met wherever a minimum-off timer ran out with the
decision off, and it moves with every change of the solver's settings:

- 16 periods behind the coil from the settled preset at tt (32 ms, steps
  of at most 0.05 us): 35 turn-ons with the default step control, 33 with a
  hundred times finer charge tolerance, 33 with a relative tolerance of
  1e-4 and 32, two a period, with the truncation-error factor at 1 instead
  of 7 (549, 570, 586 and 547 s).
- A stress deck of the extracted comparator alone (the 31.5/36 drawing,
  100 pulses, each followed by a minimum off time that runs out with the
  anode 12 mV above out, steps of at most 0.5 us): at ss_cold no false turn-on with the
  default control, 10 with the truncation-error factor at 1, none with it
  and a relative tolerance of 1e-4 or with steps of at most 0.1 us; at tt
  and ff_hot none. The schematic comparator gave none, and a schematic
  variant whose timers force the latch once both have run out gave 8.
- 50 Hz behind 5 kOhm at ss_cold, 2.75 V (nominal, steps of at most
  0.5 us, truncation-error factor 1): a third turn-on 127 us after a
  turn-off, at the end of the minimum off time.
- The whole sign-off of the rectifier with the truncation-error factor at 1
  in every bench and the pair at 31/36 (``make test`` on the dwell-latch
  tree, commit da7427b): every coil row, the offset margin at all three
  corners and the new timer_string fault passed, but 16 of 29 items failed:
  tt, 2.75 V, 20 kOhm and ss_cold, 2.0 V, 50 kOhm printed no figure because
  out drifted, light load at tt, 2.75 V, 200 kOhm did the same, the model
  bench's transistor run drifted 0.3 mV, so its four rows and the
  sink_string fault that they catch had no figure, and
  restart_after_decay took 24.4 ms at ss_cold.

A tighter tolerance only moves the flips, so the design must leave the
solver no second state to land in while a timer's output switches, or
keep the switching edges inside steps that the control resolves. One hold
with no second state would pass the decision through a switch that the
timers open only once both have run out, and keep it on a capacitor while
either runs; at rest the switch follows the decision, as now. Its
schematic (branch dwell-latch, commit a48aec0, not drawn) gave no false
turn-on in the stress deck at ss_cold with either truncation-error factor,
minimum times of 66 and 107 us and trips of 179.5 and 5.5 mV at tt, and
0.745 uA with the switch let go at tt, 85 C, 1.6 V (``signoff sim`` of the
dwell, trip and quiescent benches with the comparator as schematic and the
other blocks drawn). Behind the coil at tt, though, one settling period from
a preset of 2.21683 V still moved out by +1.85 mV where its neighbours moved
0.05 mV, with turn-ons at the same instants: 1.9 us after the first
turn-on, in one step of 20 ns, the converter swapped the generator's
terminals (inp from 2.22 to 0 V, inn from 0 to 2.19 V) while the coil
carried 14 uA, and the coil, now driven the wrong way, built up to 2.3 mA,
0.20 uC in that half wave against 0.11 uC. A coil at so low a current does
not pin the terminals, so the cross-coupled converter has two states there
as well, and the solver lands in the other one, as in note 19. That is
resolved in note 25.

The hold is drawn (commit 5ca2315, the comparator's area unchanged at
3,111.8 um2). With the coil rows of note 25, ``make test`` on commit
d7a86a2 met every row at every corner, the coil rows included, and gave
SIGNOFF PASS on all three configurations in 14 min 5 s. The dwell hold is
landed.

24. A model switch left half on at light load
=============================================

At 1 MOhm, tt, 2.75 V over eight periods the model gave 77.10 % against
74.56 % on the transistors (+2.54 points, model bench of ``signoff sim
signoff/odiode.toml model --corner tt`` on 5ecfa1d), and 92.54 % against
92.96 % at 200 kOhm. Its gate never fell below 1.62 V at 1 MOhm and 1.34 V at
200 kOhm (the transistors' went to 0 V), so it counted no turn-on. The model
read the switch state back from the gate and moved its trip with it, so
at a small current the switch, half on, held the sense voltage on a trip
halfway between the turn-on and turn-off trips, as a linear regulator. Given
a state of its own that sets its trip and settles in 20 ns, the model turns
on fully and gives 78.88 % at 1 MOhm (+4.32 points) and 94.11 % at 200 kOhm.

That left the comparator's own loss near its trips, which the loss bench
showed at 1 MOhm (``signoff sim signoff/odiode.toml loss --corner tt --at
rload=1000000 --at periods=8``): the comparator and driver took 2.02 uW
against 1.36 uW at rest. The comparator ramps at 2.75 V show where: while
off, its input draws from anode a current that grows by e for every 60 mV
that anode rises towards out (0.32 uA at anode equal to out), and while on,
its decision stage draws from out up to 26 uA over the last 3 mV before the
turn-off trip, growing as the square of the distance below about 5.3 mV.
Both are now in the model, fitted on the slow ramps, and the model bench
gives +0.64 points at 1 MOhm and +0.45 at 200 kOhm. Both currents are
losses of the circuit as well as of the model: at 1 MOhm the comparator and
driver take 0.66 uW more than at rest, 6.6 % of the 9.97 uW input.

25. A coil leaving the generator's terminals free
=================================================

With the dwell hold drawn (commit 5ca2315), the coil bench at tt, 2.75 V,
20 kOhm still gave two settling periods of sixteen in its preset search
that moved out by +1.88 and +1.83 mV where the others moved -0.05 mV
(``signoff sim signoff/odiode.toml coil --corner tt --at periods=8`` with
the coil row's other values), as the schematic hold had done in a run of
the same bench. One such period of the schematic run, rerun alone from its
preset of 2.21683 V, showed the cause. 1.9 us after a turn-on, with the
coil carrying 14 uA, the decision fell within the minimum on time, as it
must while the coil current is still small. In that same step of about
30 ns the converter swapped the terminals, inp going from 2.22 to 0 V and
inn from 0 to 2.21 V. The coil, then driven the wrong way, built up to
2.3 mA. Nothing in the bench held the terminals' difference, since a few
uA of coil current cannot, and the terminals' own capacitance is a few pF,
so the solver landed the cross-coupled converter in its other state.

A real coil has tens of pF across its winding. With 20 pF there (the
rectify deck's cwind), six runs of the coil bench at tt, ss_cold and ff_hot
at both coil points, each with eight measured periods (``signoff sim
signoff/odiode.toml coil --at periods=8 --at cwind=20e-12`` with the rows'
other values), had no settling period that jumped, and every measured
period turned on twice, with at least 99.43 % of the forward charge through
the channel. The six runs again with steps of at most 0.1 us instead of
0.05 us gave the same turn-ons and forward shares and no settling jump, so
the coil rows now take 20 pF and 0.1 us, which halves their run time.

26. A light-load model check decided by which half waves turn on
================================================================

With the dwell hold the model bench gave -5.22 points at 1 MOhm over eight
periods (model 63.87 %, transistors 69.09 %, ``make test`` on the tree of
commit 8d433af with the coil rows of note 25). At that load out settles
where the top of the half wave just reaches the 179 mV turn-on trip, so
the switch turns on in only some half waves, five times in the eight
periods on the transistors and four on the model, and each turn-on moves
an eight-period figure by about a point. Over 32 periods the transistors
turned on 19 times (67.60 %) and the model 18 times (68.42 %), +0.82
points.

The comparator's input current, which the anode draws near the top of
every half wave, sets much of that figure too. The exponential fitted up
to 10 mV below the turn-on trip missed the 2.75 V ramp of that run by up to
19 % between 100 mV below out and 123 mV above it, and a channel going from
weak to strong inversion, ia_sense * ln(1 + exp((v - knee) / (2 slope)))^2,
by 2.9 % (an offline check of both laws on that ramp). The model now takes
that law, and the model bench's 1 MOhm point takes 32 periods. It gives
+0.82 points there and +0.89 at 200 kOhm (``signoff sim
signoff/odiode.toml model --corner tt`` on commit afff8e2).

On the comparator before the dwell hold, the same 32 periods give +1.21
points with the exponential law and +1.46 with the inversion law
(transistors 73.56 % with 46 turn-ons, against 74.56 % over eight periods),
where its row over eight periods read +0.64 points. That comparator's
model row stood on eight periods only.

27. A restart at tt that hovers at the 1.6 V floor (open)
=========================================================

With the dwell hold landed, ``make restart`` at tt (``signoff sim
signoff/odiode.toml restart --corner tt`` in a fresh clone of commit
2e8cfbb) printed 29.35 ms, against the 20 ms of restart_after_decay, a row
taken at ss_cold alone, where it reads 2.35 ms. The switch fires twice a
period from the first millisecond. The restart bench holds a 100 nF buffer
at 2.0 V peak behind 1 kOhm into 50 kOhm, so out droops some 0.26 V
between turn-ons, and with the turn-on trip raised to 180 mV its peak
settles at 1.86 V instead of about 1.94 V. Its lowest point each period
then sits at 1.597 to 1.60 V, and the start time, the first time out stays
above 1.6 V for a period, is set by where that ripple falls. The trip is
what holds the coil and the 5 kOhm source (note 21), so the restart at tt
stays open in the pending list.

28. Re-firing at 50 Hz behind 5 kOhm under mismatch at ff_hot (open)
====================================================================

``make mismatch`` on the landed dwell-hold comparator (a clean clone of
commit 8d433af, the same circuit, stopped after its two 50 Hz points)
gave at ff_hot, 2.75 V, 50 Hz behind 5 kOhm: 25 of 30 samples with two
turn-ons a period, three with four, one with six, and one whose out
drifted 0.33 mV a period, so that it gave no figure. Every figure kept at
least 99.82 % of the forward charge through the channel, so the extra
turn-ons cost little charge. At ss_cold the nominal run and the 23 samples
that finished turned on twice with at least 99.93 %; the other seven timed
out at the bench's 30-minute limit while the run was paused for the
sign-off's own runs, which says nothing of the circuit. The comparator
before the dwell hold gave one sample of 30 with four turn-ons at ff_hot.
At 50 Hz behind 5 kOhm the current falls slowly, and the anode jump after
turn-off, k times the turn-off trip with k near 31, outlasts the 85 us
minimum off time of ff_hot; a sample whose turn-off trip is high then
jumps above its turn-on trip once the off time runs out. A longer off
time at ff_hot or a lower k (a wider switch) must close the window; that
is the next step, and the guard stays in the pending list.

29. Light-load reverse charge under mismatch at ss_cold (open)
===============================================================

The 1 MOhm guards of ``make mismatch`` ran on the landed dwell-hold
comparator in a fresh clone of commit eb176e2 (``signoff sim
signoff/odiode.toml rectify --samples 30 --seed 0 --corner C --at amp=A
--at rload=1e6 --at periods=8`` at the three corners and both amplitudes).
At ss_cold and 2.75 V, 5 of 30 samples return more than 5 % of their
forward charge: samples 2, 6, 22, 9 and 10 at 61.21, 57.60, 45.00, 27.97
and 9.32 %, against 0.07 % for the nominal run; almost all of it flows
while the gate is low. The same samples 2 and 6 give 4.90 and 2.05 % at
2.0 V, and at tt and ff_hot no run exceeds 0.08 %. Every run turns on at
most twice a period. The comparator before the dwell hold gave 7.88 % in
one run of 180 (note 16).

In sample 2 at 2.75 V the switch turns on at the peak with 125 uA, the
current reverses 103 us later, and the switch stays on for 61 us more, until
anode is 33 mV below out; that half wave delivers 8.5 nC and returns 5.3 nC
(read from the sample's rectify.dat over its last period). The offset
bench with the same 30 seeds at ss_cold (``signoff sim signoff/odiode.toml
offset --corner ss_cold --samples 30 --seed 0``, same clone) puts the
turn-off trips of samples 2, 6, 22, 9 and 10 at +6.16, +4.15, +7.03,
+4.01 and +2.94 mV, all above zero and within the 2.86 to 7.20 mV of the
30 samples. So on a slow ramp these samples turn off before the current
reverses, and the late turn-off at 1 MOhm comes from the way the light-load
crossing is driven, not from a static offset. That mechanism has not been
found. The guard stays in the pending list.
