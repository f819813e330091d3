rodquad output noise density at the nominal tuning current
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
noise v(outp,outn) Vinp dec 50 10 10meg
setplot noise1
let density = onoise_spectrum
write density.raw density
.endc
.end
