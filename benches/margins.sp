rodquad saturation margin of every device at the tuning ends and the nominal current
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param scale={min_scale}
.param itune={itune_nom*scale}
.param cm_offset=0

* SUPPLIES AND TUNING CURRENT
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

Vinp sinp 0 dc {0.9 + cm_offset}
Vinn sinn 0 dc {0.9 + cm_offset}

.control
set num_threads=1
set width=400

* LOWEST TUNING CURRENT
op
show m : vds vdsat > margins_min.txt

* NOMINAL TUNING CURRENT
alterparam scale=1
reset
op
show m : vds vdsat > margins_nom.txt

* HIGHEST TUNING CURRENT
alterparam scale=$&max_scale
reset
op
show m : vds vdsat > margins_max.txt
.endc
.end
