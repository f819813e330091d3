# Rodquad datasheet

Rodquad is a fourth-order Butterworth gm-C low-pass filter for the low-IF baseband of a
microwatt receiver, on SKY130. Two linearized biquads (Q 0.541 and 1.307) are built from four
fully differential folded-cascode OTAs with weak-inversion input pairs and
differential-difference common-mode feedback. Each transconductor reads (Vin - Vout) on one
input pair and (Vmid - Vout) on the other, so each pair sees only a small difference signal in
the passband. One tuning current sets every transconductance, so the cutoff and the power scale
together from below 10 kHz to above 1 MHz. The filter takes its common mode from its input:
each CMFB compares its OTA's outputs with its own biquad's input, and the bias reads the input
pins, so every node follows the driving stage's common mode.

```
           +--------------------- rq_filter ---------------------+
 INP/INN --+--> rq_bq1 (Q 0.541) --> rq_bq2 (Q 1.307) --> OUTP/OUTN --> 1 pF per side
           |     CMFBs read INP/INN   CMFBs read biquad 1's output      (next stage)
           |
 ITUNE ----+--> rq_bias --- VBN VBNC VBP VBPC to all four OTAs and CMFBs
                 (tail copies read INP/INN)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, MOS gates only, common mode 0.8 to 1.0 V |
| OUTP, OUTN | output | differential output at the input's common mode, for 1 pF per side |
| ITUNE | input | tuning current into an NMOS diode |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Input common mode | 0.8 | 0.9 | 1.0 | V |
| Tuning current ITUNE (I_min, I_nom, I_max) | 7.25 | 145 | 2900 | nA |
| Load per output side | | 1 | | pF |
| Source resistance per input side, as tested | | 10 | | kOhm |

I_nom gives a 100 kHz cutoff at the typical corner. The tuning source is tested with 1 GOhm and
1 pF in parallel. The input common-mode range is the one that the cm_range row holds at every
corner (below). There is no common-mode reference pin.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high) and ff_hot (ff,
1.98 V, 85 C, passives low). "Worst" is the worst of the three corners unless the row says
otherwise, and a figure from `make datasheet` names its other corner. The sources are:

- **CI**: one run of `signoff run signoff/rodquad.toml` on a clean clone at the closing commit
  of 2026-12-23, biquad 2 from its extracted layout and the rest from the schematic with
  estimated wire loads.
- **datasheet**: `make datasheet`, run once on 2026-12-23 on the same netlists, at tt and
  ss_cold.
- **records**: `make records`, run once on 2026-12-23. Figures marked model come from the Python
  model with the OTA characterised at each corner.
- **crossings**: `make crossings`, run once on 2026-12-23 at nine crossings of process, supply,
  temperature and passives.

| Parameter | Condition | Typical (tt) | Worst | Limit | Source |
|---|---|---|---|---|---|
| Cutoff (-3 dB) | I_nom | 100.1 kHz | | 85 to 115 kHz | CI |
| Cutoff at I_min | I_nom/20 | 5.21 kHz | 5.21 kHz, 6.84 kHz over the crossings | at most 10 kHz | CI, crossings |
| Cutoff at I_max | 20 I_nom | 1715 kHz | 1690 kHz, 1310 kHz over the crossings | at least 1000 kHz | CI, crossings |
| Highest gain | both tuning ends | 0.001 dB | 0.011 dB | at most 1 dB | CI |
| Lowest gain to half the cutoff | both tuning ends | -0.42 dB | -0.46 dB | at least -1 dB | CI |
| Gain at twice the cutoff | both tuning ends | -23.6 dB | -23.4 dB | at most -20 dB | CI |
| 500 kHz tone under a 10 kHz tone | 50 mVpp each, I_nom | 74.6 dB | 71.3 dB, 72.3 dB over 10 mismatch samples | at least 40 dB | CI |
| HD3 | 100 mVpp at 10 kHz, 100 kHz cutoff | -84.7 dBc | -81.9 dBc | at most -40 dBc | CI |
| HD3, model | 200 mVpp at 10 kHz, 100 kHz cutoff | -72.2 dBc | -69.4 dBc | at most -40 dBc (stretch) | CI, model |
| Model HD3 against the transistors | 100 mVpp at 10 kHz | 0.47 dB | 1.38 dB | at most 3 dB | CI, model |
| Input for -40 dBc HD3 | 10 kHz, 100 kHz cutoff | 0.89 Vpp | 0.75 Vpp (ss_cold) | | datasheet |
| In-band IM3, model | two tones of 100 mVpp each at 10 and 12 kHz, 100 kHz cutoff | -71.4 dBc | -68.6 dBc | | records, model |
| Output noise | 100 Hz to 1 MHz, I_nom, from .noise | 249 uVrms | 290 uVrms | at most 500 uVrms (stretch 300 at tt) | CI |
| Output noise density | 1 kHz, I_nom | 805 nV/rtHz | 734 nV/rtHz (ss_cold) | | datasheet |
| Output offset, sigma | 30 mismatch samples | 2.60 mV | | at most 8 mV | CI |
| OTA input offset, sigma | 30 mismatch samples, transconductor 2 connection | 2.42 mV | | | CI |
| Common-mode error at the outputs, against each biquad's input | 30 mismatch samples | | 13.6 mV | at most 20 mV | CI |
| Input common-mode range | cutoff within 3% of its value at 0.9 V, passband and stop held, I_nom and I_max | +-150 mV | +-150 mV | at least +-100 mV | CI |
| Cutoff shift | input common mode 0.8 to 1.0 V, I_nom | -1.02% | +1.15% (ff_hot) | within 3% | CI |
| Cutoff shift | input common mode 0.8 to 1.0 V, I_max | -0.68% | -0.74% (ff_hot) | within 3% | CI |
| CMRR | 1 kHz, I_nom, 30 mismatch samples at tt | 67.1 dB median | 56.2 dB | at least 50 dB | CI |
| CMRR | the same at an input common mode of 0.8 and 1.0 V, tt and ss_cold | 66.9 and 67.0 dB median | 55.0 dB (ss_cold, 0.8 V) | | records |
| CM loop phase margin | I_min | 79.4 deg | 78.0 deg | at least 55 deg | CI |
| CM loop phase margin | I_max | 66.2 deg | 65.1 deg, 63.5 deg over the crossings | at least 55 deg | CI, crossings |
| CM error after a supply ramp | 10 us ramp, worst of I_min, I_nom, I_max, input held at 0.9 V or ramped to VDD/2 | 1.5 mV | 8.1 mV | at most 20 mV | CI |
| Supply power | 100 kHz cutoff, 1.8 V, tuning current included | 5.31 uW | | at most 7 uW | CI |
| Supply power | I_min to I_max, 1.8 V | 0.26 to 104 uW | | | datasheet |
| PSRR | 1 kHz, I_nom | 95.5 dB | 96.7 dB (ss_cold), 85.2 dB over 30 mismatch samples at tt | | datasheet |
| Group delay | 1 kHz, I_nom | 4.34 us | 4.31 us (ss_cold) | | datasheet |
| Group delay variation | 1 kHz to the cutoff, I_nom | 2.00 us | 1.94 us (ss_cold) | | datasheet |
| Settling of the cutoff | ITUNE step from I_nom/2 to I_nom, output tone within 1% | 34.0 us | 33.3 us (ss_cold) | | datasheet |
| Area of biquad 2 | drawn | 56,355 um^2 | | | CI |

A common-mode input moves every node of the filter together, because each CMFB follows its
biquad's input. The differential output then comes from the mismatch of the pairs and of the
CMFBs, so the mismatch samples give the CMRR a user should plan with. The nominal netlist
reads 80.7 dB at tt (datasheet). The records run the cutoff, HD3 and CMRR at an input common
mode of 0.8, 0.9 and 1.0 V at tt and ss_cold:

| Input common mode | Cutoff at I_nom, tt | Cutoff, ss_cold | HD3, tt | HD3, ss_cold | CMRR, worst of 30 samples, tt | ss_cold |
|---|---|---|---|---|---|---|
| 0.8 V | 99.1 kHz | 100.3 kHz | -85.0 dBc | -82.3 dBc | 56.1 dB | 55.0 dB |
| 0.9 V | 100.1 kHz | 101.1 kHz | -84.7 dBc | -81.9 dBc | 56.2 dB | 55.1 dB |
| 1.0 V | 100.9 kHz | 101.9 kHz | -83.5 dBc | -81.7 dBc | 56.1 dB | 55.2 dB |

The cutoff there is read at I_nom, and each HD3 at the tuning current that its own search finds
for 100 kHz at that common mode (records).

## Curves

![Response at the tuning ends](response.png)

The response at I_min, I_nom and I_max, at tt and ss_cold (datasheet). A feedthrough floor
limits the far stopband, at -73.7 dB at I_min, -65.2 dB at I_nom and -61.7 dB at I_max (tt,
highest gain beyond 20 times the cutoff). That is 5 to 6 dB above the floor measured with every
CMFB on a fixed reference (-80, -71 and -66 dB). The CMFB reference pairs now carry the
biquad's input, and their gate-source capacitance is the likely path, which was not separated
by a run. At I_nom the floor has a notch near 550 kHz, so the 500 kHz tone of the function row
lies close to it, and that row reads 8 dB higher than with the fixed reference.

![Cutoff and power against the tuning current](tuning.png)

Cutoff and supply power against the tuning current at tt (datasheet).

![HD3 against the input amplitude](hd3_amplitude.png)

HD3 against the differential input at a tenth of the cutoff, for the linearized grouping of
this design and for the conventional grouping of the same cells (records, model, every
corner), with the transistors' HD3 at 10 kHz beside them (datasheet, tt and ss_cold). The
model has no output swing limit. At tt the two agree within 0.5 dB at 0.8 Vpp (-46.4 dBc on
the transistors, -46.9 dBc in the model). At ss_cold the transistors leave the model above
about 0.8 Vpp (-35.0 against -43.6 dBc). With every node following the input, the output
common mode there moves by only 7.5 mV (3.3 mV at tt), so the common-mode loop is no longer
the evident limit, and the cause has not been found. The model's figures above 0.8 Vpp at
ss_cold are therefore not to be used.

![HD3 against the tone frequency](hd3_tone.png)

HD3 against the tone frequency over the cutoff at 100 mVpp, at I_min, I_nom and I_max and for
the conventional grouping (records, model, tt), with transistor points at 10 and 50 kHz at
I_nom and at a tenth of the cutoff at I_max.

![Output noise density](noise.png)

Differential output noise density at I_nom, at tt and ss_cold (datasheet).

![Layout of biquad 2](rq_bq2_layout.png)

Biquad 2 as drawn (56,355 um^2). The plots are generated by `python3 -m rodquad.plots` within
`make datasheet`, and the layout picture by `make layout-png`.

## Model

The model (rodquad/model.py) integrates the state equations of the two biquads. Each
transconductor is two tanh pairs, with their small-signal Gm from an AC run and their V_s
from a DC sweep, a folding-node pole, an output conductance, an input offset and a white
noise current. Each node has its total capacitance from AC runs of the whole filter with its
1 pF load. Every parameter is characterised at I_min, I_nom and I_max at the corner, and
interpolated in log current between them.

| Figure of the model | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| HD3, 100 mVpp at 10 kHz, 100 kHz cutoff | -84.3 dBc | -81.5 dBc | -87.2 dBc | CI |
| HD3 of its own transistor run, same condition | -84.7 dBc | -81.9 dBc | -85.8 dBc | CI |
| Cutoff at I_nom, small-signal readings | 97.1 kHz | 98.3 kHz | 94.9 kHz | CI at tt, the model_cutoff bench run alone with `signoff sim` at the other two |
| Output noise, 100 Hz to 1 MHz, thermal only | 227 uVrms | 195 uVrms | 267 uVrms | records |
| Output offset sigma, from the OTA sigma | 3.42 mV | | | records |

The model's cutoff is 2 to 5% under the transistors' at I_nom, because it takes one folding
pole from the schematic OTA and the extracted OTAs of biquad 2 carry more folding-node
capacitance (failure log, Model). Its HD3 search runs at its own tuning current for 100 kHz.
Its noise is thermal only, so it reads under the transistors' .noise (249, 215 and 290 uVrms),
which holds flicker and the source resistors too. Its offset comes from the 2.42 mV sigma of
one OTA, and transconductor 1 of each biquad reaches the output.

The transistor points of `make records` stand beside the model at the transistors' own tuning
current and tone:

| Point | Transistors | Model | Rise of the transistors' HD3 at twice the amplitude |
|---|---|---|---|
| tt, 10 kHz, 100 mVpp, 100 kHz cutoff | -84.72 dBc | -83.48 dBc | 12.12 dB |
| tt, 50 kHz, 100 mVpp, 100 kHz cutoff | -54.29 dBc | -52.81 dBc | 12.04 dB |
| ss_cold, 10 kHz, 100 mVpp, 100 kHz cutoff | -81.91 dBc | -80.81 dBc | 12.14 dB |
| ss_cold, 50 kHz, 100 mVpp, 100 kHz cutoff | -51.58 dBc | -50.26 dBc | 12.51 dB |
| tt, I_max, 167 kHz (a tenth of the model's cutoff), 100 mVpp | -88.35 dBc | -86.20 dBc | 12.06 dB |

The ss_cold point at 50 kHz rises 12.51 dB, just outside the 12.0 +- 0.5 dB that marks a clean
third-order reading, so it is kept and listed here but not taken as a third-order figure. The
I_max point differs by 2.2 dB, the largest of the five, which fits the extra folding-node delay
of biquad 2 that the model leaves out. At I_nom the model's HD3 crosses -40 dBc between 0.8 and
1.2 Vpp at tt and ss_cold and between 1.2 and 1.6 Vpp at ff_hot (steps of the sweep). With the
conventional grouping of the same cells it is over -40 dBc already at 0.1 Vpp (0.05 Vpp at
ss_cold).
