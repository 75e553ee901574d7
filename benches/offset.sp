offset: comparator trips on slow ramps of anode about out
* ==============================================================================
* offset.sp   Comparator trip points on slow anode ramps
* ==============================================================================

.option method=gear

* vdiff ramp rate, V/s
.param rate = 30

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
* Both ramps start beyond both trips, because between them the comparator is
* bistable. The source rides on the held supply, so vdiff follows the PWL.
.param tsettle = 2m
.param tramp   = {0.2/rate}
.param thold   = 0.5m
.param tend    = {tsettle + 2 * tramp + thold + 0.2m}

vramp  drive  sup    pwl(0 -50m  {tsettle} -50m  {tsettle + tramp} 150m
+                        {tsettle + tramp + thold} 150m
+                        {tsettle + 2 * tramp + thold} -50m  {tend} -50m)
rsrc   drive  anode  1k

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
