* Linear stand-ins for the kit's transistors: a transconductance from gate to drain
* and a gate capacitance, so that the loop gain has a closed form.
.subckt sky130_fd_pr__nfet_01v8 d g s b gm=1u cg=0
Gm d s g s {gm}
Cg g s {cg}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b gm=1u cg=0
Gm s d s g {gm}
Cg g s {cg}
.ends

* FLAT LOOP, as Magic extracts it
* The sink pulls OUT down as CMC rises, the pair and the sense diode turn OUT into
* SENSE, and the mirror and the CMC diode turn SENSE back into CMC.
.subckt flat VDD VSS
X0 cmc sense VDD VDD sky130_fd_pr__pfet_01v8 gm=20u
X1 out cmc VSS VSS sky130_fd_pr__nfet_01v8 gm=10u cg=0.2p
X2 sense out VSS VSS sky130_fd_pr__nfet_01v8 gm=5u
X3 sense sense VDD VDD sky130_fd_pr__pfet_01v8 gm=10u
X4 cmc cmc VSS VSS
+ sky130_fd_pr__nfet_01v8 gm=10u cg=0.1p
Rout out VSS 1meg
Cout out VSS 1p
Csense sense VSS 0.5p
Cw0 cmc VSS 0.05p
.ends flat

* THE SAME LOOP IN TWO CELLS, as in the schematic of biquad 1
.subckt sinks OUT CMC VDD VSS
X1 OUT CMC VSS VSS sky130_fd_pr__nfet_01v8 gm=10u cg=0.2p
Rout OUT VSS 1meg
Cout OUT VSS 1p
.ends
.subckt cmfb OUT CMC VDD VSS
X0 CMC sense VDD VDD sky130_fd_pr__pfet_01v8 gm=20u
X2 sense OUT VSS VSS sky130_fd_pr__nfet_01v8 gm=5u
X3 sense sense VDD VDD sky130_fd_pr__pfet_01v8 gm=10u
X4 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 gm=10u cg=0.1p
Csense sense VSS 0.5p
.ends
.subckt cells VDD VSS
Xgm OUT CMC VDD VSS sinks
Xcm OUT CMC VDD VSS cmfb
Cwire CMC VSS 0.05p
.ends cells
