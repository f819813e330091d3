rodquad group delay at the nominal tuning current
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param itune={itune_nom}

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

* The delay is the derivative of the phase, so the sweep is dense.
ac dec 400 100 1meg
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
write delay.raw vod source
.endc
.end
