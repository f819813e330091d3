rodquad common-mode start-up from a supply ramp
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param scale=1
.param itune={itune_nom*scale}
.param driven=0

* SUPPLY AND TUNING CURRENT RAMP IN 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Itune 0 itune pwl(0 0 10u {itune})

* INPUT COMMON MODE
* Held at 0.9 V, or with driven=1 from a driving stage that powers up with the filter
* and settles at half the supply (0.81 V at 1.62 V, 0.99 V at 1.98 V).
Vinp sinp 0 pwl(0 {0.9*(1-driven)} 10u {0.9*(1-driven) + driven*vdd/2})
Vinn sinn 0 pwl(0 {0.9*(1-driven)} 10u {0.9*(1-driven) + driven*vdd/2})

.control
set num_threads=1
save inp inn xdut.out1p xdut.out1n xdut.xbq1.midp xdut.xbq1.midn xdut.xbq2.midp xdut.xbq2.midn outp outn

let round = 0
while round < 2
  if round = 0
    set case = held
  else
    set case = driven
  end
  alterparam driven = $&round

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
  write startup_{$case}_min.raw v(inp) v(inn) mid1p mid1n out1p out1n mid2p mid2n out2p out2n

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
  write startup_{$case}_nom.raw v(inp) v(inn) mid1p mid1n out1p out1n mid2p mid2n out2p out2n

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
  write startup_{$case}_max.raw v(inp) v(inn) mid1p mid1n out1p out1n mid2p mid2n out2p out2n
  let round = round + 1
end
.endc
.end
