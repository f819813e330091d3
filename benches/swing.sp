rodquad third harmonic against amplitude at 10 kHz, 100 kHz cutoff
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param itune={itune_nom}
.csparam inom={itune_nom}
.param amp=100m
.param step=50n
.csparam tmax={step}

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so Vdd carries the filter's current alone.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}

* DIFFERENTIAL SINE, amp is the differential peak
Vinp sinp 0 dc 0.9 ac 0.5 sin(0.9 {amp/2} 10k)
Vinn sinn 0 dc 0.9 ac 0.5 180 sin(0.9 {-amp/2} 10k)

* The hd3 bench's tolerances and step, so that both read the same HD3 at 200 mVpp.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-20

.control
set num_threads=1

* SEARCH FOR A 100 kHz CUTOFF
* The cutoff scales nearly with the tuning current, so six proportional steps settle it.
set itry = "$&inom"
repeat 6
  alterparam itune = $itry
  reset
  ac dec 40 1k 1meg
  let gain = db(v(outp) - v(outn))
  meas ac g0 find gain at=1e3
  let g3 = g0 - 3
  meas ac fc when gain=$&g3 fall=1
  let inext = $itry * 100e3 / fc
  set itry = "$&inext"
end
alterparam itune = $itry
reset
let itune_na = $itry * 1e9
echo "itune_na = $&itune_na"

* AMPLITUDES IN mVpp, two periods to settle, eight to read
save outp outn sinp sinn inp inn xdut.out1p xdut.out1n xdut.xbq1.midp xdut.xbq1.midn xdut.xbq2.midp xdut.xbq2.midn
foreach level 200 400 600 800 1000 1200 1300 1400 1500 1600
  let peak = $level * 0.5e-3
  alterparam amp = $&peak
  reset
  tran $&tmax 1m 0 $&tmax
  let vod = v(outp) - v(outn)
  let source = v(sinp) - v(sinn)
  let mid1p = v(xdut.xbq1.midp)
  let mid1n = v(xdut.xbq1.midn)
  let out1p = v(xdut.out1p)
  let out1n = v(xdut.out1n)
  let mid2p = v(xdut.xbq2.midp)
  let mid2n = v(xdut.xbq2.midn)
  let out2p = v(outp)
  let out2n = v(outn)
  let vcm = (v(inp) + v(inn))/2
  write swing_{$level}.raw vod source mid1p mid1n out1p out1n mid2p mid2n out2p out2n vcm
end
.endc
.end
