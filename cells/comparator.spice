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
* wide, which places the turn-off trip about 1 mV above zero: the switch then
* opens before the current reverses, also at idle and at light load. The
* anode jump after turn-off, k times the trip, stays below the turn-on trip
* for sources up to about 2 kOhm over the mismatch spread.

* 264 um2, anode side, drain is the stage output
xmpa   sense   common  anode  anode  sky130_fd_pr__pfet_g5v0d10v5  w=33  l=8  nf=4
+ ad=10.8  as=16.2  pd=38.4  ps=57.6
* 288 um2, out side, diode; the pair sets an offset sigma of about 1.3 mV
xmpo   common  common  out    out    sky130_fd_pr__pfet_g5v0d10v5  w=36  l=8  nf=4
+ ad=10.8  as=16.2  pd=38.4  ps=57.6

* Sinks of four strings, each two bias units in series, give 64 um2 a side at
* two units of current, so the sinks add about 1 mV of offset sigma.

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

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* While cmp is high (switch off) seven more units load the anode side, so the
* anode must rise until that side carries 4.5 times the out-side current.
* Switching a current here, ahead of the common-gate gain, gives a turn-on trip
* of 80 to 120 mV and leaves the turn-off trip alone.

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

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* PMOS from out, so it trips with sense near common
xmg   level  sense  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xml   level  vbn    vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* The one-unit load pulls level down slowly, and the anode drops by 80 mV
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
