# Rodquad datasheet

Rodquad is a fourth-order Butterworth gm-C low-pass filter for the low-IF baseband of a
microwatt receiver, on SKY130. Two linearized biquads (Q 0.541 and 1.307) are built from four
fully differential folded-cascode OTAs with weak-inversion input pairs and
differential-difference common-mode feedback. Each transconductor reads (Vin - Vout) on one
input pair and (Vmid - Vout) on the other, so each pair sees only a small difference signal in
the passband. Transconductor 1 of biquad 1, which sees out-of-band blockers whole, is a
multi-tanh doublet with twice the linear range. One tuning current sets every transconductance, so the cutoff and the power scale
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

- **CI**: one run of `.ci/run` (`signoff run signoff/rodquad.toml`) on a clean clone at
  commit 2082d6e on 2026-12-24, biquad 2 from its extracted layout and the rest from the
  schematic with estimated wire loads.
- **datasheet**: the steps of `make datasheet`, run once on 2026-12-23 on the same netlists,
  at tt and ss_cold.
- **records**: `make records`, run once on 2026-12-24 with the model of the CI run. Figures marked model come from the
  Python model with the OTAs characterised at each corner.
- **mismatch**: `make blocker-mismatch`, run once on 2026-12-23, five fixed-seed samples at tt.
- **crossings**: `make crossings`, run once on 2026-12-24 at nine crossings of process, supply,
  temperature and passives.
- **level**: the blocker_level step of `make datasheet`, run once on 2026-12-24 on the same
  netlists at tt, ss_cold and ff_hot.

The netlists are the same in every run. Between the runs of 2026-12-23 and the CI run only
benches and the model changed.

| Parameter | Condition | Typical (tt) | Worst | Limit | Source |
|---|---|---|---|---|---|
| Cutoff (-3 dB) | I_nom | 99.95 kHz | | 85 to 115 kHz | CI |
| Cutoff at I_min | I_nom/20 | 5.22 kHz | 5.21 kHz, 6.86 kHz over the crossings | at most 10 kHz | CI, crossings |
| Cutoff at I_max | 20 I_nom | 1699 kHz | 1680 kHz, 1301 kHz over the crossings | at least 1000 kHz | CI, crossings |
| Highest gain | both tuning ends | -0.001 dB | 0.009 dB | at most 1 dB | CI |
| Lowest gain to half the cutoff | both tuning ends | -0.41 dB | -0.44 dB | at least -1 dB | CI |
| Gain at twice the cutoff | both tuning ends | -23.6 dB | -23.4 dB | at most -20 dB | CI |
| 500 kHz tone under a 10 kHz tone | 50 mVpp each, I_nom | 72.3 dB | 69.4 dB, 68.4 dB over 10 mismatch samples | at least 40 dB | CI |
| HD3 | 100 mVpp at 10 kHz, 100 kHz cutoff | -103.5 dBc | -90.5 dBc (ff_hot) | at most -40 dBc | CI |
| HD3, model | 200 mVpp at 10 kHz, 100 kHz cutoff | -89.5 dBc | -78.1 dBc (ff_hot) | at most -40 dBc (stretch) | CI, model |
| Model HD3 against the transistors | 100 mVpp at 10 kHz | 1.89 dB | 3.55 dB (ss_cold) | at most 3 dB, not met at ss_cold, pending | CI, model |
| Two-blocker IM3 | two blockers of 100 mVpp each at 3.0 and 5.9 times the cutoff, product at 2 f1 - f2 against one blocker at the input, worst of I_min, I_nom and I_max | -51.8 dBc | -47.0 dBc (ss_cold, I_min) | at most -40 dBc | CI |
| Blocker level for -40 dBc | the same blockers, level of each for a -40 dBc product, lowest of I_min, I_nom and I_max | 140.9 mVpp | 119.4 mVpp (ss_cold, I_min), 161.4 mVpp at ff_hot | | level |
| Two-blocker IM3, mismatch | the same at I_nom and I_max, five samples at tt | | -51.1 dBc | | mismatch |
| Input for -40 dBc HD3 | 10 kHz, 100 kHz cutoff | 1.52 Vpp | 1.35 Vpp (ss_cold) | | datasheet |
| In-band IM3, model | two tones of 100 mVpp each at 10 and 12 kHz, 100 kHz cutoff | -93.6 dBc | -87.5 dBc (ff_hot) | | records, model |
| Output noise | 100 Hz to 1 MHz, I_nom, from .noise | 261 uVrms | 304 uVrms | at most 500 uVrms (stretch 300 at tt) | CI |
| Output noise density | 1 kHz, I_nom | 901 nV/rtHz | 820 nV/rtHz (ss_cold) | | datasheet |
| Output offset, sigma | 30 mismatch samples | 3.73 mV | | at most 8 mV | CI |
| OTA input offset, sigma | 30 mismatch samples, transconductor 2 connection | 2.42 mV | | | CI |
| Common-mode error at the outputs, against each biquad's input | 30 mismatch samples | | 10.9 mV | at most 20 mV | CI |
| Input common-mode range | cutoff within 3% of its value at 0.9 V, passband and stop held, I_nom and I_max | +-150 mV | +-150 mV | at least +-100 mV | CI |
| Cutoff shift | input common mode 0.8 to 1.0 V, I_nom | -1.04% | +1.19% (ff_hot) | within 3% | CI |
| Cutoff shift | input common mode 0.8 to 1.0 V, I_max | +0.69% | -0.89% (ff_hot) | within 3% | CI |
| CMRR | 1 kHz, I_nom, 30 mismatch samples at tt | 65.1 dB median | 56.2 dB | at least 50 dB | CI |
| CMRR | 10 kHz, the same | 46.2 dB median | 36.3 dB | at least 46 dB, not met, pending | CI |
| CMRR | 50 kHz, the same | 32.2 dB median | 23.6 dB | at least 34 dB, not met, pending | CI |
| CMRR | the same at an input common mode of 0.8 and 1.0 V, tt and ss_cold | 64.9 and 64.9 dB median | 54.8 dB (ss_cold, 0.8 V) | | records |
| CM loop phase margin | I_min, worst of the four loops, load 0.5 and 1.5 pF a side | 77.6 deg | 76.1 deg (ff_hot) | at least 55 deg | CI |
| CM loop phase margin | I_max, the same | 63.8 deg | 62.5 deg (ff_hot), 61.1 deg over the crossings | at least 55 deg | CI, crossings |
| CM error after a supply ramp | 10 us ramp, worst of I_min, I_nom, I_max, input held at 0.9 V or ramped to VDD/2 | 1.6 mV | 8.1 mV | at most 20 mV | CI |
| CM ring after a CM step | 50 mV at the input after the ramp, peak-to-peak over the last cutoff period five periods later, worst of I_min, I_nom, I_max | 0.0051 mV | 0.0052 mV (ss_cold) | at most 1 mV | CI |
| Supply power | 100 kHz cutoff, 1.8 V, tuning current included | 5.83 uW | | at most 7 uW | CI |
| Supply power | I_min to I_max, 1.8 V | 0.29 to 115 uW | | | datasheet |
| PSRR | 1 kHz, I_nom | 95.5 dB | 96.7 dB (ss_cold), 76.9 dB over 30 mismatch samples at tt | | datasheet |
| Group delay | 1 kHz, I_nom | 4.35 us | 4.33 us (ss_cold) | | datasheet |
| Group delay variation | 1 kHz to the cutoff, I_nom | 1.98 us | 1.91 us (ss_cold) | | datasheet |
| Settling of the cutoff | ITUNE step from I_nom/2 to I_nom, output tone within 1% | 37.0 us | 36.3 us (ss_cold) | | datasheet |
| Area of biquad 2 | drawn | 56,355 um^2 | | | CI |

A common-mode input moves every node of the filter together, because each CMFB follows its
biquad's input. The differential output then comes from the mismatch of the pairs and of the
CMFBs, so the mismatch samples give the CMRR a user should plan with. The nominal netlist
reads 80.7 dB at tt (datasheet). The records run the cutoff, HD3 and CMRR at an input common
mode of 0.8, 0.9 and 1.0 V at tt and ss_cold:

| Input common mode | Cutoff at I_nom, tt | Cutoff, ss_cold | HD3, tt | HD3, ss_cold | CMRR, worst of 30 samples, tt | ss_cold |
|---|---|---|---|---|---|---|
| 0.8 V | 98.9 kHz | 100.0 kHz | -115.2 dBc | no value (rise 12.80 dB) | 56.1 dB | 54.8 dB |
| 0.9 V | 100.0 kHz | 100.8 kHz | -103.5 dBc | -105.6 dBc | 56.2 dB | 55.0 dB |
| 1.0 V | 100.8 kHz | 101.6 kHz | -89.3 dBc | -102.3 dBc | 55.9 dB | 55.1 dB |

The cutoff there is read at I_nom, and each HD3 at the tuning current that its own search finds
for 100 kHz at that common mode (records). At ss_cold and 0.8 V the hd3 bench withholds its
reading, because it rises 12.80 dB at 200 mVpp, outside 12.0 +- 0.5 dB.

## Curves

![Response at the tuning ends](response.png)

The response at I_min, I_nom and I_max, at tt and ss_cold (datasheet). A feedthrough floor
limits the far stopband, at -74.9 dB at I_min, -66.3 dB at I_nom and -62.9 dB at I_max (tt,
highest gain beyond 20 times the cutoff, read from the response bench's raw files). That is 3 to
5 dB above the floor measured with every CMFB on a fixed reference (-80, -71 and -66 dB). The CMFB reference pairs now carry the
biquad's input, and their gate-source capacitance is the likely path, which was not separated
by a run. At I_nom the floor has a notch near 550 kHz, so the 500 kHz tone of the function row
lies close to it, and that row reads 8 dB higher than with the fixed reference.

![Cutoff and power against the tuning current](tuning.png)

Cutoff and supply power against the tuning current at tt (datasheet).

![HD3 against the input amplitude](hd3_amplitude.png)

HD3 against the differential input at a tenth of the cutoff, for the linearized grouping of
this design and for the conventional grouping of the same cells (records, model, every
corner), with the transistors' HD3 at 10 kHz beside them (datasheet, tt and ss_cold). The
model has no output swing limit. The transistors cross -40 dBc at 1.52 Vpp at tt and
1.35 Vpp at ss_cold, where the outputs reach their swing limit, and clip hard above it
(-33.2 dBc at 1.4 Vpp at ss_cold). The model's figures above 1.2 Vpp are therefore not to
be used.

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

The model (rodquad/model.py) integrates the state equations of the two biquads. Each rq_ota
is two tanh pairs, with their small-signal Gm from an AC run and the tanh scale that gives
the cubic of a DC sweep near rest, a folding-node pole, an output conductance, an input
offset and a white noise current. Transconductor 1 of biquad 1 is rq_ota_wide, whose two
doublets follow their own DC sweeps as sums of offset tanh pairs. Every transconductor's
current is scaled by the ripple on VBN from two sources: the tail copies of rq_bias, which
read the filter input (1 + k v_d^2 through a measured zero and pole), and the tails of every
OTA and CMFB pair, which follow their gates' common mode and difference and couple into VBN
(a gain fitted to VBN's ripple with the biquads driven). Each node has its total
capacitance from AC runs of the whole filter with its 1 pF load. Every parameter is
characterised at I_min, I_nom and I_max at the corner and interpolated in log current. HD3
comes from harmonic balance on one period, through the same FFT and floor check as the
transistors' waveform.

A receiver designer calls it from the committed parameter files (rodquad/parameters, one a
corner, generated by `make model-params`):

```python
from rodquad.model import load
filt = load("ss_cold")
vout = filt.run(t, vin, itune_a=145e-9)   # any rising grid t, differential vin on it
vout = filt.run(t, vin, itune_a=145e-9, noise=True, offsets=True, seed=7)
```

The tuning current must lie between I_min and I_max. The model is valid for in-band inputs
up to 0.8 Vpp and two blockers up to 200 mVpp. It has no common-mode state, so HD3 under
about -95 dBc is good to the model_agreement figures below.

| Figure of the model | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| HD3, 100 mVpp at 10 kHz, 100 kHz cutoff | -101.6 dBc | -102.1 dBc | -90.2 dBc | CI |
| HD3 of its own transistor run, same condition | -103.5 dBc | -105.6 dBc | -90.5 dBc | CI |
| Two-blocker IM3 at I_nom, 100 mVpp a blocker | -56.0 dBc | -49.7 dBc | -64.5 dBc | CI |
| Cutoff at I_nom, small-signal readings | 96.7 kHz | | | CI |
| Output noise, 100 Hz to 1 MHz, thermal only | 239 uVrms | 204 uVrms | 280 uVrms | CI |

The model misses the model_agreement row (3 dB) at ss_cold, which stands in
`signoff/pending`. Once the doublet cancels most of its cubic, the in-band HD3 sits near
-104 dBc, where each CMFB's even-order sensing ripples its node's common mode at 2f (7 to
13 uV at tt) and the pairs turn that into a third harmonic, which the model does not carry
(failure log, Model). Its noise is thermal only, so it reads under the transistors' .noise,
which holds flicker and the source resistors too. Its offsets come from the sigma of one
rq_ota for all four transconductors.

The transistor points of `make records` stand beside the model at the transistors' own tuning
current and tone:

| Point | Transistors | Model | Note |
|---|---|---|---|
| tt, 10 kHz, 100 mVpp | -103.5 dBc | -101.6 dBc | rise 12.22 dB |
| tt, 10 kHz, 200 mVpp | -91.3 dBc | -89.4 dBc | |
| tt, 50 kHz (fc/2), 100 mVpp | -55.3 dBc | -55.5 dBc | rise 12.41 dB |
| tt, 50 kHz, 200 mVpp | -42.9 dBc | -43.3 dBc | |
| tt, 10 kHz, 0.8 Vpp | -62.6 dBc | -63.5 dBc | |
| ss_cold, 10 kHz, 100 mVpp | -105.7 dBc | -101.9 dBc | rise 12.28 dB |
| ss_cold, 10 kHz, 200 mVpp | -93.4 dBc | -89.6 dBc | |
| ss_cold, 50 kHz, 100 mVpp | -52.6 dBc | -53.0 dBc | rise 12.70 dB, not a third-order reading |
| ss_cold, 50 kHz, 200 mVpp | -39.9 dBc | -40.7 dBc | |
| ss_cold, 10 kHz, 0.8 Vpp | -64.3 dBc | -61.0 dBc | |
| tt, I_max, 165 kHz, 100 mVpp | -91.6 dBc | -92.2 dBc | rise 12.15 dB |

The 100 kHz cutoff points are at I_nom, the transistors' tuning current for it. At 0.8 Vpp
the doublet holds the transistors at -62.6 and -64.3 dBc (the records of the netlist with a
plain pair in that place read -46.4 and -35.0 dBc), and the model is within 0.9 dB at tt and 3.3 dB pessimistic at
ss_cold.

## Blockers

Two blockers of equal amplitude at 3.0 and 5.9 times the cutoff put their product
2 f1 - f2 at 0.1 fc, in the channel. The blocker bench measures the cutoff in the deck at I_min,
I_nom and I_max, reads the product at the output against one blocker at the input, and requires
a floor 20 dB under the reading and a rise of 11 dB or more at twice the level (CI):

| Corner | I_min, 100 mVpp | I_nom, 100 mVpp | I_max, 100 mVpp | Rise at 200 mVpp, I_min, I_nom and I_max |
|---|---|---|---|---|
| tt | -56.0 dBc | -54.5 dBc | -51.8 dBc | 27.8, 23.7 and 16.4 dB |
| ss_cold | -47.0 dBc | -47.8 dBc | -48.1 dBc | 22.4, 21.1 and 16.2 dB |
| ff_hot | -60.9 dBc | -66.0 dBc | -56.5 dBc | 28.7, 27.9 and 16.9 dB |

The product rises 2.7 to 4.6 dB for each dB of blocker level, against 2 dB for a third-order
product, so a margin in dBc is a smaller margin of level. The blocker_level step sweeps each
current from 100 to 251 mVpp a blocker in 1 dB steps, with the blocker bench's floor check,
and interpolates in dB the level at which the product reaches -40 dBc (level). Between the
two levels around that crossing the product must rise 11 dB or more per doubling.

| Corner | I_min | I_nom | I_max | Lowest, over 100 mVpp |
|---|---|---|---|---|
| tt | 140.9 mVpp | 151.0 mVpp | 166.5 mVpp | 140.9 mVpp, 3.0 dB |
| ss_cold | 119.4 mVpp | 127.0 mVpp | 143.5 mVpp | 119.4 mVpp, 1.5 dB |
| ff_hot | 161.4 mVpp | 191.6 mVpp | 196.7 mVpp | 161.4 mVpp, 4.2 dB |

At ss_cold a receiver should keep each blocker under about 119 mVpp at the filter's input. We
aim for 3 dB of level there, which the doublet does not give.

Against the blocker level at I_nom and I_max, with the model beside each (records):

| Level a blocker | tt, I_nom | tt, I_max | ss_cold, I_nom | ss_cold, I_max |
|---|---|---|---|---|
| 25 mVpp | -90.3 (model -81.8) dBc | -78.3 (-82.8) dBc | -111.0 (-79.3) dBc | -74.5 (-81.0) dBc |
| 50 mVpp | -94.1 (-75.8) dBc | -65.7 (-69.3) dBc | -72.4 (-77.2) dBc | -62.0 (-67.3) dBc |
| 100 mVpp | -54.5 (-56.0) dBc | -51.8 (-53.6) dBc | -47.8 (-49.7) dBc | -48.1 (-51.0) dBc |
| 200 mVpp | -30.8 (-31.9) dBc | -35.4 (-36.0) dBc | -26.7 (-28.0) dBc | -31.8 (-33.5) dBc |

At I_nom and 25 to 50 mVpp the doublet's third- and fifth-order terms nearly cancel, so the
product there does not grow as a product does and the model, which places the null slightly
elsewhere, is off by 5 to 32 dB. At 100 and 200 mVpp the model reads 0.6 to 2.9 dB under
the transistors: the own ripple on VBN that it now carries was fitted in band, and at the
blockers its ln cosh part does not follow the tails (before that term the two read within
0.8 dB). Five fixed-seed mismatch samples at tt read -51.1 to -54.3 dBc, every one at I_max
(mismatch, I_nom and I_max alone). The aim of -50 dBc is missed at ss_cold by 3.0 dB, at
I_min.