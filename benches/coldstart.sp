odiode cold start bench
* ==============================================================================
* coldstart.sp   Start from an empty buffer at the weakest source
* ==============================================================================

.include ../cells/odiode.spice

.param amp  = 2.0
.param freq = 168
.param rsrc = 2.05k
.param cbuf = 100n

* generator, floating behind its source resistance
vgen  gen_p inn   sin(0 {amp} {freq})
rsrc  gen_p inp   {rsrc}

* rectifier into an empty, unloaded buffer
xdut  inp inn out 0 odiode
cbuf  out 0 {cbuf}

* bias current meter
* One mirror unit on the bias's vbn reads its branch current, because the
* extracted bias has no device names to probe.
vmeter  out    meter  0
xmeter  meter  xdut.vbn  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2

.control
set num_threads=1
save v(out) v(xdut.gate) i(vmeter)
tran 5u 70m 0 10u
let vout  = v(out)
let gate  = v(xdut.gate)
let ibias = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata coldstart.dat vout gate ibias
.endc
.end
