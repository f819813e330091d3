rodquad supply and common-mode rejection at 1 kHz, nominal tuning current
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param itune={itune_nom}

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so the ripple on Vdd reaches the filter alone.
Vdd vdd 0 dc {vdd} ac 0
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

Vinp sinp 0 dc 0.9 ac 0
Vinn sinn 0 dc 0.9 ac 0

.control
set num_threads=1
save outp outn sinp sinn vdd
let round = 0
while round < 2
  * One input resistor 1% high turns common mode into differential mode.
  if round = 0
    set case = balanced
  else
    set case = rin
    alter rinp = 10.1k
  end

  * DIFFERENTIAL INPUT
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter vinn acphase = 180
  ac lin 1 1k 1k
  let vod = v(outp) - v(outn)
  let source = v(sinp) - v(sinn)
  write rejection_dm_{$case}.raw vod source

  * COMMON-MODE INPUT
  alter vinp acmag = 1
  alter vinn acmag = 1
  alter vinn acphase = 0
  ac lin 1 1k 1k
  let vod = v(outp) - v(outn)
  let source = (v(sinp) + v(sinn))/2
  write rejection_cm_{$case}.raw vod source
  alter vinp acmag = 0
  alter vinn acmag = 0

  * SUPPLY RIPPLE
  alter vdd acmag = 1
  ac lin 1 1k 1k
  let vod = v(outp) - v(outn)
  let source = v(vdd)
  write rejection_supply_{$case}.raw vod source
  alter vdd acmag = 0
  let round = round + 1
end
.endc
.end
