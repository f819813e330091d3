rodquad response at the lowest, nominal and highest tuning current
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
save outp outn sinp sinn

* NOMINAL TUNING CURRENT
ac dec 50 10 100meg
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
write response_nom.raw vod source

* LOWEST TUNING CURRENT
alterparam scale = $&min_scale
reset
ac dec 50 10 100meg
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
write response_min.raw vod source

* HIGHEST TUNING CURRENT
alterparam scale = $&max_scale
reset
ac dec 50 10 100meg
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
write response_max.raw vod source
.endc
.end
