.subckt rq_bq2 INP INN OUTP OUTN VBN VBNC VBP VBPC VDD VSS

* TRANSCONDUCTORS
Xgm1 INP OUTP OUTN INN MIDP MIDN CMC1 VBN VBNC VBP VBPC VDD VSS rq_ota
Xgm2 MIDP OUTP OUTN MIDN OUTP OUTN CMC2 VBN VBNC VBP VBPC VDD VSS rq_ota
Xcm1 MIDP MIDN INP INN CMC1 VBN VDD VSS rq_cmfb
Xcm2 OUTP OUTN INP INN CMC2 VBN VDD VSS rq_cmfb

* Unit counts are trimmed on the extracted layout. The first 15 and 20 units, sized for
* 0.3 pF of parasitics a node, gave f0 86.2 kHz and Q 1.525 there (bq2 bench, tt). Sixteen
* and fourteen give Q 1.32 with f0 level with biquad 1 (cutoff bench, tt).

* MIDDLE NODE C1, 8 um unit cells
XC1p1 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p2 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p3 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p4 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p5 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p6 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p7 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p8 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p9 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p10 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p11 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p12 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p13 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p14 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p15 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1p16 MIDP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n1 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n2 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n3 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n4 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n5 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n6 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n7 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n8 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n9 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n10 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n11 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n12 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n13 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n14 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n15 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC1n16 MIDN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* OUTPUT NODE C2, 8 um unit cells, with the 1 pF load
XC2p1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p5 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p6 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p8 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p9 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p10 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p11 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p12 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p13 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2p14 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n5 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n6 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n7 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n8 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n9 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n10 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n11 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n12 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n13 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2n14 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends rq_bq2
