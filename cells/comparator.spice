* ==============================================================================
* comparator.spice   Common-gate comparator sensing anode against out
* ==============================================================================

.subckt comparator anode out vbn cmp vss

* ------------------------------------------------------------------------------
* Common-gate input pair
* ------------------------------------------------------------------------------
* Each PMOS sits in its own n-well tied to its source. The anode side is 1.14
* times wider, which moves the turn-off trip about 5 mV negative. The trip still
* rises by about 5 mV from a 3.3 V to a 1.6 V buffer at tt, because the sense
* node trips near one threshold above vss while the diode drain follows out, so
* the ratio is set for the 1.6 V case.

* 82 um2, anode side, drain is the stage output
xmpa   sense   common  anode  anode  sky130_fd_pr__pfet_g5v0d10v5  w=20.5  l=4  nf=2
+ ad=6.15  as=12.3  pd=21.7  ps=43.4
* 72 um2, out side, diode
xmpo   common  common  out    out    sky130_fd_pr__pfet_g5v0d10v5  w=18    l=4  nf=2
+ ad=5.4   as=10.8  pd=19.2  ps=38.4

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
* of 70 to 95 mV and leaves the turn-off trip alone.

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
* small input, to keep the common-gate output node fast
xmg  cmp  sense   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1   l=1
+ ad=0.6  as=0.6   pd=3.2   ps=3.2
* load mirrors the out-side current, drawn only while the switch conducts
xml  cmp  common  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=18  l=4  nf=2
+ ad=5.4  as=10.8  pd=19.2  ps=38.4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_sense   sense   vss  5f
cw_common  common  vss  5f
cw_cmp     cmp     vss  8f
.ends comparator
