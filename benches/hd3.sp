rodquad third harmonic at 10 kHz, 100 kHz cutoff
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param itune={itune_nom}
.csparam inom={itune_nom}
.param amp=50m
.csparam doubled={2*amp}
.param tone=10k
.param cm_offset=0
.param step={1/(2000*tone)}
.param searches=6
.csparam tmax={step}
.csparam tstop={10/tone}
.csparam searches={searches}

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so Vdd carries the filter's current alone.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

* DIFFERENTIAL SINE, amp is the differential peak
* cm_offset moves the input common mode from 0.9 V.
Vinp sinp 0 dc {0.9 + cm_offset} ac 0.5 sin({0.9 + cm_offset} {amp/2} {tone})
Vinn sinn 0 dc {0.9 + cm_offset} ac 0.5 180 sin({0.9 + cm_offset} {-amp/2} {tone})

* The harmonic sits near 2 uV on a 0.9 V node, so tolerances are tight and the step is
* fixed at T/2000. `make step` reruns it at T/4000.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-20

.control
set num_threads=1

* SEARCH FOR A 100 kHz CUTOFF
* The cutoff scales nearly with the tuning current, so six proportional steps settle it.
* With searches=0 the run stays at the given tuning current.
set itry = "$&inom"
repeat $&searches
  alterparam itune = $itry
  reset
  ac dec 40 1k 1meg
  let gain = db(v(outp) - v(outn))
  meas ac g0 find gain at=1e3
  let g3 = g0 - 3
  meas ac fc when gain=$&g3 fall=1
  let inext = $itry * 100e3 / fc
  set itry = "$&inext"
end
alterparam itune = $itry
reset
let itune_na = $itry * 1e9
echo "itune_na = $&itune_na"

* 100 mVpp, two periods to settle, eight to read
save outp outn
tran $&tmax $&tstop 0 $&tmax
let vod = v(outp) - v(outn)
write hd3_100.raw vod

* TWICE THE AMPLITUDE, the reading must rise by 12 dB
alterparam amp=$&doubled
reset
tran $&tmax $&tstop 0 $&tmax
let vod = v(outp) - v(outn)
write hd3_200.raw vod
.endc
.end
