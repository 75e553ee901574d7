odiode restart bench
* ==============================================================================
* restart.sp   Restart from a decayed buffer with the gate left high
* ==============================================================================
* The vibration pauses with the switch off, the load drains the buffer to
* 0.6 V and the bias stops, leaving the gate at out. The switch body diode is
* modelled as the kit's vertical PNP, so that charge through it is mostly lost
* to the substrate as in silicon.

.include ../cells/odiode.spice
.include body_pnp.spice

.param amp   = 2.0
.param freq  = 500
.param rsrc  = 1k
.param cbuf  = 100n
.param rload = 50k
.param vleft = 0.6
.param tstop = 30m

* generator, floating behind its source resistance
vgen  gen_p inn   sin(0 {amp} {freq})
rsrc  gen_p inp   {rsrc}

* rectifier into the decayed buffer
* A row may set vleft to 0, rload out of reach and tstop to 70 ms for a cold
* start.
xdut  inp inn out 0 odiode_pnp
cbuf  out 0 {cbuf}
rload out 0 {rload}
.ic v(out)={vleft} v(xdut.gate)={vleft}

* run length for the control section
vprobe_stop probe_stop 0 {tstop}
rprobe_stop probe_stop 0 1meg

* bias current meter
* One mirror unit on the bias's vbn reads its branch current, because the
* extracted bias has no device names to probe.
vmeter  out    meter  0
xmeter  meter  xdut.vbn  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=8  ad=0.6  as=0.6  pd=3.2  ps=3.2

.control
set num_threads=1
save v(out) v(xdut.gate) v(probe_stop) i(vmeter)
tran 1u 1u
let value = v(probe_stop)[0]
set stop = $&value
tran 2u $stop 0 5u
let vout  = v(out)
let gate  = v(xdut.gate)
let ibias = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata start.dat vout gate ibias
.endc
.end
