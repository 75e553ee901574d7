odiode model sensor burst
* ==============================================================================
* burst.sp   Model rectifier feeding a duty-cycled sensor node
* ==============================================================================

@DUT@

.param amp  = @AMP@
.param freq = @FREQ@

* generator, floating behind its source resistance
vgen   gen_p inn   sin(0 {amp} {freq})
rsrc   gen_p gen_s 1k
vsense gen_s inp   0

* rectifier and its 10 uF buffer
xdut   inp inn out 0 odiode
vbuf   out buf 0
cbuf   buf 0 10u
.ic v(buf)=@PRESET@ v(xdut.gate)=@PRESET@

* sensor node: sleeps at 2 uA and wakes every 100 ms for a 2 ms measurement
* at 1 mA, each burst starting at a rising zero crossing of the generator
isleep buf 0 2u
iburst buf 0 pulse(0 1m @FIRST@ 10u 10u 2m 100m)

.control
set num_threads=1
save v(buf)
tran 10u @STOP@ 0 1u
meas tran lowest          min v(buf) from=@LAST@ to=@STOP@
meas tran lowest_previous min v(buf) from=@PREVIOUS@ to=@LAST@
meas tran lowest_all      min v(buf) from=@FIRST@ to=@STOP@
meas tran highest         max v(buf) from=@LAST@ to=@STOP@
.endc
.end
