rodquad output offset and common mode at zero input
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

* OFFSET AND COMMON MODE FROM A TRANSIENT
* Read from a transient because a failed operating point falls back to a transient one unseen.
save outp outn inp inn xdut.out1p xdut.out1n xdut.xbq1.midp xdut.xbq1.midn xdut.xbq2.midp xdut.xbq2.midn
tran 1u 300u 0 2u
let vod = v(outp) - v(outn)
let mid1p = v(xdut.xbq1.midp)
let mid1n = v(xdut.xbq1.midn)
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let mid2p = v(xdut.xbq2.midp)
let mid2n = v(xdut.xbq2.midn)
let out2p = v(outp)
let out2n = v(outn)
write offset.raw vod v(inp) v(inn) mid1p mid1n out1p out1n mid2p mid2n out2p out2n

* RESPONSE OF THE SAME SAMPLE
ac dec 40 100 10meg
let vod = v(outp) - v(outn)
write offset_ac.raw vod
.endc
.end
