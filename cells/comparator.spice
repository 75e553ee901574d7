* ==============================================================================
* comparator.spice   Common-gate comparator sensing anode against out
* ==============================================================================

.subckt comparator anode out vbn cmp vss

* ------------------------------------------------------------------------------
* Common-gate input pair
* ------------------------------------------------------------------------------
* Each PMOS sits in its own n-well tied to its source. Both drains sit one
* PMOS threshold below out at the trip, because the gain stage is a PMOS from
* out, so the trip stays put as the buffer moves. The anode side is 33/36 as
* wide, which places the turn-off trip 1.3 to 2.8 mV above zero (ss_cold to
* ff_hot): the switch then opens before the current reverses, also at idle
* and at light load. The anode jump after turn-off, k times the trip, stays
* below the turn-on trip for sources up to 5 kOhm over 30 mismatch samples.
* A narrower anode side lifts the trip and lets 5 kOhm fire again at ff_hot
* (failure note 16).

* 264 um2, anode side, drain is the stage output
xmpa   sense   common  anode  anode  sky130_fd_pr__pfet_g5v0d10v5  w=33  l=8  nf=4
+ ad=10.8  as=16.2  pd=38.4  ps=57.6
* 288 um2, out side, diode; the pair sets an offset sigma of about 1.3 mV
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
* While cmp is high (switch off) twelve more units load the anode side, so the
* anode must rise until that side carries four times the out-side current.
* Switching a current here, ahead of the common-gate gain, gives a turn-on trip
* of 85 to 126 mV (ss_cold to ff_hot) and leaves the turn-off trip alone. With the sinks doubled,
* fourteen units put the ff_hot turn-on trip past the offset bench's 150 mV
* ramp in some samples, and ten let a 5 kOhm source fire the switch again.

xmhs  sense  cmp  extra  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

xmh1  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh2  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh3  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh4  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh5  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh6  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh7  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh8  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh9  extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh10 extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh11 extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmh12 extra  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* the two end fingers of the lower hysteresis row, drain and source on vss
xmd1  vss    vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmd2  vss    vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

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
* Output inverters
* ------------------------------------------------------------------------------
* weak pull-up, so rise moves only once level is well down
xmi1p  rise  level  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmi1n  rise  level  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=1
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

xmi2p  cmp   rise   out  out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmi2n  cmp   rise   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

.ends comparator
