rodquad cutoff and passband against the input common mode
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param scale=1
.param itune={itune_nom*scale}

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so Vdd carries the filter's current alone.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

Vinp sinp 0 dc 0.9 ac 0.5
Vinn sinn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
save outp outn

* INPUT COMMON MODE FROM VCM - 150 mV TO VCM + 150 mV IN 25 mV STEPS
* Each run's file carries its step index; the offset is -150 mV + 25 mV times the index.
let ends = vector(2)
let ends[0] = 1
let ends[1] = max_scale
let e = 0
while e < 2
  if e = 0
    set end = nom
  else
    set end = max
  end
  let value = ends[e]
  alterparam scale = $&value
  reset
  let k = 0
  while k < 13
    let level = 0.9 - 0.15 + 0.025*k
    alter vinp dc = $&level
    alter vinn dc = $&level
    ac dec 40 100 20meg
    let vod = v(outp) - v(outn)
    write cmin_{$end}_{$&k}.raw vod
    let k = k + 1
  end
  let e = e + 1
end
.endc
.end
