rodquad settling of a 100 kHz tone after a step of the tuning current
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.csparam inom={itune_nom}
.param first={itune_nom/2}
.param tstep=150u
.param edge=100n

* SUPPLIES AND TUNING CURRENT
* The step passes through the 1 GOhm and 1 pF source of the tuning input.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune pwl(0 {first} {tstep} {first} {tstep+edge} {itune_nom})

* 20 mVpp DIFFERENTIAL TONE AT 100 kHz
Vinp sinp 0 dc 0.9 ac 0.5 sin(0.9 5m 100k)
Vinn sinn 0 dc 0.9 ac 0.5 180 sin(0.9 -5m 100k)

.control
set num_threads=1
save outp outn sinp sinn i(vtsup)

* RESPONSE AT THE FINAL CURRENT
alterparam first = $&inom
reset
ac dec 100 10k 1meg
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
write settle_ac.raw vod source

* STEP FROM I_nom/2
let half = inom/2
alterparam first = $&half
reset
tran 50n 450u 0 50n
let vod = v(outp) - v(outn)
let source = v(sinp) - v(sinn)
let itune = i(vtsup)
write settle.raw vod source itune
.endc
.end
