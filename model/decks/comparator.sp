odiode model fixture: comparator trips, lags and supply currents
* ==============================================================================
* comparator.sp   Comparator and driver against anode ramps at one buffer
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* bias, comparator and driver on the buffer, the switch as the gate load
xbias   vbn vbp out 0          bias
xcmp    anode out vbn cmp 0    comparator
xdrv    cmp vbp gate out 0     gate_driver
xswitch sw_anode gate sw_out 0 pass_switch

* The switch sees the same anode and out through its own sources, so that
* its channel current stays out of the supply currents.
vout    out      0  pwl(0 0 @RAMP@ @VBUF@)
vanode  anode    0  pwl(@ANODE@)
esw_a   sw_anode 0  anode 0 1
esw_o   sw_out   0  out   0 1

.control
set num_threads=1
tran 0.1u @STOP@ 0 0.5u
let vout = v(out)
let vdiff = v(anode) - v(out)
let gate = v(gate)
let iout = -i(vout)
let ianode = -i(vanode)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat vout vdiff gate iout ianode
.endc
.end
