rodquad common-mode start-up from a supply ramp
.include ../spice/rq_filter.spice
.include tuning.inc
.include frontend.inc
.param scale=1
.param itune={itune_nom*scale}
.param driven=0
.param kick_at=10m
.param rise=5u

* SUPPLY AND TUNING CURRENT RAMP IN 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Itune 0 itune pwl(0 0 10u {itune})

* INPUT COMMON MODE
* Held at 0.9 V, or with driven=1 from a driving stage that powers up with the filter
* and settles at half the supply (0.81 V at 1.62 V, 0.99 V at 1.98 V). After the judging
* time it steps by 50 mV towards 0.9 V, upwards when it sits there, so that the kick stays
* inside the 0.8 to 1.0 V of the datasheet.
.param settled={0.9*(1-driven) + driven*vdd/2}
.param kicked={settled + (settled > 0.9 ? -0.05 : 0.05)}
Vinp sinp 0 pwl(0 {0.9*(1-driven)} 10u {settled} {kick_at} {settled} {kick_at+rise} {kicked})
Vinn sinn 0 pwl(0 {0.9*(1-driven)} 10u {settled} {kick_at} {settled} {kick_at+rise} {kicked})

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

  * LOWEST TUNING CURRENT, 50 periods of 5 kHz, kick, 5 periods
  alterparam scale=$&min_scale
  alterparam kick_at=10m
  alterparam rise=5u
  reset
  tran 1u 11m 0 5u uic
  let mid1p = v(xdut.xbq1.midp)
  let mid1n = v(xdut.xbq1.midn)
  let out1p = v(xdut.out1p)
  let out1n = v(xdut.out1n)
  let mid2p = v(xdut.xbq2.midp)
  let mid2n = v(xdut.xbq2.midn)
  let out2p = v(outp)
  let out2n = v(outn)
  write startup_{$case}_min.raw v(inp) v(inn) mid1p mid1n out1p out1n mid2p mid2n out2p out2n

  * NOMINAL TUNING CURRENT, 50 periods of 100 kHz, kick, 5 periods
  alterparam scale=1
  alterparam kick_at=500u
  alterparam rise=500n
  reset
  tran 100n 550u 0 500n uic
  let mid1p = v(xdut.xbq1.midp)
  let mid1n = v(xdut.xbq1.midn)
  let out1p = v(xdut.out1p)
  let out1n = v(xdut.out1n)
  let mid2p = v(xdut.xbq2.midp)
  let mid2n = v(xdut.xbq2.midn)
  let out2p = v(outp)
  let out2n = v(outn)
  write startup_{$case}_nom.raw v(inp) v(inn) mid1p mid1n out1p out1n mid2p mid2n out2p out2n

  * HIGHEST TUNING CURRENT, 50 periods of 1.5 MHz or more, kick, 5 periods
  alterparam scale=$&max_scale
  alterparam kick_at=35u
  alterparam rise=50n
  reset
  tran 10n 38.4u 0 50n uic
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
