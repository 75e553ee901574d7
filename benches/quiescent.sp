odiode quiescent current bench
* ==============================================================================
* quiescent.sp   Buffer current with the buffer held, input idle
* ==============================================================================
* Near zero input the comparator holds either state, and the operating point
* may pick either. The switch is off after the last turn-off of a vibration
* that stops, so gate and cmp start at out for iq_ua. A second run starts them
* at vss and reports what a switch left on draws through the idle converter.

.include ../cells/odiode.spice

.param rsrc  = 1k
.param vgate = {vdd}

* idle generator
vgen  gen_p inn 0
rsrc  gen_p inp {rsrc}

* buffer held at the corner supply
xdut  inp inn out 0 odiode
vhold hold 0 {vdd}
rhold hold out 10
.ic v(xdut.gate)={vgate} v(xdut.cmp)={vgate}

.control
set num_threads=1
save v(out) v(xdut.gate) i(vhold)

* switch off
tran 5u 5m 0 10u
let supply = -i(vhold) * 1e6
meas tran iq_ua avg supply from=4m to=5m
meas tran gate_off_v find v(xdut.gate) at=5m

* switch left on
alterparam vgate = 0
reset
tran 5u 5m 0 10u
let supply = -i(vhold) * 1e6
meas tran iq_on_ua avg supply from=4m to=5m
meas tran gate_on_v find v(xdut.gate) at=5m
.endc
.end
