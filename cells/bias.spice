* ==============================================================================
* bias.spice   Beta-multiplier bias with start-up leg
* ==============================================================================

.subckt bias vbn vbp out vss

* ------------------------------------------------------------------------------
* Core loop
* ------------------------------------------------------------------------------

* PMOS mirror, one load unit each so that vbp sets a w=2 l=8 load to the branch current
xmp1  vbn  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2
xmp2  vbp  vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2

* NMOS diode, one load unit so that vbn sets a w=1 l=8 load to the branch current
xmn1  vbn  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* degenerated side, two units for a ratio of 2 against xmn1
xmn2a vbp  vbn  resistor  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2
xmn2b vbp  vbn  resistor  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* 1,200 squares in six segments, about 420 kOhm for 92 nA at tt
xr1  resistor  segment1  vss  sky130_fd_pr__res_high_po  w=0.35  l=70
xr2  segment1  segment2  vss  sky130_fd_pr__res_high_po  w=0.35  l=70
xr3  segment2  segment3  vss  sky130_fd_pr__res_high_po  w=0.35  l=70
xr4  segment3  segment4  vss  sky130_fd_pr__res_high_po  w=0.35  l=70
xr5  segment4  segment5  vss  sky130_fd_pr__res_high_po  w=0.35  l=70
xr6  segment5  vss       vss  sky130_fd_pr__res_high_po  w=0.35  l=70

* ------------------------------------------------------------------------------
* Start-up leg
* ------------------------------------------------------------------------------
* While out ramps, xhold keeps kick low and the native xmsense ties it to vbn
* as long as vbn stays below about 0.1 V, so xminject feeds the dead loop. Once
* the loop runs, xmrelease lifts kick to out and vbn near 0.9 V holds xmsense
* at -0.9 V gate drive. Each device of the leg then carries under 1 pA.

* injector, weak because the loop regenerates from about 1 nA
xminject  vbn   kick  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* native, since it conducts at zero gate drive, with long L for low leakage
xmsense   kick  vss   vbn  vss  sky130_fd_pr__nfet_05v0_nvt  w=1  l=4
+ ad=0.6  as=0.6  pd=3.2  ps=3.2

* release, one PMOS load unit from vbp
xmrelease kick  vbp   out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8
+ ad=1.2  as=1.2  pd=5.2  ps=5.2

* 200 fF, over ten times the gate coupling of xminject to out
xhold     kick  vss   sky130_fd_pr__cap_mim_m3_1  w=10  l=10

.ends bias
