* ==============================================================================
* pass_switch.spice   PMOS pass switch between anode and buffer
* ==============================================================================

.subckt pass_switch anode gate out vss

* 146 ohm at 2.25 V drive, seven 10 um fingers
xmps anode gate out out sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7
+ ad=24 as=24 pd=84.8 ps=84.8
.ends pass_switch
