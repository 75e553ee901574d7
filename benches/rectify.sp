odiode rectify bench
* ==============================================================================
* rectify.sp   Settled rectification at one amplitude and load
* ==============================================================================

.include ../cells/odiode.spice

.param amp   = 2.75
.param rload = 20k
.param freq  = 500
.param rsrc  = 1k
.param cbuf  = 10u
.param vpre  = 2.2
.param shift = 0
.param search_shift = 0
.param periods = 1
.param tcoil = 0
.param cwind = 0
.param tmax  = 0.5u

* generator, floating behind its source resistance
* A coil generator has the inductance tcoil * rsrc in series, since its
* resistance and inductance both grow with the square of the turns; a zero
* tcoil leaves the resistive source of the locked rows. cwind is the
* winding's own capacitance across its terminals. The coil rows take 32 us
* (32 mH at 1 kOhm, 160 mH at 5 kOhm) and 20 pF, whose resonance at 200 and
* 89 kHz lies far above the drive. Without cwind a coil carrying a few uA
* leaves the terminals free, and the solver can swap them in one step
* (failure note 25).
vgen   gen_p inn   sin(0 {amp} {freq})
rsrc   gen_p gen_l {rsrc}
lsrc   gen_l gen_s {tcoil * rsrc}
cwind  gen_s inn   {cwind}
vsense gen_s inp   0

* rectifier and its external buffer
xdut   inp inn out 0 odiode
vbuf   out buf 0
cbuf   buf 0 {cbuf}
rload  buf 0 {rload}
.ic v(buf)={vpre}

* Each run starts with the switch off, as at the zero crossing where it
* starts, because the operating point can pick either state of the
* comparator's decision; its dwell hold is set off with them.
.ic v(xdut.gate)={vpre} v(xdut.cmp)={vpre} v(xdut.xcmp.hold)=0

* stimulus values for the control section
vprobe_amp  probe_amp  0 {amp}
rprobe_amp  probe_amp  0 1meg
vprobe_freq probe_freq 0 {freq}
rprobe_freq probe_freq 0 1meg
vprobe_shift probe_shift 0 {shift}
rprobe_shift probe_shift 0 1meg
vprobe_search probe_search 0 {search_shift}
rprobe_search probe_search 0 1meg
vprobe_periods probe_periods 0 {periods}
rprobe_periods probe_periods 0 1meg
vprobe_tmax probe_tmax 0 {tmax}
rprobe_tmax probe_tmax 0 1meg

.control
set num_threads=1
save v(inp) v(inn) v(out) v(buf) i(vsense) i(vbuf) v(xdut.gate) v(probe_amp) v(probe_freq) v(probe_shift) v(probe_search) v(probe_periods) v(probe_tmax)

* settled buffer
* Each run presets the buffer, simulates one period and records how far the
* buffer moved. The change falls as the preset rises, with a kink where the
* switch stops conducting at light load, so a plain secant can overshoot.
* The runs step by 4 % of the amplitude until the change has changed sign,
* then keep that bracket and step by regula falsi with the Illinois halving.
tran 1u 1u
let value = v(probe_amp)[0]
set amplitude = $&value
let value = 1 / v(probe_freq)[0]
set period = $&value
let value = v(probe_shift)[0]
set shift = $&value
let value = v(probe_periods)[0]
set periods = $&value
let value = v(probe_tmax)[0]
set tmax = $&value
let value = 0.78 * $amplitude + v(probe_search)[0]
set preset = $&value
let value = 0.04 * $amplitude
set step = $&value
set runs = 0
set below = 0
set above = 0
set side = 0
while $runs < 16
  alterparam vpre = $preset
  reset
  tran 0.5u $period 0 $tmax
  meas tran settle_start find v(buf) at=0
  meas tran settle_end   find v(buf) at=$period
  let change = settle_end - settle_start
  echo "settling run $runs at $preset V moved $&change V"
  let runs = $runs + 1
  set runs = $&runs
  if abs(change) < 10u
    break
  end

  * bracket ends
  if change > 0
    if $side = 1 and $above = 1
      let value = $high_change / 2
      set high_change = $&value
    end
    set low = $preset
    set low_change = $&change
    set below = 1
    set side = 1
  else
    if $side = 2 and $below = 1
      let value = $low_change / 2
      set low_change = $&value
    end
    set high = $preset
    set high_change = $&change
    set above = 1
    set side = 2
  end

  * next preset
  if $below = 1 and $above = 1
    let value = $low - $low_change * ($high - $low) / ($high_change - $low_change)
  else
    if $below = 1
      let value = $preset + $step
    else
      let value = $preset - $step
    end
  end
  set preset = $&value
end

* measured run, the last periods after three
* Steps of 2 us let the solver land the latched comparator in the wrong
* state across a switch edge, and with the dwell latch steps of 1 us did so
* at light load (failure note 20), so no step is longer than 0.5 us. Behind
* a coil a step of 0.4 us across a turn-on can land the converter with both
* terminals at one level, so the coil runs step by at most 0.1 us, which
* with the winding's capacitance holds (failure notes 19 and 25).
* A nonzero shift moves the preset off the settled value, to show how little
* the figures depend on it.
let value = $preset + $shift
set preset = $&value
alterparam vpre = $preset
reset
let value = (3 + $periods) * $period
set stop = $&value
let value = 3 * $period - 20u
set start = $&value
tran 0.5u $stop $start $tmax
echo "measured run preset at $preset V"
let vin  = v(inp) - v(inn)
let iin  = i(vsense)
let vout = v(out)
let iout = i(vbuf)
let gate = v(xdut.gate)
let period = 1 / v(probe_freq)
let periods = v(probe_periods)
set wr_singlescale
set wr_vecnames
wrdata rectify.dat vin iin vout iout gate period periods
.endc
.end
