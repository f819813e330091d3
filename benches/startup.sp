rodquad common-mode start-up from a supply ramp
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param scale=1
.param itune={itune_nom*scale}

* SUPPLY AND TUNING CURRENT RAMP IN 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Itune 0 itune pwl(0 0 10u {itune})

Vinp sinp 0 dc 0.9
Vinn sinn 0 dc 0.9

.control
set num_threads=1
save vcm xdut.out1p xdut.out1n xdut.xbq1.midp xdut.xbq1.midn xdut.xbq2.midp xdut.xbq2.midn outp outn

* LOWEST TUNING CURRENT, 50 periods of 5 kHz
alterparam scale=$&min_scale
reset
tran 1u 10.05m 0 5u uic
let mid1p = v(xdut.xbq1.midp)
let mid1n = v(xdut.xbq1.midn)
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let mid2p = v(xdut.xbq2.midp)
let mid2n = v(xdut.xbq2.midn)
let out2p = v(outp)
let out2n = v(outn)
let vcm = v(vcm)
write startup_min.raw mid1p mid1n out1p out1n mid2p mid2n out2p out2n vcm

* NOMINAL TUNING CURRENT, 50 periods of 100 kHz
alterparam scale=1
reset
tran 100n 510u 0 500n uic
let mid1p = v(xdut.xbq1.midp)
let mid1n = v(xdut.xbq1.midn)
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let mid2p = v(xdut.xbq2.midp)
let mid2n = v(xdut.xbq2.midn)
let out2p = v(outp)
let out2n = v(outn)
let vcm = v(vcm)
write startup_nom.raw mid1p mid1n out1p out1n mid2p mid2n out2p out2n vcm

* HIGHEST TUNING CURRENT, 50 periods of 1.5 MHz or more
alterparam scale=$&max_scale
reset
tran 10n 36u 0 50n uic
let mid1p = v(xdut.xbq1.midp)
let mid1n = v(xdut.xbq1.midn)
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let mid2p = v(xdut.xbq2.midp)
let mid2n = v(xdut.xbq2.midn)
let out2p = v(outp)
let out2n = v(outn)
let vcm = v(vcm)
write startup_max.raw mid1p mid1n out1p out1n mid2p mid2n out2p out2n vcm
.endc
.end
