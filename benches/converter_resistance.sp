odiode converter resistance bench
* ==============================================================================
* converter_resistance.sp   Conduction loss of the converter, both half waves
* ==============================================================================
* The converter has no held supply. It runs from the generator alone, at the
* high amplitude, and the load draws about 0.5 mA, the rectifier's peak.

.param amp      = 2.75
.param rsrc     = 1k
.param rload    = 4.3k
.param polarity = 1

* ------------------------------------------------------------------------------
* Generator, one half wave held
* ------------------------------------------------------------------------------

vgen    gen_p  inn    pwl(0 0 100u {polarity * amp} 1m {polarity * amp})
rsrc    gen_p  gen_s  {rsrc}
vsense  gen_s  inp    0

* ------------------------------------------------------------------------------
* Converter and load
* ------------------------------------------------------------------------------

xdut    inp    inn    anode  0  converter
rload   anode  0      {rload}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The drop is the generator voltage at the pins less the anode voltage, read
* at the end of each half wave, and the worse half wave is reported.

.control
set num_threads=1
save v(inp) v(inn) v(anode) i(vsense)

* inp high: MP1 and MN2
tran 5u 1m
let last = length(time) - 1
let drop = abs(v(inp)[last] - v(inn)[last]) - v(anode)[last]
let value = drop / abs(i(vsense)[last])
set positive_ohm = $&value

* inn high: MP2 and MN1
alterparam polarity = -1
reset
tran 5u 1m
let last = length(time) - 1
let drop = abs(v(inp)[last] - v(inn)[last]) - v(anode)[last]
let negative_ohm = drop / abs(i(vsense)[last])

let conv_ohm = $positive_ohm
if negative_ohm > conv_ohm
  let conv_ohm = negative_ohm
end
print conv_ohm
.endc

.end
