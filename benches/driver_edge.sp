driver edge bench: gate edges into the pass switch
* ==============================================================================
* driver_edge.sp   Gate driver edges into the pass switch
* ==============================================================================
* cmp falls at 4 ms and rises again at 4.05 ms, well after the bias has
* started on the 1 ms buffer ramp. Its source rides between vss and out
* behind rcmp, which stands in for the output resistance of the comparator.

.param rcmp = 10k

* ------------------------------------------------------------------------------
* Held buffer
* ------------------------------------------------------------------------------
vsup  sup  0    pwl(0 0 1m {vdd})
rsup  sup  out  10

* ------------------------------------------------------------------------------
* Driver, its bias and its load
* ------------------------------------------------------------------------------
xbias    vbn  vbp  out   0    bias
xdrv     cmp  vbp  gate  out  0  gate_driver
xswitch  out  gate out   0       pass_switch

* ------------------------------------------------------------------------------
* cmp stimulus
* ------------------------------------------------------------------------------
vphase  phase  0    pwl(0 1 4m 1 4.00001m 0 4.05m 0 4.05001m 1)
bstep   step   0    v = v(out) * v(phase)
rcmp    step   cmp  {rcmp}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(out) v(gate)
tran 1n 4.1m 0 1u

* thresholds at 10 and 90 % of the buffer
meas tran vout find v(out) at=3.99m
let low  = 0.1 * vout
let high = 0.9 * vout

meas tran fall_s trig v(gate) val=$&high fall=1 td=3.99m targ v(gate) val=$&low  fall=1 td=3.99m
meas tran rise_s trig v(gate) val=$&low  rise=1 td=4.04m targ v(gate) val=$&high rise=1 td=4.04m

let gate_fall_ns = fall_s * 1e9
let gate_rise_us = rise_s * 1e6
print gate_fall_ns
print gate_rise_us
.endc

.end
