comparator trip bench: both trips of the comparator into its gate driver
* ==============================================================================
* comparator_trip.sp   Comparator trips on slow anode ramps
* ==============================================================================
* The trips are read at cmp, where it crosses half the buffer voltage. The
* gate driver and the pass switch gate are the load, and the switch anode is
* tied to out, so it only loads the gate.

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
* Comparator, its bias and its load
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
* 40 to -40 mV, and the fast rate the ranges between.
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
* Run and trips
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(anode) v(out) v(cmp)
run

let vdiff  = v(anode) - v(out)
let margin = v(cmp) - 0.5 * v(out)

* turn-off is looked for once the down ramp has passed 100 mV
meas tran on_s   when margin=0 fall=1
meas tran down_s when vdiff=0.1 fall=1
meas tran off_s  when margin=0 rise=1 td=$&down_s
meas tran on_v   find vdiff at=$&on_s
meas tran off_v  find vdiff at=$&off_s

let turnon_mv = on_v * 1000
let offset_mv = off_v * 1000
print turnon_mv
print offset_mv
.endc

.end
