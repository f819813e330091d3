.subckt rq_cmfb OUTP OUTN REFP REFN CMC VBN VDD VSS

* DIFFERENCE PAIRS
XM1 sense OUTP tail1 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM2 refer REFP tail1 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM3 sense OUTN tail2 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM4 refer REFN tail2 VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, headroom at ss
XM5 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, I_t/4
XM6 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias unit, I_t/4

* LOADS
* The pair sources follow the input common mode while the load node sits at VDD less Vsg,
* so the loads are short and wide for a low Vsg. At 100 mV above 0.9 V, ss_cold and I_max
* the pairs keep about 100 mV of Vds - Vdsat, against 4 mV at W 4 L 4.
XM7 sense sense VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Vsg for pair headroom, 24 um2 for mirror offset
XM8 refer refer VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the sense load

* CMC DIODE
XM9 CMC sense VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror 1:2, one of two
XM10 CMC sense VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror 1:2, one of two
* W 3.14 against the sinks' 3.2 makes up for the sinks' lower Vds, which otherwise
* lifts the output common mode by about 2 mV.
XM11 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3.14 L=4.5 ad=0.911 as=0.911 pd=6.86 ps=6.86 $ trimmed copy of an OTA sink

.ends
