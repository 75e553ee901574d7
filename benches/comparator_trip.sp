comparator trip bench: both trips of the comparator into its gate driver
* ==============================================================================
* comparator_trip.sp   Comparator trips on slow anode ramps
* ==============================================================================
* The trips are read at cmp, where it crosses half the buffer voltage. The
* gate driver and the pass switch gate are the load, and the switch anode is
* tied to out, so it only loads the gate.

* vdiff ramp rate, V/s
.param rate = 30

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
* Both ramps start beyond both trips, because the comparator is bistable
* between them.
.param tsettle = 2m
.param tramp   = {0.2/rate}
.param thold   = 0.5m
.param tend    = {tsettle + 2 * tramp + thold + 0.2m}
.param tpeak   = {tsettle + tramp}

vramp  drive  sup    pwl(0 -50m  {tsettle} -50m  {tpeak} 150m
+                        {tpeak + thold} 150m
+                        {tpeak + thold + tramp} -50m  {tend} -50m)
rsrc   drive  anode  1k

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
