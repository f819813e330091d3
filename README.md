# Rodquad

Rodquad is a fourth-order Butterworth gm-C low-pass filter for the low-IF baseband of a
microwatt receiver, on SKY130. Two linearized biquads (Q 0.541 and 1.307) are built from
four fully differential folded-cascode OTAs with weak-inversion input pairs and
differential-difference common-mode feedback. One tuning current sets every
transconductance, so the cutoff moves from below 10 kHz to above 1 MHz and the power
scales with it. At a 100 kHz cutoff the filter draws under 7 uW from 1.8 V at the typical
corner.

Each transconductor reads (Vin - Vout) on one input pair and (Vmid - Vout) on the other.
In the passband the output follows the input, so each weak-inversion pair sees only a
small difference signal, and the third harmonic stays far below the tanh limit of a
conventional gm-C stage. Above the cutoff that no longer holds for transconductor 1 of
biquad 1, which sees an out-of-band blocker whole, so its input pairs are multi-tanh doublets
(rq_ota_wide, see Design notes).

The filter takes its common mode from its input. Each CMFB compares its OTA's outputs with
its own biquad's input, and the bias reads the input pins for its tail-voltage copies, so
every node follows the driving stage's common mode and no reference voltage is needed.

```
           +--------------------- rq_filter ---------------------+
 INP/INN --+--> rq_bq1 (Q 0.541) --> rq_bq2 (Q 1.307) --> OUTP/OUTN --> 1 pF per side
           |     CMFBs read INP/INN   CMFBs read biquad 1's output      (next stage)
           |
 ITUNE ----+--> rq_bias --- VBN VBNC VBP VBPC to all four OTAs and CMFBs
                 (tail copies read INP/INN)
```

## Results

All figures below come from one run of `.ci/run` on a clean clone (`signoff run` on each
configuration in signoff/) at commit 2082d6e on 2026-12-24. Biquad 2 is simulated from its
extracted layout (capacitance only) in every bench, and the rest of the filter from the
schematic with estimated wire loads. signoff labels such a mixed run "schematic" in its
tables. The corner columns are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high)
and ff_hot (ff, 1.98 V, 85 C, passives low).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function (500 kHz tone under the 10 kHz tone) | at least 40 dB | 72.3 dB | 69.4 dB | 77.2 dB |
| cutoff at I_nom = 145 nA | 85 to 115 kHz | 99.95 kHz | | |
| tune_low, cutoff at I_nom/20 | at most 10 kHz | 5.22 kHz | 5.21 kHz | 5.21 kHz |
| tune_high, cutoff at 20 I_nom | at least 1000 kHz | 1699 kHz | 1685 kHz | 1680 kHz |
| tune_gain_max, both ends | at most 1 dB | -0.001 dB | -0.004 dB | 0.009 dB |
| tune_gain_min, both ends | at least -1 dB | -0.41 dB | -0.44 dB | -0.35 dB |
| tune_stop, gain at twice the cutoff | at most -20 dB | -23.6 dB | -23.4 dB | -23.8 dB |
| hd3, 100 mVpp at 10 kHz, 100 kHz cutoff | at most -40 dBc | -103.5 dBc | -105.6 dBc | -90.5 dBc |
| noise, 100 Hz to 1 MHz, estimated from .noise | at most 500 uVrms | 261 uVrms | 226 uVrms | 304 uVrms |
| noise_stretch | at most 300 uVrms (stretch) | 261 uVrms | | |
| offset, sigma of 30 mismatch samples | at most 8 mV | 3.73 mV | | |
| cm_pm_low, CM loop phase margin at I_min, worst of four loops and two loads | at least 55 deg | 77.6 deg | 78.3 deg | 76.1 deg |
| cm_pm_high, CM loop phase margin at I_max, worst of four loops and two loads | at least 55 deg | 63.8 deg | 65.6 deg | 62.5 deg |
| startup, CM error after a supply ramp | at most 20 mV | 1.6 mV | 2.6 mV | 8.1 mV |
| power at 100 kHz cutoff, 1.8 V | at most 7 uW | 5.83 uW | | |
| model_agreement, model HD3 against the transistors (model) | at most 3 dB | 1.89 dB | 3.55 dB, missed | 0.36 dB |
| model_hd3_200, 200 mVpp at 10 kHz (model) | at most -40 dBc (stretch) | -89.5 dBc | -89.8 dBc | -78.1 dBc |

Every row above comes from the transistors except the two marked model, which come from the
Python model with the OTAs characterised at the same corner. model_agreement is missed at
ss_cold, and it stands in `signoff/pending`. Once the doublet cancels most of its cubic, the
in-band HD3 sits near -104 dBc, where each CMFB's even-order sensing ripples its node's
common mode at 2f and the pairs turn that into a third harmonic, which the model does not
carry. Its six attempts are in the [failure log](doc/failures.md). The startup row reads
each OTA output against its own biquad's input common mode, with the input held at 0.9 V and
with a driving stage that ramps up with the supply and settles at half of it, and gives the
worse case. After its judging time the input common mode steps by 50 mV through the source
resistance, and the project's startup_ring row reads what is left five periods later.

The cm_pm rows break each CM loop at its own CMC inside both biquads with Tian's probe, in
the whole filter as the run simulates it (biquad 2 extracted), with the load at 0.5 and at
1.5 pF a side. At both tuning ends and every corner the worst loop is biquad 1's output at
0.5 pF. The [datasheet](doc/datasheet.md) gives every figure with its condition and source,
and the curves.

The project adds rows of its own. Five hold the filter where a receiver drives it, and one
shows that no CM loop rings.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cm_range, input common-mode offset from 0.9 V with the cutoff within 3% and the passband and stop figures held, worse of I_nom and I_max | at least 100 mV | 150 mV | 150 mV | 150 mV |
| cmrr, 1 kHz at I_nom, worst of 30 mismatch samples | at least 50 dB | 56.2 dB (median 65.1 dB) | | |
| cmrr_10k, the same at 10 kHz | at least 46 dB | 36.3 dB (median 46.2 dB), missed | | |
| cmrr_50k, the same at 50 kHz | at least 34 dB | 23.6 dB (median 32.2 dB), missed | | |
| blocker, two blockers of 100 mVpp each at 3.0 and 5.9 times the cutoff, product at 2 f1 - f2 against one blocker at the input, worst of I_min, I_nom and I_max | at most -40 dBc | -51.8 dBc | -47.0 dBc | -56.5 dBc |
| startup_ring, largest peak-to-peak of an OTA output's CM error over the last cutoff period, five periods after a 50 mV CM step at the input, worst of I_min, I_nom and I_max | at most 1 mV | 0.0051 mV | 0.0052 mV | 0.0043 mV |

cmrr_10k and cmrr_50k are missed and stand in `signoff/pending`: the CM loops cross unity
near the cutoff, so each node's common mode lags its biquad's input, and the regrouped pairs
turn that lag into a differential input. A faster CMFB with floating node capacitors was
tried and not merged (failure log, Common-mode tracking). The blocker row's worst current is
I_max at tt and ff_hot and I_min at ss_cold.

The cmin bench steps the input common mode from 150 mV under 0.9 V to 150 mV over it in
25 mV steps, so 150 mV is the whole sweep. Within +-100 mV the cutoff moves by at most
-1.04%, -0.86% and +1.19% at I_nom and +0.69%, +0.52% and -0.89% at I_max, at tt, ss_cold
and ff_hot. We aim for 1%, which the tt and ff_hot figures at I_nom miss slightly.

Five more rows run on fixed-seed mismatch samples at tt, and each sample must hold.

| Row | Limit | Range over the samples |
|---|---|---|
| offset_cm, worst OTA output common mode against its biquad's input, 30 samples | at most 20 mV | 2.4 to 10.9 mV |
| offset_fc, cutoff at I_nom, 30 samples | 85 to 115 kHz | 94.5 to 104.9 kHz |
| offset_gain_max, 30 samples | at most 1 dB | -0.023 to 0.012 dB |
| offset_gain_min, 30 samples | at least -1 dB | -0.46 to -0.25 dB |
| function_mismatch, two tones, 10 samples | at least 40 dB | 68.4 to 75.7 dB |

Two more rows of its own hold the model. model_fc, the model's cutoff at I_nom from small-signal
readings alone (85 to 115 kHz at tt), reads 96.7 kHz and catches the planted fault
pair_sizing. ota_offset_sigma prints the input offset of one OTA over 30 samples at tt
(2.42 mV), which the model carries to the output, and has no limit of its own.

Biquad 2 has its own configuration of kind analog, signoff/rq_bq2.toml. Its drawn layout
(below) is clean in DRC (KLayout's deck and Magic's full rules) and matches its schematic in
LVS. Its area is 56,355 um^2. The bq2_f0 row (biquad 2 alone, extracted, at I_nom with its
1 pF load, 85 to 115 kHz) reads 99.4 kHz at tt.

![Biquad 2 layout](doc/rq_bq2_layout.png)

The picture is generated from the built GDS by `make layout-png` (layout/png.py). The
cutoff bench also prints the natural frequency and Q of each biquad. At tt they are
100.2 kHz and 0.541 for biquad 1 and 99.5 kHz and 1.309 for biquad 2, against a Q of 0.541
and 1.307 for the Butterworth response.

`.ci/run` on that clean clone took 749 s on 8 cores (438 tests, both configurations, their
faults). signoff/rq_bq2.toml ends SIGNOFF PASS. signoff/rodquad.toml ends SIGNOFF OPEN,
because model_agreement, cmrr_10k and cmrr_50k are missed and stand in `signoff/pending`.

The same table comes out of any run with
`python3 -m rodquad.results build/signoff/rodquad/spec/values.csv`. Items not built or not
met are listed with their reasons in `signoff/pending`, which CI prints.

## Design notes

### Blockers

In band each pair of transconductor 1 of biquad 1 sees only the small difference of input
and output, but above the cutoff the output of biquad 1 is small and the pair sees an
out-of-band blocker whole. Two blockers of 100 mVpp each at 3.0 and 5.9 times the cutoff
then put an IM3 product at 0.1 fc, in the channel. That one transconductor is therefore
rq_ota_wide. Each of its two input pairs is a multi-tanh doublet, two pairs in parallel
whose halves differ in W by a ratio of 4, built of W 4 L 2 units, one in the narrow half and
four in the wide.
Each pair then carries a built-in offset of n U_T ln 4, and the cubic terms of the two pairs
nearly cancel. A ratio of 2 + sqrt(3) cancels the cubic exactly at zero input, and 4 leaves
a small cubic that cancels part of the fifth-order term at the blocker level. Its Gm per unit
of tail current is 0.64 of a plain pair, so its tails carry 1.56 times rq_ota's, and its
output branch is nearly doubled (0.94 I_t a side) to carry the doublet's wider current range.
The other three transconductors see the blockers after one or more poles and stay rq_ota.

The trade, each figure from the bench named beside it, in the closing `signoff run` unless the
row says otherwise (the rq_ota column is the closing run of the design before this change):

| Figure | rq_ota in that place | rq_ota_wide | Run |
|---|---|---|---|
| Two-blocker IM3, worse of I_nom and I_max, tt / ss_cold / ff_hot | -30.7 / -27.7 / -34.2 dBc | -51.8 / -47.8 / -56.5 dBc | blocker bench (the rq_ota column on a copy of the tree, read without the rise check, because that product compresses at 200 mVpp) |
| In-band HD3, 100 mVpp at 10 kHz, tt / ss_cold / ff_hot | -84.7 / -81.9 / -85.8 dBc | -103.5 / -105.6 / -90.5 dBc | hd3 bench |
| Input for -40 dBc HD3 at 10 kHz, tt / ss_cold | 0.89 / 0.75 Vpp | 1.52 / 1.35 Vpp | swing bench of the datasheet |
| Power at 100 kHz, tt | 5.31 uW | 5.83 uW | power bench |
| Noise, 100 Hz to 1 MHz, tt / ss_cold / ff_hot | 249 / 215 / 290 uVrms | 262 / 226 / 304 uVrms | noise bench |
| Output offset sigma, 30 samples at tt | 2.60 mV | 3.73 mV | offset bench (the added devices change every draw) |
| Gate area of the transconductor | 737 um^2 | 1148 um^2 | sum of W L in the two netlists (not drawn) |

The blocker bench runs I_min, I_nom and I_max and prints the worst: -51.8, -47.0 and
-56.5 dBc at tt, ss_cold and ff_hot, limited at I_max, I_min and I_max (closing CI run). The
aim of -50 dBc at every corner is missed at ss_cold by 3.0 dB. At -20 C each pair sees about
0.42 of 2 n U_T per blocker, where an ideal doublet of ratio 4 gives -48.7 dBc, so at I_nom
and I_max (-47.8 and -48.1 dBc) the product is the doublet's own fifth-order term. At I_min
it lies 1 dB higher and moved with the width of the tail copies in a trial (failure log), so
the VBN path adds to it there, which was not separated by a run. A triplet read -61.9 dBc at
ss_cold but sat near a null of its higher terms at tt and ff_hot, where the bench withholds a
reading that does not rise 11 dB at 200 mVpp. The attempts are in the
[failure log](doc/failures.md). The doublet's cancellation depends on matching, and
`make blocker-mismatch` read five fixed-seed samples at tt on 2026-12-23: -51.1 to -54.3 dBc,
every one limited at I_max (the bench then ran I_nom and I_max alone).

The product rises 2.7 to 4.6 dB for each dB of blocker level, so its margin in dBc is a smaller
margin of level. The datasheet's blocker_level step sweeps each tuning current from 100 to
251 mVpp a blocker in 1 dB steps and interpolates the level at which the product reaches
-40 dBc. The lowest of the three currents, I_min at every corner, is 140.9, 119.4 and
161.4 mVpp at tt, ss_cold and ff_hot, which is 3.0, 1.5 and 4.2 dB over the row's 100 mVpp
(`signoff sim benches/datasheet.toml blocker_level --corner tt,ss_cold,ff_hot`, 2026-12-24).
We aim for 3 dB at ss_cold, which the doublet does not give.

## Checks outside CI

`make margins` and `make model-speed` ran on 2026-12-24 and `make step` and
`make blocker-mismatch` on 2026-12-23, each on the circuit of the closing run (the changes
between those dates are in benches and the model, not in the netlists).

| Target | tt | ss_cold | ff_hot |
|---|---|---|---|
| `make margins`, smallest Vds - Vdsat at I_max, input common mode 0.9 V | 80.3 mV | 47.8 mV | 100.7 mV |
| `make margins`, the same at 0.8 V | 34.1 mV | 13.4 mV | 55.8 mV |
| `make margins`, the same at 1.0 V | 79.7 mV | 47.8 mV | 100.1 mV |
| `make margins`, smallest at I_nom, 0.9 V | 78.8 mV | 74.8 mV | -22.4 mV |
| `make margins`, the same at 0.8 V | 78.2 mV | 75.4 mV | 46.1 mV |
| `make margins`, the same at 1.0 V | 16.3 mV | 74.2 mV | -53.0 mV |
| `make margins`, smallest at I_min, all devices, 0.9 V | -40.6 mV | 25.8 mV | -77.1 mV |
| `make margins`, smallest at I_min without the four VBN drain copies, 0.8 to 1.0 V | 44.2 mV | 40.1 mV | 49.0 mV |
| `make step`, hd3 at T/2000 and T/4000 | -103.52 and -103.52 dBc | -105.60 and -105.60 dBc | -90.533 and -90.533 dBc |
| `make blocker-mismatch`, two-blocker IM3 of five samples | -51.1 to -54.3 dBc | | |
| `make model-speed`, model and transistors on the hd3 row's record | 0.45 s against 65.6 s, ratio 147 | | |

At I_max and 0.8 V the tightest devices are the tails of rq_ota_wide, whose doublets carry
0.78 I_t through one to four W 4 units a half and so sit lower than rq_ota's pairs (13.4 mV
at ss_cold). At 0.9 V the tightest at I_max is the VBPC feeder XM21 of rq_bias (47.8 mV at
ss_cold). The four devices in rq_bias that hold the VBN diode drains at the tail voltage
(XM25 to XM28) fall into triode wherever the OTA tail node sits above VBN: at I_min (down to
-134.7 mV at ff_hot and 1.0 V), and at I_nom at ff_hot from 0.9 V up (-22.4 and -53.0 mV).
They only give up their correction of the tail current there, at the cost of a 2f ripple on
VBN that sets the hd3 reading at ff_hot. No size of the copies keeps them saturated there
without taking the VBN diode halves out of saturation at I_max and 0.8 V, and narrower
copies took the model's reference path away at I_min (failure log). Every other device at
I_nom keeps 74.2 mV or more. `make margins` runs the schematic of biquad 2, because device
names survive only there. The model's time in `make model-speed` leaves out its
characterisation, which one run serves for every record.

`make records` runs the model bench at the three corners and the OTA offset bench on 30
samples, then the model's HD3 against amplitude and tone frequency at I_min, I_nom and I_max,
in-band IM3 and the conventional grouping, beside transistor points: HD3 at 10 kHz and at
fc/2 (50 kHz) at 100 and 200 mVpp and at 0.8 Vpp at 10 kHz, at tt and ss_cold, HD3 at I_max
at tt, and the two-blocker IM3 at 25, 50, 100 and 200 mVpp a blocker at I_nom and I_max, at
tt and ss_cold, each with the model beside it. It also runs the cutoff, hd3 and cmrr benches
on the transistors at tt and ss_cold with the input common mode at 0.8, 0.9 and 1.0 V.
`make datasheet` runs it, then the transistor figures of the datasheet at tt and ss_cold
(PSRR, CMRR, group delay, settling after a tuning step, the input for -40 dBc HD3, the
response and noise density), the blocker level for a -40 dBc product at every corner, and
the plots. `make records` ran again on 2026-12-24 with the model of the closing run, and its
figures are in the datasheet. Its last step, the input common-mode points, ends with an
error because of the listed miss below. `make datasheet` ran on 2026-12-23 as its steps one by
one on the same netlists, and its blocker-level step alone again on 2026-12-24.

Three record points are listed misses. The ss_cold point at 50 kHz rises 12.70 dB at twice
the amplitude, outside 12.0 +- 0.5 dB, so it is not taken as a third-order reading. The hd3
bench at ss_cold and 0.8 V of input common mode rises 12.80 dB and prints no value. At 25 and
50 mVpp and I_nom the two-blocker product of the transistors sits near a null of the
doublet's terms (-90.3 and -94.1 dBc at tt, -111.0 and -72.4 dBc at ss_cold) and does not rise
as a product does, so the model is 5 to 32 dB off there. At 100 and 200 mVpp the model now
reads 0.6 to 2.9 dB under the transistors (datasheet, Blockers). At 0.8 and 1.0 V of input
common mode the cutoff at I_nom stays within 1.1% of its value at 0.9 V and the worst CMRR at
1 kHz within 0.4 dB, at tt and ss_cold, and HD3 reads -115.2 and -89.3 dBc at tt.

`make crossings` runs the cutoff, tune, cmloop and startup benches at nine crossings of
process, supply, temperature and passives that the three signed corners do not combine
(benches/crossings.toml). It ran on 2026-12-24 on the circuit of the closing run, with the
loop bench in its whole-filter form and the start-up bench with its common-mode step. The
cutoff row holds at tt alone, so its spread here is information, which the tuning current
absorbs. Every other figure meets its row. The cmin, cmrr and blocker benches were not run at
the crossings. We aim for 20% margin on the tuning range at every crossing (at least
1200 kHz at I_max and at most 8.3 kHz at I_min), and the worst are 1301 kHz and 6.86 kHz.

| Crossing | Process, supply, temperature, passives | cutoff (kHz) | tune_low (kHz) | tune_high (kHz) | tune_gain_max (dB) | tune_gain_min (dB) | tune_stop (dB) | cm_pm_low (deg) | cm_pm_high (deg) | startup (mV) | startup_ring (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | ss, 1.62 V, -20 C, typical | 114.2 | 5.89 | 1910 | -0.004 | -0.40 | -23.9 | 77.3 | 63.6 | 2.6 | 0.0052 |
| ff_hot_lowv | ff, 1.62 V, 85 C, low | 95.7 | 5.07 | 1675 | 0.007 | -0.35 | -23.8 | 76.2 | 62.6 | 6.2 | 0.0049 |
| ff_hot_lowv_high | ff, 1.62 V, 85 C, high | 74.3 | 3.95 | 1301 | 0.007 | -0.45 | -22.8 | 78.5 | 66.6 | 6.2 | 0.0050 |
| ss_cold_low | ss, 1.62 V, -20 C, low | 130.1 | 6.70 | 2176 | -0.004 | -0.33 | -24.6 | 76.1 | 61.4 | 2.6 | 0.0052 |
| ff_hot_high | ff, 1.98 V, 85 C, high | 75.9 | 4.06 | 1306 | 0.009 | -0.45 | -22.8 | 78.4 | 66.5 | 8.1 | 0.0044 |
| tt_cold_low | tt, 1.8 V, -20 C, low | 132.3 | 6.86 | 2192 | -0.003 | -0.34 | -24.5 | 76.0 | 61.1 | 2.3 | 0.0052 |
| tt_cold_high | tt, 1.8 V, -20 C, high | 102.4 | 5.33 | 1698 | -0.003 | -0.45 | -23.4 | 78.2 | 65.3 | 2.3 | 0.0052 |
| tt_hot_low | tt, 1.8 V, 85 C, low | 96.4 | 5.10 | 1677 | 0.007 | -0.35 | -23.9 | 76.2 | 62.7 | 5.9 | 0.0045 |
| tt_hot_high | tt, 1.8 V, 85 C, high | 75.0 | 3.98 | 1302 | 0.007 | -0.44 | -22.9 | 78.5 | 66.8 | 5.9 | 0.0046 |

## Use

```
make sim        # the whole filter at tt: cutoff, two-tone function and HD3, as a table
make layout     # biquad 2 drawn by Magic into build/layout/rq_bq2.gds
make test       # extractor tests, then `signoff run` on both configurations
make margins    # smallest Vds - Vdsat at I_min, I_nom and I_max, each corner, input CM 0.8 to 1.0 V
make step       # hd3 at T/2000 and T/4000, each corner
make crossings  # the shortest benches at nine crossings of corner, supply and passives
make layout-png # doc/rq_bq2_layout.png from the built GDS
make records    # the model's HD3 sweeps, noise and offset beside transistor points
make blocker-mismatch # the two-blocker bench on five mismatch samples at tt
make datasheet  # records, then the datasheet's transistor figures and its plots in doc/
make model-speed  # the model and the transistors' hd3 deck timed on the same record at tt
make model-params # rodquad/parameters/*.json, the files that rodquad.model.load reads
```

The model can be called without a sign-off run, from the committed parameters:

```python
import numpy as np
from rodquad.model import load
filt = load("tt")                                   # tt, ss_cold or ff_hot
t = np.arange(20001) / 200e6                        # any rising time grid
vout = filt.run(t, 0.05 * np.sin(2 * np.pi * 10e3 * t), itune_a=145e-9)
```

The input and output are differential voltages. Noise and offsets are off unless asked for
(`noise=True`, `offsets=True`, with `seed`).

The project needs ngspice, Magic, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
numpy and scipy, and the sign-off command `signoff`, which judges every figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failing item on the list in `signoff/pending`, with its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, MOS gates only, common mode 0.8 to 1.0 V (0.9 V nominal), which every node of the filter follows |
| OUTP, OUTN | output | differential output at the input's common mode, drives 1 pF per side |
| ITUNE | input | tuning current into an NMOS diode, I_nom = 145 nA for a 100 kHz cutoff at tt |
| VDD, VSS | supply | 1.62 V to 1.98 V |

The tuning range is I_nom/20 to 20 I_nom. The filter has no common-mode reference pin. Its
common mode is the driving stage's, within the 0.8 to 1.0 V that the cm_range row holds.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: rq_ota, rq_ota_wide, rq_cmfb, rq_bias, rq_bq1, rq_bq2, rq_filter |
| rodquad/parameters/ | the model's parameters at each corner, generated by `make model-params` |
| benches/ | ngspice testbenches, one a figure group, and the crossing corners |
| layout/ | Magic script of biquad 2 and the script of its picture |
| rodquad/ | raw-file reader, extractors that the benches call as post steps, the command benches of the model and the CM loops (with the netlist transform that places the probes), the model, its characterisation and its records |
| signoff/ | sign-off configurations (the filter, biquad 2), the locked limits and the pending list |
| tests/ | extractor tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review and failure log |
