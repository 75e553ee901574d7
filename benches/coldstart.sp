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

.control
set num_threads=1
save v(out) v(xdut.gate) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5u 70m 0 10u
let vout  = v(out)
let gate  = v(xdut.gate)
let ibias = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
wrdata coldstart.dat vout gate ibias
.endc
.end
