rodquad biquad 2 natural frequency at the nominal tuning current
.include ../spice/rq_bq2.spice
.include ../spice/rq_ota.spice
.include ../spice/rq_cmfb.spice
.include ../spice/rq_bias.spice
.include tuning.inc
.param itune={itune_nom}

* SUPPLIES AND TUNING CURRENT
* The tuning source has a supply of its own, so Vdd carries the circuit's current alone.
Vdd vdd 0 {vdd}
Vtsup tsup 0 {vdd}
Itune tsup itune {itune}
Rtune itune 0 1g
Ctune itune 0 1p

* INPUT SOURCES AND THEIR IMPEDANCE
Vinp sinp 0 dc 0.9 ac 0.5
Vinn sinn 0 dc 0.9 ac 0.5 180
Rinp sinp inp 10k
Rinn sinn inn 10k

* BIQUAD, BIAS AND NEXT-STAGE LOAD
Xbias itune inp inn vbn vbnc vbp vbpc vdd 0 rq_bias
Xdut inp inn outp outn vbn vbnc vbp vbpc vdd 0 rq_bq2
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.control
set num_threads=1
save outp outn
ac dec 100 100 10meg
let vod = v(outp) - v(outn)
let phase = cph(vod) - cph(vod)[0]
let f0 = -1
meas ac f0 when phase=-1.5707963 fall=1
if f0 > 0
  let f0_khz = f0/1e3
  echo "f0_khz = $&f0_khz"
else
  echo "f0 measurement failed"
  quit 1
end
.endc
.end
