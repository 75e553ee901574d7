* ==============================================================================
* comparator.spice   Common-gate comparator sensing anode against out
* ==============================================================================

.subckt comparator anode out vbn cmp vss

* ------------------------------------------------------------------------------
* Common-gate input pair
* ------------------------------------------------------------------------------
* Each PMOS sits in its own n-well tied to its source. Both drains sit one
* PMOS threshold below out at the trip, because the gain stage is a PMOS from
* out, so the trip stays put as the buffer moves. The anode side is 31/36
* as wide, which places the turn-off trip 4.6 to 7.5 mV above zero (ss_cold
* to ff_hot, mean of 30 extracted mismatch samples, sigma 1.2 mV), so that
* mean less three sigma stays above zero at every corner: the switch opens
* before the current reverses, also at idle and at light load. The anode
* jump after turn-off, k times the trip, lands inside the minimum off time
* below (failure note 21).

* 248 um2, anode side, drain is the stage output
xmpa   sense   common  anode  anode  sky130_fd_pr__pfet_g5v0d10v5  w=31  l=8  nf=4
+ ad=10.8  as=16.2  pd=38.4  ps=57.6
* 288 um2, out side, diode; the pair and sinks give an offset sigma of
* 1.2 mV at every corner, extracted
xmpo   common  common  out    out    sky130_fd_pr__pfet_g5v0d10v5  w=36  l=8  nf=4
+ ad=10.8  as=16.2  pd=38.4  ps=57.6

* Sinks of eight strings a side, each two bias units in series, give 128 um2
* a side at four units of current. Twice the strings of the first drawing:
* the faster pair holds one turn-off a half wave at a 5 kOhm source and
* keeps 179 of 180 mismatch runs at 1 MOhm under 5 % reverse charge (failure
* note 15), and twice the gate area halves the sinks' share of the offset
* variance.

* anode-side sink
xmna1a  sense    vbn  sense1   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna1b  sense1   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna2a  sense    vbn  sense2   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna2b  sense2   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna3a  sense    vbn  sense3   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna3b  sense3   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna4a  sense    vbn  sense4   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna4b  sense4   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna5a  sense    vbn  sense5   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna5b  sense5   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna6a  sense    vbn  sense6   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna6b  sense6   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna7a  sense    vbn  sense7   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna7b  sense7   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna8a  sense    vbn  sense8   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmna8b  sense8   vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* out-side sink
xmno1a  common   vbn  common1  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno1b  common1  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno2a  common   vbn  common2  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno2b  common2  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno3a  common   vbn  common3  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno3b  common3  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno4a  common   vbn  common4  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno4b  common4  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno5a  common   vbn  common5  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno5b  common5  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno6a  common   vbn  common6  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno6b  common6  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno7a  common   vbn  common7  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno7b  common7  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno8a  common   vbn  common8  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmno8b  common8  vbn  vss      vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* While cmp is high (switch off) a strong sink loads the anode side, so the
* anode must rise until that side carries it too. Switching a current here,
* ahead of the common-gate gain, leaves the turn-off trip alone. The turn-on
* trip is 151 to 210 mV (ss_cold to ff_hot), above the anode jump that a
* 5 kOhm source gives after turn-off, and it costs no body conduction of the
* switch; its spread matters little, so one short device serves.

xmhs  sense  cmp  extra  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
* about 24 bias units
xmh   extra  vbn  vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=6  l=2
+ ad=3.5  as=3.5  pd=13.2  ps=13.2

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* PMOS from out, so it trips with sense near common
xmg   level  sense  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
* two units, so level falls as fast against the doubled pair currents
xml1  level  vbn    vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xml2  level  vbn    vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* The unit load pulls level down slowly, and the anode drops by 80 mV
* as the switch closes. xmlf latches level low once rise moves, so that drop
* cannot flip a half-made decision back into a second turn-on.
xmlf  level  rise   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* ------------------------------------------------------------------------------
* Decision inverter
* ------------------------------------------------------------------------------
* weak pull-up, so rise moves only once level is well down
xmi1p  rise  level  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmi1n  rise  level  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=1
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* ------------------------------------------------------------------------------
* Dwell hold
* ------------------------------------------------------------------------------
* The switch state follows the decision (rise) only once it has held for its
* dwell. A coil source starts each turn-on from zero current, so the minimum
* on time lets that current build before the low turn-off trip is judged; it
* kicks the anode up at turn-off, and the minimum off time ignores that ring.
* A transmission gate passes rise to hold while both timers have run out
* (free), and hold keeps the state on its capacitor while either runs. Both
* times run out by themselves, so at rest the state follows the decision.
* Nothing here has a second stable state: a NAND latch in its place was
* flipped by the solver with set and reset idle (failure note 23).

* minimum-size gate: hold settles in nanoseconds, well inside the 0.1 us
* that free takes to fall after the state changes
xmhn   hold    free    rise   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmhp   hold    freeb   rise   out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
* 50 fF, some thirty times the gate's overlap, so the charge that the gate
* injects as it opens moves hold by tens of mV at most
xch    hold    vss  sky130_fd_pr__cap_mim_m3_1  w=5  l=5

xmfbp  freeb   free    out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmfbn  freeb   free    vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* output, high while the switch is off
xmi2p  cmp     hold    out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmi2n  cmp     hold    vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* state, high while the switch is on, for the timers
xmstp  state   cmp     out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmstn  state   cmp     vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* ------------------------------------------------------------------------------
* Dwell timers
* ------------------------------------------------------------------------------
* Each timer capacitor is held at out in the other state and run down by one
* string of eight bias units in series, which the two share because only one
* runs at a time. A long inverter and a short one square each ramp, and a
* NAND of the two gives free. The long pull-ups refill a capacitor in about
* 0.1 us, so free falls only well after hold has taken the new state.
* Nothing here draws current at rest.

* minimum on time
xmwp   onwait  state   out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmwn   onwait  state   tail   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xcw    onwait  vss  sky130_fd_pr__cap_mim_m3_1  w=14  l=14

xmw1p  onlate  onwait  out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmw1n  onlate  onwait  vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmw2p  onhold  onlate  out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmw2n  onhold  onlate  vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmw3p  free    onhold  out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmw3n  free    onhold  freemid vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* minimum off time
xmfp   offwait cmp     out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmfn   offwait cmp     tail   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xcf    offwait  vss  sky130_fd_pr__cap_mim_m3_1  w=18  l=18

xmf1p  offlate offwait out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmf1n  offlate offwait vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmf2p  offhold offlate out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmf2n  offhold offlate vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmf3p  free    offhold out    out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmf3n  freemid offhold vss    vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* shared string
xmt8   tail  vbn  t7   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt7   t7    vbn  t6   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt6   t6    vbn  t5   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt5   t5    vbn  t4   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt4   t4    vbn  t3   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt3   t3    vbn  t2   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt2   t2    vbn  t1   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmt1   t1    vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

.ends comparator
