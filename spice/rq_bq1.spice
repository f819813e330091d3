.subckt rq_bq1 INP INN OUTP OUTN VBN VBNC VBP VBPC VDD VSS

* TRANSCONDUCTORS
* gm1 reads (IN - OUT), gm2 reads (MID - OUT), both regrouped. Above the cutoff gm1 sees
* a blocker whole, so it is the wide-range doublet variant; gm2 sees it after one pole.
Xgm1 INP OUTP OUTN INN MIDP MIDN CMC1 VBN VBNC VBP VBPC VDD VSS rq_ota_wide
Xgm2 MIDP OUTP OUTN MIDN OUTP OUTN CMC2 VBN VBNC VBP VBPC VDD VSS rq_ota
Xcm1 MIDP MIDN INP INN CMC1 VBN VDD VSS rq_cmfb
Xcm2 OUTP OUTN INP INN CMC2 VBN VDD VSS rq_cmfb

* MIDDLE NODE C1, 5.55 pF per side less parasitics
* Trimmed from W 25.6 with the node parasitics and the folding-node phase in place, which
* had raised Q to 0.576 and put f0 at 91.2 kHz against 95.9 kHz for biquad 2.
XC1p1 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1p2 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1p3 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1p4 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1n1 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1n2 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1n3 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF
XC1n4 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=26.06 L=26.06 $ quarter of 5.5 pF

* OUTPUT NODE C2, 1.62 pF per side less parasitics, trimmed with C1
* Trimmed again from W 23.85 once the CMFB reference pairs of biquad 2 loaded this node,
* which had put Q at 0.564 and f0 at 96.5 kHz.
XC2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ about 1.0 pF
XC2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ about 1.0 pF

* ESTIMATED WIRE LOADS
Cwire_midp MIDP VSS 15f
Cwire_midn MIDN VSS 15f
Cwire_outp OUTP VSS 15f
Cwire_outn OUTN VSS 15f
Cwire_cmc1 CMC1 VSS 5f
Cwire_cmc2 CMC2 VSS 5f
.ends rq_bq1
