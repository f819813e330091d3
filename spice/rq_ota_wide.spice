.subckt rq_ota_wide INAP INAN INBP INBN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS
* Wide-range variant of rq_ota for transconductor 1 of biquad 1, which sees an out-of-band
* blocker whole. Each input pair of rq_ota becomes a multi-tanh doublet: two pairs in
* parallel whose halves differ in W by A = 4, so that in weak inversion each pair carries a
* built-in offset of +-n U_T ln(A), +-0.69 of 2 n U_T. A = 2 + sqrt(3) cancels the cubic
* term at zero input; A = 4 leaves a small cubic that cancels part of the fifth-order term
* at the blocker level instead (two tones of 100 mVpp, each pair at 0.30 to 0.40 of
* 2 n U_T): -56.5 dBc at 0.36 and -50.5 dBc at 0.40 from the tanh sums, against -48.8 and
* -45.2 dBc for A = 2 + sqrt(3), and the ratio is a whole number of unit devices.
* Gm per unit of tail current is 1 - tanh(ln(A)/2)^2 = 0.64 of a plain pair, so each
* doublet pair has a tail of I_t/(2 x 0.64) = 0.781 I_t, and its Gm at every tuning current
* equals that of rq_ota.

* INPUT DOUBLET A, gates INAP and INAN
* Every input device is one unit, W 4 L 2, the finger of rq_ota's drawn pairs, and the wide
* half is four units repeated (not m, so that each draws its own mismatch): the kit's models
* are binned in W, and one W 16 device against one W 4 ran in other bins, whose threshold gap
* moved the effective ratio to about 4.8 and the Gm to 0.895 of rq_ota's. 40 um2 a pair
* keeps its offset near that of rq_ota's 64 um2 pair with the doublet's lower Gm.
XM1 foldn INAP taila1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide half of pair 1, unit 1 of 4
XM2 foldn INAP taila1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
XM3 foldn INAP taila1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
XM4 foldn INAP taila1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4
XM5 foldp INAN taila1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow half of pair 1
XM6 foldn INAP taila2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow half of pair 2
XM7 foldp INAN taila2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide half of pair 2, unit 1 of 4
XM8 foldp INAN taila2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
XM9 foldp INAN taila2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
XM10 foldp INAN taila2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4

* INPUT DOUBLET B, gates INBP and INBN, built as doublet A
XM11 foldn INBP tailb1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide half of pair 1, unit 1 of 4
XM12 foldn INBP tailb1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
XM13 foldn INBP tailb1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
XM14 foldn INBP tailb1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4
XM15 foldp INBN tailb1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow half of pair 1
XM16 foldn INBP tailb2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow half of pair 2
XM17 foldp INBN tailb2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide half of pair 2, unit 1 of 4
XM18 foldp INBN tailb2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
XM19 foldp INBN tailb2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
XM20 foldp INBN tailb2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4

* TAILS
* Three bias units a pair, each W 3.125 against rq_ota's W 3 at L 15, give 3 x 3.125/3 x I_t/4
* = 0.781 I_t; the pairs draw 3.125 I_t in all against 2 I_t in rq_ota.
XM21 taila1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit, Vdsat 0.12 V at Imax
XM22 taila1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM23 taila1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM24 taila2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM25 taila2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM26 taila2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM27 tailb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM28 tailb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM29 tailb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM30 tailb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM31 tailb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit
XM32 tailb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.125 L=15 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ bias unit

* FOLDING SOURCES
* Five units a side of rq_ota's W 5 L 7 (I_t/2 each), 2.5 I_t: the doublets' 1.5625 I_t and
* an output branch of 0.9375 I_t. The output branch must carry the doublets' wider current
* range: two blockers of 100 mVpp need about 0.66 I_t a side at their peaks, over the 0.5 I_t
* of rq_ota's branch, which would clip the negative peaks at the sink.
XM33 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 125 um2 a side for offset
XM34 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM35 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM36 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM37 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM38 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM39 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM40 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM41 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM42 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit

* CASCODES, as in rq_ota; at 0.94 I_t their gm is higher, which speeds the folding pole
XM43 OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, keeps the folding node small
XM44 OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, keeps the folding node small
XM45 OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, fast sink node
XM46 OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, fast sink node

* SINKS
* Two of rq_ota's CMC-controlled sink units a side, lengthened from L 4.5 to 5.1, so that the
* CMC voltage of the rq_ota positions sinks the 0.94 I_t branch. At L 4.8 the CMFB still held
* the middle node 4.3 mV under the input common mode at Imax (0.4 mV at L 5.1).
XM47 sinkp CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=5.1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ twice rq_ota's sink
XM48 sinkp CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=5.1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ second unit
XM49 sinkn CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=5.1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ twice rq_ota's sink
XM50 sinkn CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=5.1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ second unit

.ends rq_ota_wide
