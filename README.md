# Rodquad

Rodquad is a fourth-order Butterworth gm-C low-pass filter for the low-IF baseband of a
microwatt receiver, on SKY130. Two linearized biquads (Q 0.541 and 1.307) are built from
four fully differential folded-cascode OTAs with weak-inversion input pairs and
differential-difference common-mode feedback. One tuning current sets every
transconductance, so the cutoff moves from below 10 kHz to above 1 MHz and the power
scales with it. At a 100 kHz cutoff the filter draws under 7 uW from 1.8 V.

Each transconductor reads (Vin - Vout) on one input pair and (Vmid - Vout) on the other.
In the passband the output follows the input, so each weak-inversion pair sees only a
small difference signal, and the third harmonic stays far below the tanh limit of a
conventional gm-C stage.

```
           +--------------------- rq_filter ---------------------+
 INP/INN --+--> rq_bq1 (Q 0.541) --> rq_bq2 (Q 1.307) --> OUTP/OUTN --> 1 pF per side
           |                                                          (next stage)
 ITUNE ----+--> rq_bias --- VBN VBNC VBP VBPC to all four OTAs and CMFBs
 VCM ------+--> CMFB reference of every OTA, and the tail-voltage copies in rq_bias
```

## Results

All figures below come from one run of `signoff run` on each configuration in signoff/ (the
run that `.ci/run` makes), at the closing commit of 2026-12-23. Biquad 2 is simulated from
its extracted layout (capacitance only) in every bench, and the rest of the filter from the
schematic with estimated wire loads. signoff labels such a mixed run "schematic" in its
tables. The corner columns are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high)
and ff_hot (ff, 1.98 V, 85 C, passives low).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function (500 kHz tone under the 10 kHz tone) | at least 40 dB | 66.6 dB | 64.8 dB | 69.5 dB |
| cutoff at I_nom = 145 nA | 85 to 115 kHz | 100.0 kHz | | |
| tune_low, cutoff at I_nom/20 | at most 10 kHz | 5.21 kHz | 5.20 kHz | 5.20 kHz |
| tune_high, cutoff at 20 I_nom | at least 1000 kHz | 1713 kHz | 1701 kHz | 1690 kHz |
| tune_gain_max, both ends | at most 1 dB | -0.001 dB | -0.003 dB | 0.003 dB |
| tune_gain_min, both ends | at least -1 dB | -0.39 dB | -0.41 dB | -0.36 dB |
| tune_stop, gain at twice the cutoff | at most -20 dB | -23.3 dB | -23.2 dB | -23.5 dB |
| hd3, 100 mVpp at 10 kHz, 100 kHz cutoff | at most -40 dBc | -82.9 dBc | -80.6 dBc | -86.2 dBc |
| noise, 100 Hz to 1 MHz, estimated from .noise | at most 500 uVrms | 248 uVrms | 215 uVrms | 289 uVrms |
| noise_stretch | at most 300 uVrms (stretch) | 248 uVrms | | |
| offset, sigma of 30 mismatch samples | at most 8 mV | 3.23 mV | | |
| cm_pm_low, CM loop phase margin at I_min | at least 55 deg | 79.6 deg | 80.2 deg | 78.7 deg |
| cm_pm_high, CM loop phase margin at I_max | at least 55 deg | 65.6 deg | 66.6 deg | 64.5 deg |
| startup, CM error after a supply ramp | at most 20 mV | 1.4 mV | 2.8 mV | 5.9 mV |
| power at 100 kHz cutoff, 1.8 V | at most 7 uW | 5.31 uW | | |
| model_agreement, model HD3 against the transistors (model) | at most 3 dB | 1.29 dB | 0.84 dB | 0.96 dB |
| model_hd3_200, 200 mVpp at 10 kHz (model) | at most -40 dBc (stretch) | -72.1 dBc | -69.4 dBc | -75.1 dBc |

Every row above comes from the transistors except the two marked model, which come from the
Python model with the OTA characterised at the same corner. The model's HD3 at 100 mVpp reads
-84.2, -81.5 and -87.2 dBc against -82.9, -80.6 and -86.2 dBc for its own transistor run.
The [datasheet](doc/datasheet.md) gives every figure with its condition and source, and the
curves.

The project adds five rows of its own on fixed-seed mismatch samples at tt. Each sample
must hold.

| Row | Limit | Range over the samples |
|---|---|---|
| offset_cm, worst OTA output common mode against VCM, 30 samples | at most 20 mV | 3.0 to 14.2 mV |
| offset_fc, cutoff at I_nom, 30 samples | 85 to 115 kHz | 95.0 to 104.2 kHz |
| offset_gain_max, 30 samples | at most 1 dB | -0.018 to 0.008 dB |
| offset_gain_min, 30 samples | at least -1 dB | -0.44 to -0.19 dB |
| function_mismatch, two tones, 10 samples | at least 40 dB | 64.9 to 68.8 dB |

Two more rows of its own hold the model. model_fc, the model's cutoff at I_nom from small-signal
readings alone (85 to 115 kHz at tt), reads 97.2 kHz and catches the planted fault
pair_sizing. ota_offset_sigma prints the input offset of one OTA over 30 samples at tt
(2.42 mV), which the model carries to the output, and has no limit of its own.

Biquad 2 has its own configuration of kind analog, signoff/rq_bq2.toml. Its drawn layout
(below) is clean in DRC (KLayout's deck and Magic's full rules) and matches its schematic in
LVS. Its area is 52,495 um^2. The bq2_f0 row (biquad 2 alone, extracted, at I_nom with its
1 pF load, 85 to 115 kHz) reads 99.4 kHz at tt.

![Biquad 2 layout](doc/rq_bq2_layout.png)

The picture is generated from the built GDS by `make layout-png` (layout/png.py). The
cutoff bench also prints the natural frequency and Q of each biquad. At tt they are
99.2 kHz and 0.543 for biquad 1 and 99.4 kHz and 1.320 for biquad 2, against a Q of 0.541
and 1.307 for the Butterworth response.

`.ci/run` on a clean clone took 208 s on 8 cores for that run (both configurations, their
faults and the extractor tests). Both configurations end SIGNOFF PASS, and `signoff/pending`
is empty.

The same table comes out of any run with
`python3 -m rodquad.results build/signoff/rodquad/spec/values.csv`. Items not built or not
met are listed with their reasons in `signoff/pending`, which CI prints.

## Checks outside CI

These make targets were run once on 2026-12-23 on the design above.

| Target | tt | ss_cold | ff_hot |
|---|---|---|---|
| `make margins`, smallest Vds - Vdsat at I_max | 105 mV | 48 mV | 129 mV |
| `make margins`, smallest at I_min, all devices | -41 mV | 26 mV | -77 mV |
| `make margins`, smallest at I_min, without the four VBN drain copies | 63 mV | 56 mV | 71 mV |
| `make step`, hd3 at T/2000 and T/4000 | -82.948 and -82.945 dBc | -80.633 and -80.634 dBc | -86.203 and -86.200 dBc |

At I_min the OTA tail node sits above VBN, so the four devices in rq_bias that hold the VBN
diode drains at the tail voltage (XM25 to XM28) fall into triode there. They only give up
their correction of the tail current at that end. The reason for them is in the failure log.
`make margins` runs the schematic of biquad 2, because device names survive only there.

`make records` runs the model bench at the three corners and the OTA offset bench on 30
samples, then the model's HD3 against amplitude and tone frequency at I_min, I_nom and I_max,
in-band IM3 and the conventional grouping, beside five transistor points. `make datasheet`
runs it, then the transistor figures of the datasheet at tt and ss_cold (PSRR, CMRR, group
delay, settling after a tuning step, the input for -40 dBc HD3, the response and noise
density) and the plots. Both ran once on 2026-12-23, and their figures are in the datasheet.
Of the five transistor points, the one at ss_cold and 50 kHz rises 12.51 dB at twice the
amplitude, outside 12.0 +- 0.5 dB, so it is listed there and not taken as a third-order
reading.

`make crossings` runs the cutoff, tune, cmloop and startup benches at nine crossings of
process, supply, temperature and passives that the three signed corners do not combine
(benches/crossings.toml). The cutoff row holds at tt alone, so its spread here is
information, which the tuning current absorbs. Every other figure meets its row. We aim for
20% margin on the tuning range at every crossing (at least 1200 kHz at I_max and at most
8.3 kHz at I_min), and the worst are 1310 kHz and 6.84 kHz.

| Crossing | Process, supply, temperature, passives | cutoff (kHz) | tune_low (kHz) | tune_high (kHz) | tune_gain_max (dB) | tune_gain_min (dB) | tune_stop (dB) | cm_pm_low (deg) | cm_pm_high (deg) | startup (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | ss, 1.62 V, -20 C, typical | 114.5 | 5.87 | 1924 | -0.003 | -0.37 | -23.6 | 79.2 | 64.6 | 2.8 |
| ff_hot_lowv | ff, 1.62 V, 85 C, low | 95.7 | 5.06 | 1682 | 0.002 | -0.36 | -23.5 | 78.8 | 64.4 | 5.6 |
| ff_hot_lowv_high | ff, 1.62 V, 85 C, high | 74.4 | 3.95 | 1310 | 0.002 | -0.44 | -22.6 | 80.9 | 68.5 | 5.6 |
| ss_cold_low | ss, 1.62 V, -20 C, low | 130.3 | 6.68 | 2192 | -0.003 | -0.32 | -24.1 | 78.0 | 62.3 | 2.8 |
| ff_hot_high | ff, 1.98 V, 85 C, high | 76.0 | 4.05 | 1316 | 0.003 | -0.45 | -22.6 | 80.8 | 68.6 | 5.9 |
| tt_cold_low | tt, 1.8 V, -20 C, low | 132.4 | 6.84 | 2208 | -0.002 | -0.32 | -24.1 | 77.9 | 62.6 | 2.7 |
| tt_cold_high | tt, 1.8 V, -20 C, high | 102.7 | 5.32 | 1715 | -0.002 | -0.42 | -23.1 | 80.1 | 66.9 | 2.7 |
| tt_hot_low | tt, 1.8 V, 85 C, low | 96.4 | 5.09 | 1686 | 0.002 | -0.36 | -23.5 | 78.8 | 64.6 | 5.2 |
| tt_hot_high | tt, 1.8 V, 85 C, high | 75.1 | 3.98 | 1312 | 0.002 | -0.44 | -22.7 | 80.9 | 68.7 | 5.2 |

## Use

```
make sim        # the whole filter at tt: cutoff, two-tone function and HD3, as a table
make layout     # biquad 2 drawn by Magic into build/layout/rq_bq2.gds
make test       # extractor tests, then `signoff run` on both configurations
make margins    # smallest Vds - Vdsat of every device at both tuning ends, each corner
make step       # hd3 at T/2000 and T/4000, each corner
make crossings  # the shortest benches at nine crossings of corner, supply and passives
make layout-png # doc/rq_bq2_layout.png from the built GDS
make records    # the model's HD3 sweeps, noise and offset beside a few transistor points
make datasheet  # records, then the datasheet's transistor figures and its plots in doc/
```

The project needs ngspice, Magic, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
numpy and scipy, and the sign-off command `signoff`, which judges every figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failing item on the list in `signoff/pending`, with its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode at VCM |
| OUTP, OUTN | output | differential output, drives 1 pF per side |
| VCM | input | common-mode reference, 0.9 V, reaches gates only |
| ITUNE | input | tuning current into an NMOS diode, I_nom = 145 nA for a 100 kHz cutoff at tt |
| VDD, VSS | supply | 1.62 V to 1.98 V |

The tuning range is I_nom/20 to 20 I_nom.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: rq_ota, rq_cmfb, rq_bias, rq_bq1, rq_bq2, rq_filter |
| benches/ | ngspice testbenches, one a figure group, and the crossing corners |
| layout/ | Magic script of biquad 2 and the script of its picture |
| rodquad/ | raw-file reader, extractors that the benches call as post steps, the model, its characterisation and its records |
| signoff/ | sign-off configurations (the filter, biquad 2), the locked limits and the pending list |
| tests/ | extractor tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review and failure log |
