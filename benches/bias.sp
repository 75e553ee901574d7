bias start-up bench
* ==============================================================================
* bias.sp   Bias start-up on a buffer ramp
* ==============================================================================

* The default gmin of 1 pS across every junction leaks picoamperes into the dead
* loop and can start it without the start-up leg. It is lowered so that only the
* models' own leakage competes with the leg.
.option gmin=1e-15

* ------------------------------------------------------------------------------
* Buffer ramp
* ------------------------------------------------------------------------------

vramp    ramp  0    pwl(0 0 10m {vdd})
rsource  ramp  out  100
cbuffer  out   0    2n

* ------------------------------------------------------------------------------
* Bias under test
* ------------------------------------------------------------------------------

viq   out  supply  0
xdut  vbn  vbp  supply  0  bias

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------

xsink1    out  vbn  0    0    sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2
xsink2    out  vbn  0    0    sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2
xsink3    out  vbn  0    0    sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2
xsink4    out  vbn  0    0    sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2
xsource1  0    vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8  ad=1.2  as=1.2  pd=5.2  ps=5.2
xsource2  0    vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8  ad=1.2  as=1.2  pd=5.2  ps=5.2
xsource3  0    vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8  ad=1.2  as=1.2  pd=5.2  ps=5.2
xsource4  0    vbp  out  out  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=8  ad=1.2  as=1.2  pd=5.2  ps=5.2

* ------------------------------------------------------------------------------
* Branch current mirror
* ------------------------------------------------------------------------------

vmeter  out    meter  0
xmeter  meter  vbn    0    0    sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vmeter) i(viq)
tran 5u 10m

* last point, the end of the ramp
let last = length(time) - 1
let start_na = i(vmeter)[last] * 1e9
let iq_bias_na = i(viq)[last] * 1e9
print start_na
print iq_bias_na
.endc

.end
