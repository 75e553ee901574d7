odiode quiescent current bench
* ==============================================================================
* quiescent.sp   Buffer current with the buffer held, input idle
* ==============================================================================

.include ../cells/odiode.spice

.param rsrc = 1k

* idle generator
vgen  gen_p inn 0
rsrc  gen_p inp {rsrc}

* buffer held at the corner supply
xdut  inp inn out 0 odiode
vhold hold 0 {vdd}
rhold hold out 10

.control
set num_threads=1
save v(out) i(vhold)
tran 5u 5m 0 10u
let supply = -i(vhold) * 1e6
meas tran iq_ua avg supply from=4m to=5m
.endc
.end
