comparator dwell bench: minimum on and off times of the comparator
* ==============================================================================
* comparator_dwell.sp   Minimum on and off times on anode pulses
* ==============================================================================
* A 5 us pulse above the turn-on trip must hold the switch on for the minimum
* on time, and a 5 us dip below the turn-off trip after a long on state must
* keep it off for the minimum off time, although the anode is back above
* the turn-on trip. The times are read at cmp into the gate driver.

.param high  = 600m
.param low   = -100m
.param pulse = 5u
.param edge  = 0.1u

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
* off from 0 to 2 ms, a short pulse at 2 ms, on from 2.5 to 3 ms, a short dip
* at 3 ms, then on again until 3.5 ms
.param ton   = 2m
.param tlong = 2.5m
.param tdip  = 3m
.param tend  = 4m

vramp  drive  sup  pwl(0 {low}  {ton} {low}  {ton + edge} {high}
+                      {ton + edge + pulse} {high}  {ton + 2 * edge + pulse} {low}
+                      {tlong} {low}  {tlong + edge} {high}  {tdip} {high}
+                      {tdip + edge} {low}  {tdip + edge + pulse} {low}
+                      {tdip + 2 * edge + pulse} {high}  {tdip + 0.5m} {high}
+                      {tdip + 0.5m + edge} {low}  {tend} {low})
rsrc   drive  anode  1k

* off at the operating point, the dwell hold included
.ic v(cmp)={vdd} v(gate)={vdd} v(xcmp.hold)=0

.tran 0.2u {tend}

* ------------------------------------------------------------------------------
* Run and times
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(out) v(cmp)
run

let margin = v(cmp) - 0.5 * v(out)

* cmp falls at each turn-on and rises at each turn-off
meas tran on1_s  when margin=0 fall=1 td=1.9m
meas tran off1_s when margin=0 rise=1 td=1.9m
meas tran off2_s when margin=0 rise=1 td=2.9m
meas tran on3_s  when margin=0 fall=1 td=2.9m

let min_on_us  = (off1_s - on1_s) * 1e6
let min_off_us = (on3_s - off2_s) * 1e6
print min_on_us
print min_off_us
.endc
.end
