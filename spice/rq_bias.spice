.subckt rq_bias ITUNE REFP REFN VBN VBNC VBP VBPC VDD VSS

* TUNING DIODE
XM1 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM2 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM3 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM4 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit

* VBP
XM5 VBP ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, plain mirror output
XM6 VBP ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, plain mirror output
XM7 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit

* VBN
* VBN is made again from VBP through a feeder cascoded like the folding sources, so the
* ratio of source to tail current does not depend on Vds. Twice I_t for matching.
* Copies of the input devices hold the diode drains at the OTA tail voltage, so the tails
* copy the diode at equal Vds whatever the input common mode. At I_min the tail sits above
* VBN and the copies fall into triode, which only gives up that correction.
* The diode is split in two halves, one under the REFP copies and one under the REFN
* copies. The halves' drains then move in antiphase with the differential input and VBN
* keeps only their common mode. One shared drain node would rise with ln cosh of the input
* and put a 2f ripple on every tail, which cost 2.5 dB of HD3 at tt.
XM8 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM9 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM10 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM11 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM12 VBN VBPC feed VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four OTA cascodes
XM13 vbndp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM14 vbndp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM15 vbndp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM16 vbndp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM17 vbndn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM18 vbndn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM19 vbndn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM20 vbndn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit
XM25 VBN REFP vbndp VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input device copy, tail Vds
XM26 VBN REFP vbndp VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input device copy, tail Vds
XM27 VBN REFN vbndn VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input device copy, tail Vds
XM28 VBN REFN vbndn VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input device copy, tail Vds

* VBPC
* The feeder hangs on ITUNE, not VBN, because VBN needs VBPC and the pair would then
* hold at zero current after power-up.
XM21 VBPC ITUNE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, plain mirror output
XM22 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ Vsg sets the folding source Vds, W for the VBPC feeder at I_max

* VBNC
XM23 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
XM24 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Vgs sets the sink Vds

.ends
