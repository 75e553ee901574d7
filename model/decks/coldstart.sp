odiode model cold start
* ==============================================================================
* coldstart.sp   Start from an empty buffer, for the model and the transistors
* ==============================================================================
* The cold-start bench's stimulus (2.0 V peak at 168 Hz behind 2.05 kOhm into
* an empty, unloaded 100 nF buffer) without its bias meter, which needs the
* transistors' inner nodes, so that the model and the transistors run the
* same deck.

@DUT@

vgen  gen_p inn   sin(0 2.0 168)
rsrc  gen_p inp   2.05k

xdut  inp inn out 0 odiode
cbuf  out 0 100n

.control
set num_threads=1
save v(out)
tran 5u 20m 0 10u
meas tran start_s when v(out)=1.6 rise=1
.endc
.end
