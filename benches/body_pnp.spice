* ==============================================================================
* body_pnp.spice   Top with the switch body diode as a PNP
* ==============================================================================
* In silicon the anode-side junction of MPS is the emitter of a vertical PNP
* whose collector is the substrate, so most of its current never reaches out.
* This copy of the top moves that junction out of the MOS model (ad, pd zero)
* and into two of the kit's PNPs of about the same emitter area. The MOS must
* follow cells/pass_switch.spice.

.subckt pass_switch_pnp anode gate out vss
xmps anode gate out out sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7
+ ad=0 as=24 pd=0 ps=84.8
xbody1 vss out anode sky130_fd_pr__pnp_05v5_W3p40L3p40
xbody2 vss out anode sky130_fd_pr__pnp_05v5_W3p40L3p40
cw_gate gate out 15f
.ends pass_switch_pnp

.subckt odiode_pnp inp inn out vss
xconv   inp inn anode vss          converter
xswitch anode gate out vss         pass_switch_pnp
xcmp    anode out vbn cmp vss      comparator
xdrv    cmp vbp gate out vss       gate_driver
xbias   vbn vbp out vss            bias
.ends odiode_pnp
