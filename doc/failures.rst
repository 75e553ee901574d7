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

6. Turn-off trip moves with the buffer (open)
=============================================

The turn-off trip is -4.5 mV at ss_cold, -9.2 mV at tt and -12.4 mV at ff_hot
(``signoff sim signoff/odiode.toml offset --samples 0`` at each corner),
against a nominal -5 mV. The gain stage trips about one threshold above vss
while the common-gate node follows out, and the common-gate gain of about 350
refers that to the input as a few mV per volt of buffer. The anode-side width
ratio is set for the 1.6 V buffer, which limits the +3 sigma trip. A PMOS-input
gain stage held the spread to 2 mV in a scratch run but was 5.8 us slow at ss,
so it was not taken. The more negative trip costs reverse charge, which is at
most 1.19 % of forward charge at any corner.

7. Switch left on at idle, ss_cold
==================================

The first quiescent run at ss_cold read 1.50 uA from a 1.6 V buffer, four
times the tt figure. Its operating point had picked the comparator's on state,
which holds at idle because the turn-off trip is negative: with the switch on,
the converter's leakage pulls anode only 0.3 mV below out. The bench now
starts gate and cmp at out for ``iq_ua``, as after the last turn-off of a
stopping vibration (0.217 uA at ss_cold), and reports ``iq_on_ua`` from a second
run started in the on state. At tt and ff_hot the on state releases by itself
within the 5 ms run; at ss_cold it holds and draws 1.50 uA. A buffer charged
from elsewhere while the input is idle may reach that state, which was not
simulated. This is open.
