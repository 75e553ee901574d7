* ==============================================================================
* converter.spice   Cross-coupled negative voltage converter
* ==============================================================================
* Diffusion areas assume ten fingers, 0.6 um contacted strips and shared
* inner strips.

.subckt converter inp inn anode vss

* pull-ups to anode
xmp1 inp inn anode anode sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=10
+ ad=54 as=64.8 pd=186 ps=223.2
* 57 ohm at 2.3 V drive
xmp2 inn inp anode anode sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=10
+ ad=54 as=64.8 pd=186 ps=223.2

* pull-downs to vss
xmn1 inp inn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10
+ ad=30 as=36 pd=106 ps=127.2
* 30 ohm at 2.3 V drive
xmn2 inn inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10
+ ad=30 as=36 pd=106 ps=127.2
.ends converter
