rodquad two-blocker intermodulation at the lowest, nominal and highest tuning currents
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param scale=1
.param itune={itune_nom*scale}
.param amp=50m
.param cm_offset=0
.param base=10k
.param first={30*base}
.param second={59*base}
.param points=100     $ steps per period of the upper blocker
.param settle=0.5     $ periods of the base before the window
.param periods=1      $ periods of the base in the window
.csparam single={amp}
.csparam doubled={2*amp}
.csparam points={points}
.csparam settle={settle}
.csparam periods={periods}

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so Vdd carries the filter's current alone.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

* TWO BLOCKERS, amp is the differential peak of each
* cm_offset moves the input common mode from 0.9 V.
Vinp1 sinp1 0 dc {0.9 + cm_offset} ac 0.5 sin({0.9 + cm_offset} {amp/2} {first})
Vinp2 sinp sinp1 dc 0 sin(0 {amp/2} {second})
Vinn1 sinn1 0 dc {0.9 + cm_offset} ac 0.5 180 sin({0.9 + cm_offset} {-amp/2} {first})
Vinn2 sinn sinn1 dc 0 sin(0 {-amp/2} {second})

* The product leaves the filter near 100 uV, so the tolerances are those of the hd3 bench.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-20

.control
set num_threads=1
save outp outn inp inn

* Each reset evaluates the csparams again from the altered amp, so both levels are kept
* as strings first.
set single = "$&single"
set doubled = "$&doubled"

* The passband gain is read at 50 Hz at I_min and at 1 kHz at I_nom and I_max.
let scales = vector(3)
let scales[0] = min_scale
let scales[1] = 1
let scales[2] = max_scale
let references = vector(3)
let references[0] = 50
let references[1] = 1e3
let references[2] = 1e3
let e = 0
while e < 3
  if e = 0
    set end = min
  end
  if e = 1
    set end = nom
  end
  if e = 2
    set end = max
  end
  let value = scales[e]
  let reference = references[e]
  alterparam scale = $&value
  alterparam amp = $single
  reset

  * CUTOFF, -3 dB FROM THE PASSBAND GAIN
  * A failed meas keeps the value set before it, which the checks catch.
  ac dec 40 10 20meg
  set plot_{$end} = $curplot
  let gain = db(v(outp) - v(outn))
  let g0 = 1e9
  meas ac g0 find gain at=$&reference
  if g0 > 1e8
    echo "blocker: no passband gain at I_$end"
    quit 1
  end
  let g3 = g0 - 3
  let fc = -1
  meas ac fc when gain=$&g3 fall=1
  if fc <= 0
    echo "blocker: no -3 dB point at I_$end"
    quit 1
  end

  * BLOCKERS AT 30 AND 59 TIMES THE BASE, fc/10
  * The base is rounded to a whole hertz so that alterparam receives it exactly. The
  * tones are then read back from the sources for the post step.
  let base = floor(fc/10 + 0.5)
  alterparam base = $&base
  reset
  let first = @vinp1[sin][2]
  let second = @vinp2[sin][2]
  let tmax = 1/(points*second)
  let tstop = (settle + periods)/base
  set tmax = "$&tmax"
  set tstop = "$&tstop"

  tran $tmax $tstop 0 $tmax
  let vod = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  write blocker_{$end}_100.raw vod vin

  * TWICE THE AMPLITUDE, the product must rise by 11 dB or more
  alterparam amp = $doubled
  reset
  tran $tmax $tstop 0 $tmax
  let vod = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  write blocker_{$end}_200.raw vod vin
  let e = e + 1
end

* CUTOFFS AND TONES OF THE THREE CURRENTS
setplot new
let fc_min = {$plot_min}.fc
let fc_nom = {$plot_nom}.fc
let fc_max = {$plot_max}.fc
let first_min = {$plot_min}.first
let second_min = {$plot_min}.second
let first_nom = {$plot_nom}.first
let second_nom = {$plot_nom}.second
let first_max = {$plot_max}.first
let second_max = {$plot_max}.second
let window = periods
write blocker_tones.raw fc_min fc_nom fc_max first_min second_min first_nom second_nom first_max second_max window
.endc
.end
