.subckt rq_bq1 INP INN OUTP OUTN VCM VBN VBNC VBP VBPC VDD VSS

* TRANSCONDUCTORS
* gm1 reads (IN - OUT), gm2 reads (MID - OUT), both regrouped
Xgm1 INP OUTP OUTN INN MIDP MIDN CMC1 VBN VBNC VBP VBPC VDD VSS rq_ota
Xgm2 MIDP OUTP OUTN MIDN OUTP OUTN CMC2 VBN VBNC VBP VBPC VDD VSS rq_ota
Xcm1 MIDP MIDN VCM CMC1 VBN VDD VSS rq_cmfb
Xcm2 OUTP OUTN VCM CMC2 VBN VDD VSS rq_cmfb

* MIDDLE NODE C1, 5.55 pF per side less parasitics
XC1p1 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1p2 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1p3 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1p4 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1n1 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1n2 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1n3 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics
XC1n4 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ quarter of 5.3 pF, 0.25 pF left to parasitics

* OUTPUT NODE C2, 1.62 pF per side less parasitics
XC2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ 1.33 pF, 0.3 pF of the node left to estimated parasitics
XC2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=25.6 $ 1.33 pF, 0.3 pF of the node left to estimated parasitics

* ESTIMATED WIRE LOADS
Cwire_midp MIDP VSS 15f
Cwire_midn MIDN VSS 15f
Cwire_outp OUTP VSS 15f
Cwire_outn OUTN VSS 15f
Cwire_cmc1 CMC1 VSS 5f
Cwire_cmc2 CMC2 VSS 5f
.ends rq_bq1
