driver edge bench: gate edges into the pass switch
* ==============================================================================
* driver_edge.sp   Gate driver edges into the pass switch
* ==============================================================================
* cmp is switched by a source that rides between vss and out behind a
* comparator-like output resistance. The edges are taken 4 ms after the
* buffer ramp, once the bias has started and settled.

.param rcmp  = 10k
.param ton   = 4m
.param toff  = 4.05m
.param tend  = 4.1m
.param edge  = 10n

* ------------------------------------------------------------------------------
* Held buffer
* ------------------------------------------------------------------------------
vsup  sup  0    pwl(0 0 1m {vdd})
rsup  sup  out  10

* ------------------------------------------------------------------------------
* Driver with its bias and its load
* ------------------------------------------------------------------------------
xbias    vbn  vbp  out   0    bias
xdrv     cmp  vbp  gate  out  0  gate_driver
xswitch  out  gate out   0       pass_switch

* ------------------------------------------------------------------------------
* cmp stimulus
* ------------------------------------------------------------------------------
* high (switch off) until ton, low until toff, then high again
vphase  phase  0  pwl(0 1 {ton} 1 {ton + edge} 0 {toff} 0 {toff + edge} 1)
bcmp    step   0  v = v(out) * v(phase)
rcmp    step   cmp  {rcmp}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(out) v(gate) v(cmp)
tran 1n 4.1m 0 1u

meas tran vout find v(out) at=3.99m
let lo = 0.1 * vout
let hi = 0.9 * vout

meas tran fall_s trig v(gate) val=$&hi fall=1 td=3.99m targ v(gate) val=$&lo fall=1 td=3.99m
meas tran rise_s trig v(gate) val=$&lo rise=1 td=4.04m targ v(gate) val=$&hi rise=1 td=4.04m

let gate_fall_us = fall_s * 1e6
let gate_rise_us = rise_s * 1e6
print gate_fall_us
print gate_rise_us
.endc

.end
