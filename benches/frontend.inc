* TUNING SOURCE IMPEDANCE, 1 GOhm || 1 pF
Rtune itune 0 1g
Ctune itune 0 1p

* INPUT SOURCE IMPEDANCE
Rinp sinp inp 10k
Rinn sinn inn 10k

* FILTER AND NEXT-STAGE LOAD
Xdut inp inn outp outn itune vdd 0 rq_filter
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
