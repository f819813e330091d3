rodquad cutoff at the nominal tuning current
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param itune={itune_nom}
.param cm_offset=0

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so Vdd carries the filter's current alone.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

* cm_offset moves the input common mode from 0.9 V.
Vinp sinp 0 dc {0.9 + cm_offset} ac 0.5
Vinn sinn 0 dc {0.9 + cm_offset} ac 0.5 180

.control
set num_threads=1
op
let cm_out = (v(outp) + v(outn))/2
echo "op_cm_out_v = $&cm_out"
ac dec 50 1k 10meg
let vod = v(outp) - v(outn)
let vod1 = v(xdut.out1p) - v(xdut.out1n)
let vin = v(inp) - v(inn)
write cutoff.raw vod vod1 vin
.endc
.end
