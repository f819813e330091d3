.subckt rq_cmfb OUTP OUTN VCM CMC VBN VDD VSS

* DIFFERENCE PAIRS
XM1 sense OUTP tail1 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM2 refer VCM tail1 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM3 sense OUTN tail2 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM4 refer VCM tail2 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM5 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, I_t/4
XM6 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, I_t/4

* LOADS
XM7 sense sense VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense pole against mirror offset
XM8 refer refer VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the sense load

* CMC DIODE
XM9 CMC sense VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror 1:2, one of two
XM10 CMC sense VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror 1:2, one of two
* W 3.14 against the sinks' 3.2 makes up for the sinks' lower Vds, which otherwise
* lifts the output common mode by about 2 mV.
XM11 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.14 L=4.5 ad=0.911 as=0.911 pd=6.86 ps=6.86 $ trimmed copy of an OTA sink

.ends
