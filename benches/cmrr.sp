rodquad common-mode rejection from 1 to 50 kHz, nominal tuning current
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param itune={itune_nom}
.param cm_offset=0

* SUPPLIES AND TUNING CURRENT
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

* cm_offset moves the input common mode from 0.9 V.
Vinp sinp 0 dc {0.9 + cm_offset} ac 0.5
Vinn sinn 0 dc {0.9 + cm_offset} ac 0.5 180

.control
set num_threads=1
save outp outn sinp sinn

* DIFFERENTIAL INPUT
* Steps of 1 kHz hold the three read points, 1, 10 and 50 kHz, exactly.
ac lin 50 1k 50k
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
write cmrr_dm.raw vod source

* COMMON-MODE INPUT
alter vinp acmag = 1
alter vinn acmag = 1
alter vinn acphase = 0
ac lin 50 1k 50k
let vod = v(outp) - v(outn)
let source = (v(sinp) + v(sinn))/2
write cmrr_cm.raw vod source
.endc
.end
