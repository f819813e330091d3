rodquad OTA input offset at the nominal tuning current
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

* REFERENCES
Vref vref 0 0.9
Rin0 vref in0 10k

* OTA IN THE TRANSCONDUCTOR 2 CONNECTION
* Pair A reads (IN0 - OUTP) and pair B (OUTN - IN0), so the differential output settles at
* the input-referred offset, with the sign of an offset added to each pair's input. The load
* is the biquad 1 middle-node capacitor, which keeps the common-mode loop well damped.
Xbias itune in0 in0 vbn vbnc vbp vbpc vdd 0 rq_bias
Xota in0 outp outn in0 outp outn cmc vbn vbnc vbp vbpc vdd 0 rq_ota
Xcmfb outp outn in0 in0 cmc vbn vdd 0 rq_cmfb
XCp outp 0 sky130_fd_pr__cap_mim_m3_1 W=52.97 L=52.97
XCn outn 0 sky130_fd_pr__cap_mim_m3_1 W=52.97 L=52.97

.control
set num_threads=1

* OFFSET FROM A TRANSIENT
* Read from a transient because a failed operating point falls back to a transient one unseen.
save outp outn
tran 1u 100u 0 1u
let vod = v(outp) - v(outn)
meas tran early avg vod from=60u to=80u
meas tran late avg vod from=80u to=100u

* SETTLING, the two windows must agree within 10 uV
let drift = abs(late - early)
if drift > 10e-6
  echo "ota_offset: output still moves by $&drift V"
  quit 1
end
let vos_mv = late * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
