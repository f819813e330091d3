rodquad common-mode loop gain of the four OTA positions at both tuning ends
.include tuning.inc
.param itune={itune_nom}
.csparam imin={itune_nom*min_scale}
.csparam imax={itune_nom*max_scale}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iin vdd itune {itune}
Rin vdd itune 1G
Cin vdd itune 1p
Xbias itune in0 in0 vbn vbnc vbp vbpc vdd 0 rq_bias

* REFERENCES
Vref ref 0 0.9
Rin0 ref in0 10k
Vhold hold 0 0.9

* Each OTA reads its own output on INAN and INBP, as transconductor 2 does, which holds the
* differential mode and puts one input gate on each side. Every further gate that the node
* drives in the filter is one pair input of a load OTA, the other gate of that pair on IN0.
* Every CMFB is referred to IN0, which stands for its biquad's input.
* Load outputs are held at 0.9 V and their sinks hang on VBN. In biquad 1 the MIM sizes are
* the node totals less 85 fF for each gate (2.0 fF/um2 and 0.15 um of edge growth at tt). In
* biquad 2 they are the capacitor units and the wiring of the extracted layout (MIDP 256 fF,
* OUTP 325 fF).

* POSITION 1, BIQUAD 1 MIDDLE NODE, 5.73 PF PER SIDE
* Transconductor 1 of biquad 1 is the wide-range doublet, whose sink units are doubled.
Xota1 in0 p1 n1 in0 p1 n1 x1 vbn vbnc vbp vbpc vdd 0 rq_ota_wide
Xcmfb1 p1 n1 in0 in0 c1 vbn vdd 0 rq_cmfb
Vprobe1 x1 c1 dc 0 ac 0
Iprobe1 0 x1 dc 0 ac 0
Xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=52.97 L=52.97
Xcn1 n1 0 sky130_fd_pr__cap_mim_m3_1 W=52.97 L=52.97

* POSITION 2, BIQUAD 1 OUTPUT NODE, 1.49 PF PER SIDE
* Biquad 2's two CMFBs read this node on their reference pairs. The first load stands for
* transconductor 1 of biquad 1, whose doublet gates read this node.
Xota2 in0 p2 n2 in0 p2 n2 x2 vbn vbnc vbp vbpc vdd 0 rq_ota
Xcmfb2 p2 n2 in0 in0 c2 vbn vdd 0 rq_cmfb
Vprobe2 x2 c2 dc 0 ac 0
Iprobe2 0 x2 dc 0 ac 0
Xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=24.66 L=24.66
Xcn2 n2 0 sky130_fd_pr__cap_mim_m3_1 W=24.66 L=24.66
Xload21 p2 in0 in0 n2 hold hold vbn vbn vbnc vbp vbpc vdd 0 rq_ota_wide
Xload22 p2 in0 in0 n2 hold hold vbn vbn vbnc vbp vbpc vdd 0 rq_ota
Xrefer21 hold hold p2 n2 r21 vbn vdd 0 rq_cmfb
Xrefer22 hold hold p2 n2 r22 vbn vdd 0 rq_cmfb

* POSITION 3, BIQUAD 2 MIDDLE NODE, 16 UNITS AND 0.26 PF OF WIRING PER SIDE
Xota3 in0 p3 n3 in0 p3 n3 x3 vbn vbnc vbp vbpc vdd 0 rq_ota
Xcmfb3 p3 n3 in0 in0 c3 vbn vdd 0 rq_cmfb
Vprobe3 x3 c3 dc 0 ac 0
Iprobe3 0 x3 dc 0 ac 0
Xcp3 p3 0 sky130_fd_pr__cap_mim_m3_1 W=34.35 L=34.35
Xcn3 n3 0 sky130_fd_pr__cap_mim_m3_1 W=34.35 L=34.35

* POSITION 4, BIQUAD 2 OUTPUT NODE, 14 UNITS, 0.33 PF OF WIRING AND THE 1 PF LOAD PER SIDE
Xota4 in0 p4 n4 in0 p4 n4 x4 vbn vbnc vbp vbpc vdd 0 rq_ota
Xcmfb4 p4 n4 in0 in0 c4 vbn vdd 0 rq_cmfb
Vprobe4 x4 c4 dc 0 ac 0
Iprobe4 0 x4 dc 0 ac 0
Xcp4 p4 0 sky130_fd_pr__cap_mim_m3_1 W=32.86 L=32.86
Xcn4 n4 0 sky130_fd_pr__cap_mim_m3_1 W=32.86 L=32.86
Xnext4p p4 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xnext4n n4 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xload41 p4 in0 in0 n4 hold hold vbn vbn vbnc vbp vbpc vdd 0 rq_ota

.save v(x1) v(x2) v(x3) v(x4) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
.save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4)

.control
set num_threads=1
let ends = vector(2)
let ends[0] = imin
let ends[1] = imax
let e = 0
while e < 2
  if e = 0
    set end = low
  else
    set end = high
  end
  let value = ends[e]
  alterparam itune = $&value
  reset

  * VOLTAGE INJECTION
  alter vprobe1 acmag = 1
  alter vprobe2 acmag = 1
  alter vprobe3 acmag = 1
  alter vprobe4 acmag = 1
  ac dec 20 1 1e8
  let k = 1
  while k < 5
    let probe_v{$&k} = v(x{$&k})
    let probe_i{$&k} = i(vprobe{$&k})
    let k = k + 1
  end
  settype notype probe_v1 probe_v2 probe_v3 probe_v4 probe_i1 probe_i2 probe_i3 probe_i4
  write cmloop_{$end}_v.raw probe_v1 probe_v2 probe_v3 probe_v4 probe_i1 probe_i2 probe_i3 probe_i4
  alter vprobe1 acmag = 0
  alter vprobe2 acmag = 0
  alter vprobe3 acmag = 0
  alter vprobe4 acmag = 0

  * CURRENT INJECTION
  alter iprobe1 acmag = 1
  alter iprobe2 acmag = 1
  alter iprobe3 acmag = 1
  alter iprobe4 acmag = 1
  ac dec 20 1 1e8
  let k = 1
  while k < 5
    let probe_v{$&k} = v(x{$&k})
    let probe_i{$&k} = i(vprobe{$&k})
    let k = k + 1
  end
  settype notype probe_v1 probe_v2 probe_v3 probe_v4 probe_i1 probe_i2 probe_i3 probe_i4
  write cmloop_{$end}_i.raw probe_v1 probe_v2 probe_v3 probe_v4 probe_i1 probe_i2 probe_i3 probe_i4
  alter iprobe1 acmag = 0
  alter iprobe2 acmag = 0
  alter iprobe3 acmag = 0
  alter iprobe4 acmag = 0

  let e = e + 1
end
.endc
.end
