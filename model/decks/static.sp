odiode model fixture: converter and pass switch conductance
* ==============================================================================
* static.sp   Converter and pass switch resistance against gate drive
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* converter conducting inp to anode and inn to vss, 10 mV across each device
xconv  inp  inn  anode  0  converter
vinp   inp    0      2
vinn   inn    0      10m
vanode anode  inp    -10m

* pass switch on, gate at vss, 10 mV from anode to out
xswitch sw_anode sw_gate sw_out 0 pass_switch
vsw_out   sw_out   0        2
vsw_gate  sw_gate  0        0
vsw_anode sw_anode sw_out   10m

* pass switch off, gate at out, body diode forward
xbody  body_anode body_gate body_out 0 pass_switch
vbody_out   body_out   0         @BODY_OUT@
vbody_gate  body_gate  body_out  0
vbody_anode body_anode body_out  0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vinp @DRIVE_FROM@ @DRIVE_TO@ @DRIVE_STEP@
let drive_n = v(inp)
let drive_p = v(inp) - v(inn)
let current_n = -i(vinn)
let current_p = i(vanode)
wrdata converter.dat drive_n current_n drive_p current_p

dc vsw_out @DRIVE_FROM@ @DRIVE_TO@ @DRIVE_STEP@
let drive_s = v(sw_anode) - v(sw_gate)
let current_s = -i(vsw_anode)
wrdata switch.dat drive_s current_s

dc vbody_anode 0.35 0.65 0.01
let forward = v(body_anode) - v(body_out)
let current_body = -i(vbody_anode)
wrdata body.dat forward current_body
.endc
.end
