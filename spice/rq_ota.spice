.subckt rq_ota INAP INAN INBP INBN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS

* INPUT PAIRS
XM1 foldn INAP taila VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion to Imax, 32 um2 for offset
XM2 foldp INAN taila VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion to Imax, 32 um2 for offset
XM3 foldn INBP tailb VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion to Imax, 32 um2 for offset
XM4 foldp INBN tailb VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion to Imax, 32 um2 for offset

* TAILS
XM5 taila VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM6 taila VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM7 taila VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM8 taila VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM9 tailb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM10 tailb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM11 tailb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax
XM12 tailb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, Vdsat 0.12 V at Imax

* FOLDING SOURCES
XM13 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 105 um2 a side for offset
XM14 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 105 um2 a side for offset
XM15 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 105 um2 a side for offset
XM16 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 105 um2 a side for offset
XM17 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 105 um2 a side for offset
XM18 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 105 um2 a side for offset

* CASCODES
XM19 OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, keeps the folding node small
XM20 OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, keeps the folding node small
XM21 OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, fast sink node
XM22 OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, fast sink node

* SINKS
* The whole sink follows CMC, which gives the feedback +-0.5 I_t of range.
XM23 sinkp CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=4.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 14 um2 for offset, L 4.5 for the CMC pole at Imax
XM24 sinkn CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=4.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 14 um2 for offset, L 4.5 for the CMC pole at Imax

.ends
