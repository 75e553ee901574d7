* ==============================================================================
* gate_driver.spice   Pass switch gate driver with bias-gated pull-up
* ==============================================================================

.subckt gate_driver cmp vbp gate out vss

* ------------------------------------------------------------------------------
* First inverter
* ------------------------------------------------------------------------------
xmp1  drive  cmp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmn1  drive  cmp  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* ------------------------------------------------------------------------------
* Second inverter
* ------------------------------------------------------------------------------
* The pull-up draws its current from eight bias units, so the gate cannot rise
* before the bias has started. 0.7 uA at tt charges the switch gate to out/2
* in about 0.3 us.

xmp2  gate  drive  supply  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
* 4 um for a fast turn-on into 130 fF
xmn2  gate  drive  vss     vss  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5
+ ad=2.4  as=2.4  pd=9.2  ps=9.2

xmb1  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb2  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb3  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb4  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb5  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb6  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb7  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmb8  supply  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2

* ------------------------------------------------------------------------------
* Gate hold
* ------------------------------------------------------------------------------
* Without bias, or with out below the 5 V thresholds, nothing else holds the
* gate. The native devices conduct at zero gate drive, so dead follows out and
* xmhold pulls the gate low even with out at 0.6 V. Once vbp is up, alive goes
* to out, dead drops to vss, and each native branch leaks about 1 nA at tt.

* bias detector, one unit against a native leaker
xmsa    alive   vbp    out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmsk    alive   vss    vss  vss  sky130_fd_pr__nfet_05v0_nvt   w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* dead flag on a native depletion load
xmfu    out     dead   dead vss  sky130_fd_pr__nfet_05v0_nvt   w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmfd    dead    alive  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=1
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

xmhold  gate    dead   vss  vss  sky130_fd_pr__nfet_05v0_nvt   w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

.ends gate_driver
