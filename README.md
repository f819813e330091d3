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

All figures below come from one run of `signoff run` on each configuration in signoff/ (the
run that `.ci/run` makes), at the closing commit of 2026-12-23. Biquad 2 is simulated from
its extracted layout (capacitance only) in every bench, and the rest of the filter from the
schematic with estimated wire loads. signoff labels such a mixed run "schematic" in its
tables. The corner columns are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, passives high)
and ff_hot (ff, 1.98 V, 85 C, passives low).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function (500 kHz tone under the 10 kHz tone) | at least 40 dB | 74.6 dB | 71.3 dB | 78.5 dB |
| cutoff at I_nom = 145 nA | 85 to 115 kHz | 100.1 kHz | | |
| tune_low, cutoff at I_nom/20 | at most 10 kHz | 5.21 kHz | 5.20 kHz | 5.18 kHz |
| tune_high, cutoff at 20 I_nom | at least 1000 kHz | 1715 kHz | 1705 kHz | 1690 kHz |
| tune_gain_max, both ends | at most 1 dB | 0.001 dB | -0.002 dB | 0.011 dB |
| tune_gain_min, both ends | at least -1 dB | -0.42 dB | -0.46 dB | -0.38 dB |
| tune_stop, gain at twice the cutoff | at most -20 dB | -23.6 dB | -23.4 dB | -23.7 dB |
| hd3, 100 mVpp at 10 kHz, 100 kHz cutoff | at most -40 dBc | -84.7 dBc | -81.9 dBc | -85.8 dBc |
| noise, 100 Hz to 1 MHz, estimated from .noise | at most 500 uVrms | 249 uVrms | 215 uVrms | 290 uVrms |
| noise_stretch | at most 300 uVrms (stretch) | 249 uVrms | | |
| offset, sigma of 30 mismatch samples | at most 8 mV | 2.60 mV | | |
| cm_pm_low, CM loop phase margin at I_min | at least 55 deg | 79.4 deg | 80.1 deg | 78.0 deg |
| cm_pm_high, CM loop phase margin at I_max | at least 55 deg | 66.2 deg | 67.7 deg | 65.1 deg |
| startup, CM error after a supply ramp | at most 20 mV | 1.5 mV | 2.6 mV | 8.1 mV |
| power at 100 kHz cutoff, 1.8 V | at most 7 uW | 5.31 uW | | |
| model_agreement, model HD3 against the transistors (model) | at most 3 dB | 0.47 dB | 0.41 dB | 1.38 dB |
| model_hd3_200, 200 mVpp at 10 kHz (model) | at most -40 dBc (stretch) | -72.2 dBc | -69.4 dBc | -75.1 dBc |

Every row above comes from the transistors except the two marked model, which come from the
Python model with the OTA characterised at the same corner. The startup row reads each OTA
output against its own biquad's input common mode, with the input held at 0.9 V and with a
driving stage that ramps up with the supply and settles at half of it, and gives the worse
case. The [datasheet](doc/datasheet.md) gives every figure with its condition and source, and
the curves.

The project adds rows of its own. Two hold the filter where a receiver drives it.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cm_range, input common-mode offset from 0.9 V with the cutoff within 3% and the passband and stop figures held, worse of I_nom and I_max | at least 100 mV | 150 mV | 150 mV | 150 mV |
| cmrr, 1 kHz at I_nom, worst of 30 mismatch samples | at least 50 dB | 56.2 dB (median 67.1 dB) | | |

The cmin bench steps the input common mode from 150 mV under 0.9 V to 150 mV over it in
25 mV steps, so 150 mV is the whole sweep. Within +-100 mV the cutoff moves by at most
-1.02%, -0.80% and +1.15% at I_nom and -0.68%, -0.62% and -0.74% at I_max, at tt, ss_cold
and ff_hot. We aim for 1%, which the tt and ff_hot figures at I_nom miss slightly.

Five more rows run on fixed-seed mismatch samples at tt, and each sample must hold.

| Row | Limit | Range over the samples |
|---|---|---|
| offset_cm, worst OTA output common mode against its biquad's input, 30 samples | at most 20 mV | 2.4 to 13.6 mV |
| offset_fc, cutoff at I_nom, 30 samples | 85 to 115 kHz | 95.2 to 103.5 kHz |
| offset_gain_max, 30 samples | at most 1 dB | -0.022 to 0.011 dB |
| offset_gain_min, 30 samples | at least -1 dB | -0.48 to -0.28 dB |
| function_mismatch, two tones, 10 samples | at least 40 dB | 72.3 to 77.4 dB |

Two more rows of its own hold the model. model_fc, the model's cutoff at I_nom from small-signal
readings alone (85 to 115 kHz at tt), reads 97.1 kHz and catches the planted fault
pair_sizing. ota_offset_sigma prints the input offset of one OTA over 30 samples at tt
(2.42 mV), which the model carries to the output, and has no limit of its own.

Biquad 2 has its own configuration of kind analog, signoff/rq_bq2.toml. Its drawn layout
(below) is clean in DRC (KLayout's deck and Magic's full rules) and matches its schematic in
LVS. Its area is 56,355 um^2. The bq2_f0 row (biquad 2 alone, extracted, at I_nom with its
1 pF load, 85 to 115 kHz) reads 99.4 kHz at tt.

![Biquad 2 layout](doc/rq_bq2_layout.png)

The picture is generated from the built GDS by `make layout-png` (layout/png.py). The
cutoff bench also prints the natural frequency and Q of each biquad. At tt they are
100.2 kHz and 0.542 for biquad 1 and 99.5 kHz and 1.309 for biquad 2, against a Q of 0.541
and 1.307 for the Butterworth response.

`.ci/run` on a clean clone took 301 s on 8 cores for that run (262 extractor tests, both
configurations, their faults). Both configurations end SIGNOFF PASS, and `signoff/pending`
is empty.

The same table comes out of any run with
`python3 -m rodquad.results build/signoff/rodquad/spec/values.csv`. Items not built or not
met are listed with their reasons in `signoff/pending`, which CI prints.

## Checks outside CI

These make targets were run once on 2026-12-23 on the design above.

| Target | tt | ss_cold | ff_hot |
|---|---|---|---|
| `make margins`, smallest Vds - Vdsat at I_max, input common mode 0.9 V | 104.9 mV | 47.8 mV | 128.6 mV |
| `make margins`, the same at 0.8 V | 45.9 mV | 25.5 mV | 67.3 mV |
| `make margins`, the same at 1.0 V | 104.9 mV | 47.8 mV | 128.6 mV |
| `make margins`, smallest at I_min, all devices, 0.9 V | -40.6 mV | 25.8 mV | -77.1 mV |
| `make margins`, smallest at I_min without the four VBN drain copies, 0.8 to 1.0 V | 61.9 mV | 55.4 mV | 69.9 mV |
| `make step`, hd3 at T/2000 and T/4000 | -84.720 and -84.720 dBc | -81.908 and -81.908 dBc | -85.784 and -85.784 dBc |

At I_max and 0.8 V the tightest devices are the halves of the VBN diode, which copy the OTA
tails. At 1.0 V the CMFB pairs keep 99.9 mV at ss_cold, against 3.8 mV with the first CMFB
loads (failure log). At I_min the OTA tail node sits above VBN, so the four devices in rq_bias
that hold the VBN diode drains at the tail voltage (XM25 to XM28) fall into triode there
(down to -134.7 mV at ff_hot and 1.0 V). They only give up their correction of the tail
current at that end. The reason for them is in the failure log. `make margins` runs the
schematic of biquad 2, because device names survive only there.

`make records` runs the model bench at the three corners and the OTA offset bench on 30
samples, then the model's HD3 against amplitude and tone frequency at I_min, I_nom and I_max,
in-band IM3 and the conventional grouping, beside five transistor points. It also runs the
cutoff, hd3 and cmrr benches on the transistors at tt and ss_cold with the input common mode
at 0.8, 0.9 and 1.0 V. `make datasheet` runs it, then the transistor figures of the datasheet
at tt and ss_cold (PSRR, CMRR, group delay, settling after a tuning step, the input for
-40 dBc HD3, the response and noise density) and the plots. Both ran once on 2026-12-23, and
their figures are in the datasheet.
Of the five transistor points, the one at ss_cold and 50 kHz rises 12.51 dB at twice the
amplitude, outside 12.0 +- 0.5 dB, so it is listed there and not taken as a third-order
reading. At 0.8 and 1.0 V of input common mode the cutoff at I_nom stays within 1.0% of its
value at 0.9 V, HD3 within 1.3 dB and the worst CMRR within 0.2 dB, at tt and ss_cold.

`make crossings` runs the cutoff, tune, cmloop and startup benches at nine crossings of
process, supply, temperature and passives that the three signed corners do not combine
(benches/crossings.toml). The cutoff row holds at tt alone, so its spread here is
information, which the tuning current absorbs. Every other figure meets its row. The cmin
and cmrr benches were not run at the crossings. We aim for
20% margin on the tuning range at every crossing (at least 1200 kHz at I_max and at most
8.3 kHz at I_min), and the worst are 1310 kHz and 6.84 kHz.

| Crossing | Process, supply, temperature, passives | cutoff (kHz) | tune_low (kHz) | tune_high (kHz) | tune_gain_max (dB) | tune_gain_min (dB) | tune_stop (dB) | cm_pm_low (deg) | cm_pm_high (deg) | startup (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | ss, 1.62 V, -20 C, typical | 114.5 | 5.87 | 1930 | -0.002 | -0.41 | -23.9 | 79.1 | 65.9 | 2.6 |
| ff_hot_lowv | ff, 1.62 V, 85 C, low | 95.7 | 5.04 | 1684 | 0.010 | -0.38 | -23.8 | 78.1 | 65.2 | 6.2 |
| ff_hot_lowv_high | ff, 1.62 V, 85 C, high | 74.4 | 3.93 | 1310 | 0.010 | -0.47 | -22.7 | 80.2 | 69.0 | 6.2 |
| ss_cold_low | ss, 1.62 V, -20 C, low | 130.5 | 6.69 | 2199 | -0.002 | -0.35 | -24.6 | 78.0 | 63.8 | 2.6 |
| ff_hot_high | ff, 1.98 V, 85 C, high | 76.0 | 4.03 | 1316 | 0.011 | -0.48 | -22.7 | 80.1 | 68.9 | 8.1 |
| tt_cold_low | tt, 1.8 V, -20 C, low | 132.6 | 6.84 | 2212 | -0.001 | -0.35 | -24.5 | 77.8 | 63.5 | 2.3 |
| tt_cold_high | tt, 1.8 V, -20 C, high | 102.7 | 5.32 | 1718 | -0.001 | -0.46 | -23.3 | 80.0 | 67.4 | 2.3 |
| tt_hot_low | tt, 1.8 V, 85 C, low | 96.5 | 5.08 | 1687 | 0.009 | -0.38 | -23.8 | 78.1 | 65.3 | 5.9 |
| tt_hot_high | tt, 1.8 V, 85 C, high | 75.0 | 3.96 | 1312 | 0.009 | -0.47 | -22.8 | 80.2 | 69.1 | 5.9 |

## Use

```
make sim        # the whole filter at tt: cutoff, two-tone function and HD3, as a table
make layout     # biquad 2 drawn by Magic into build/layout/rq_bq2.gds
make test       # extractor tests, then `signoff run` on both configurations
make margins    # smallest Vds - Vdsat at both tuning ends, each corner, input CM 0.8 to 1.0 V
make step       # hd3 at T/2000 and T/4000, each corner
make crossings  # the shortest benches at nine crossings of corner, supply and passives
make layout-png # doc/rq_bq2_layout.png from the built GDS
make records    # the model's HD3 sweeps, noise and offset beside transistor points
make datasheet  # records, then the datasheet's transistor figures and its plots in doc/
```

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
| spice/ | one subcircuit a file: rq_ota, rq_cmfb, rq_bias, rq_bq1, rq_bq2, rq_filter |
| benches/ | ngspice testbenches, one a figure group, and the crossing corners |
| layout/ | Magic script of biquad 2 and the script of its picture |
| rodquad/ | raw-file reader, extractors that the benches call as post steps, the model, its characterisation and its records |
| signoff/ | sign-off configurations (the filter, biquad 2), the locked limits and the pending list |
| tests/ | extractor tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review and failure log |
