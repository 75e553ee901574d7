offset: comparator trips on slow ramps of anode about out
* ==============================================================================
* offset.sp   Comparator trip points on slow anode ramps
* ==============================================================================

.option method=gear

* vdiff ramp rate through the trips and top of the rising ramp
.param rate = 30
.param top  = 500m

* ------------------------------------------------------------------------------
* Held buffer
* ------------------------------------------------------------------------------
vsup  sup  0    {vdd}
rsup  sup  out  10
cbuf  out  0    1u

* ------------------------------------------------------------------------------
* Active diode control
* ------------------------------------------------------------------------------
xbias    vbn    vbp  out   0    bias
xcmp     anode  out  vbn   cmp  0     comparator
xdrv     cmp    vbp  gate  out  0     gate_driver
xswitch  out    gate out   0          pass_switch

* ------------------------------------------------------------------------------
* Anode stimulus
* ------------------------------------------------------------------------------
* Each ramp starts from a forced state, because a comparator with hysteresis,
* a latch or a dwell timer may rest in either state between its trips. The
* anode rests 300 mV below out, where only the off state stands, and holds
* the top for 0.5 ms before the falling ramp. The slow rate covers every
* turn-on trip from 30 mV to 30 mV below the top and every turn-off trip from
* 40 to -40 mV, and the fast rate the ranges between. The source rides on the
* held supply, so vdiff follows the PWL.
.param fast   = 3k
.param rest   = -300m
.param tstart = 1m
.param thold  = 0.5m

* PWL corners
.param t1     = {tstart + (30m - rest) / fast}
.param t2     = {t1 + (top - 60m) / rate}
.param t3     = {t2 + 30m / fast}
.param t4     = {t3 + thold}
.param t5     = {t4 + (top - 40m) / fast}
.param t6     = {t5 + 80m / rate}
.param tend   = {t6 + 0.1m}

vramp  drive  sup    pwl(0 {rest}  {tstart} {rest}  {t1} 30m  {t2} {top - 30m}
+                        {t3} {top}  {t4} {top}  {t5} 40m  {t6} -40m  {tend} -40m)
rsrc   drive  anode  1k

* off at the operating point, the dwell hold included
.ic v(cmp)={vdd} v(gate)={vdd} v(xcmp.hold)=0

.tran 1u {tend}

* ------------------------------------------------------------------------------
* Run and waveform
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(anode) v(out) v(gate)
run
set wr_singlescale
set wr_vecnames
let vdiff = v(anode) - v(out)
let gate = v(gate)
let vout = v(out)
wrdata offset.dat vdiff gate vout
.endc
.end
