odiode quiescent current bench
* ==============================================================================
* quiescent.sp   Buffer current with the buffer held, input idle
* ==============================================================================
* The first run ramps the buffer from 0 V, as a buffer charged from elsewhere
* while the vibration rests, and takes iq_ua from the state the rectifier
* reaches by itself. The second run holds the buffer from the start with the
* switch forced on, and iq_on_ua shows that the switch lets go at idle.

.include ../cells/odiode.spice

.param rsrc   = 1k
.param held   = 0
.param tramp  = 1m

* idle generator
vgen  gen_p inn 0
rsrc  gen_p inp {rsrc}

* buffer held at the corner supply
xdut  inp inn out 0 odiode
vhold hold 0 pwl(0 {held * vdd} {tramp} {vdd})
rhold hold out 10
* The comparator's dwell hold is forced on with them.
.ic v(xdut.gate)=0 v(xdut.cmp)=0 v(xdut.xcmp.hold)={held * vdd}

.control
set num_threads=1
save v(out) v(xdut.gate) i(vhold)

* buffer ramped from empty
tran 5u 6m 0 10u
let supply = -i(vhold) * 1e6
meas tran iq_ua avg supply from=5m to=6m
meas tran gate_off_v find v(xdut.gate) at=6m

* buffer held, switch forced on
alterparam held = 1
reset
tran 5u 6m 0 10u
let supply = -i(vhold) * 1e6
meas tran iq_on_ua avg supply from=5m to=6m
meas tran gate_on_v find v(xdut.gate) at=6m
.endc
.end
