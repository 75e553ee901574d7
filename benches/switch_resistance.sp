odiode pass switch resistance bench
* ==============================================================================
* switch_resistance.sp   On-resistance of the pass switch, gate at vss
* ==============================================================================
* The buffer is held at 2.25 V, its settled level at typical, or at the corner
* supply where that is lower, so ss_cold reads the switch at 1.6 V of drive.

.param vout  = {min(vdd, 2.25)}
.param iload = 0.5m

* ------------------------------------------------------------------------------
* Switch under test
* ------------------------------------------------------------------------------

ianode  0     feed   pwl(0 0 200u {iload})
vsense  feed  anode  0
xdut    anode 0      out  0  pass_switch

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------

vhold   hold  0      {vout}
rhold   hold  out    10

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(anode) v(out) i(vsense)
tran 2u 400u

* last point, the full current
let last = length(time) - 1
let switch_ohm = (v(anode)[last] - v(out)[last]) / i(vsense)[last]
print switch_ohm
.endc

.end
