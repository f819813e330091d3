rodquad cutoff and supply power against the tuning current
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
save outp outn sinp sinn vdd i(vdd) i(vtsup)

* NINE CURRENTS, EVENLY IN LOG FROM I_min TO I_max
let ratio = (max_scale/min_scale)^(1/8)
let point = 0
while point < 9
  let scale = min_scale * ratio^point
  alterparam scale = $&scale
  reset
  ac dec 50 10 100meg
  let vod = v(outp) - v(outn)
  let source = v(sinp) - v(sinn)
  write tuning_{$&point}_ac.raw vod source

  * The supply current is read from a transient, because a failed operating point would
  * pass unseen. Its length follows the filter's time constants.
  let stop = 60u / scale
  let step = 100n / scale
  tran $&step $&stop
  let idd = i(vdd)
  let itune = i(vtsup)
  let vsup = v(vdd)
  write tuning_{$&point}_supply.raw idd itune vsup
  let point = point + 1
end
.endc
.end
