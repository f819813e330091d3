# Design failures

Each entry gives what failed, the cause and the fix. Figures come from `signoff sim` on
the schematic unless stated otherwise.

## Circuits

- **Outputs at the rail, CMC diode too wide.** The first CMC diode in rq_cmfb was two
  copies of an OTA sink, so each sink carried half of the needed current and the output
  common mode ran to VDD. The diode is now one copy of a sink.
- **Common mode 20 mV off, narrow CMFB tails.** The first CMFB tails were W 2 against W 8
  for the other NMOS current sources. The narrow-width effect cost them 18% of their
  current. Every mirror is now built from the same two unit devices (NMOS W 3 L 15, PMOS
  W 5 L 7), repeated as whole instances.
- **Common mode -12 mV at ff_hot and I_min, unequal Vds in the mirrors.** The folding
  sources sat at 0.1 to 0.3 V of Vds against about 1 V on their reference diode, and
  channel-length modulation at 85 C shifted their current. VBN is now regenerated from VBP
  by a PMOS feeder cascoded exactly like the folding sources.
- **Zero-current state after power-up.** With the VBPC feeder on VBN, and the VBN feeder
  cascoded by VBPC, rq_bias had a stable state at zero current. The operating point found
  the right state, but a supply ramp from 0 V left the outputs at 0 V (cm_err_mv about
  896 mV in the startup bench at tt). The VBPC feeder now takes its gate from ITUNE, so no
  bias loop is left.
- **Folding node of 108 to 119 fF.** PMOS units of L 10 left the folding sources near the
  edge of saturation, where their gate-drain capacitance is large. Units of L 7 and a short
  PMOS cascode (W 6, L 0.5, lower Vsg, more Vds for the source) bring it to 35 to 61 fF,
  under the 90 fF that the parasitic-pole rule allows.
- **CM phase margin 47 to 51 degrees at I_max.** CMFB loads enlarged to W 6, L 6 for
  matching moved the sense pole down. They went back to W 4, L 4, and later to W 12, L 2
  for headroom (see Input common mode).

- **Tuning range short at 85 C with the MIM capacitors high.** The crossing runs put the
  cutoff at I_max = 15 I_nom at 1013 to 1019 kHz at 85 C with res and cap high (ff at 1.62 V
  and 1.98 V, tt at 1.8 V), against 1 MHz and the 1.2 MHz we aim for. The MIM corner moves
  every node by about 24%, and weak-inversion Gm falls with temperature. I_max is now
  20 I_nom. At 18 I_nom the worst crossing reached only 1204.8 kHz.
- **VBPC feeder near triode at 20 I_nom.** With I_max raised, the W 1 VBPC diode in rq_bias
  pulled VBPC to 0.15 V at ss_cold, and its feeder XM21 kept 12.8 mV of saturation margin.
  The diode is now W 1.4, which lifts VBPC by 50 mV. At ss_cold and I_max that leaves 62.6 mV
  to the feeder and 87 mV to the folding sources (both from `make margins` on the schematic
  with I_nom = 136 nA).
- **Q above target from the node parasitics.** Once the cutoff bench read each biquad, the
  first cut showed Q 0.576 and 1.460 against 0.541 and 1.307, f0 91.2 and 95.9 kHz, and a
  0.35 dB passband peak. The folding nodes add phase to each transconductor (R6), and the
  parasitic estimates were rough. The MIM units of biquad 1 are trimmed on the schematic
  (C1 W 25.6 to 26.06, C2 W 25.6 to 23.85).
- **Biquad 2 low and peaked once extracted.** With the first 15 and 20 units the extracted
  biquad 2 read f0 86.2 kHz and Q 1.525 on the bq2 bench at tt, 1 kHz above the bq2_f0
  limit. Magic adds 6.2 fF between the plates of every unit and 0.8 fF to the substrate, and
  the wiring adds 0.26 to 0.33 pF a node. Wider channels in the array gained only 0.06 kHz.
  The counts are now 16 and 14 units, trimmed on the extracted netlist in the whole filter
  (Q 1.32, f0 level with biquad 1 at tt). With the Q trimmed at I_nom, the response droops
  by 0.37 to 0.41 dB at half the cutoff at the tuning ends, where the excess phase is smaller.
  That is within the 1 dB row. I_nom is now 145 nA for a 100 kHz cutoff.
- **CM phase margin 55.2 degrees at I_max.** After the trims and the higher I_max, the
  crossings with the passives low and cold (ss at 1.62 V, tt at 1.8 V, -20 C) gave 55.2 and
  55.4 degrees on the cm_pm_high row, on a 55 degree limit. The CMC pole, set by the sinks'
  gate area, was the nearest non-dominant pole. The OTA sinks and the CMC diode went from
  L 9 to L 4.5 at the same area (W 3.2 and 3.14), which doubles that pole and gives 62.3 and
  62.6 degrees there. The offset row still holds, at 3.23 mV sigma in the closing run.

## Input common mode

- **Cutoff pulled by the input common mode.** With every CMFB referred to VCM, the two gates
  of each pair of transconductor 1 sat on the input and on an output held at VCM, so any
  gap between the input common mode and VCM was a standing differential input. At tt and
  I_nom the cutoff moved from 100.0 to 64.5 kHz at +50 mV and to 4.0 kHz at -150 mV, and the
  worst CMRR of the mismatch samples was 37 dB. Every rq_cmfb now reads its own biquad's
  input on its reference pairs (REFP, REFN), so every node follows the input common mode.
- **Tail copies on VCM leave a 2.7% shift.** With the CMFBs referred to the input but the
  four tail copies in rq_bias still gated by a fixed 0.9 V, the OTA tails moved with the
  input while the VBN diode drains did not. The cmin bench gave a range of 125, 100 and
  125 mV at tt, ss_cold and ff_hot, the worst being ss_cold at I_max, where -100 mV moved
  the cutoff by -2.67% against a 3% bar. The copies now read the input pins.
- **Tail copies on one drain node cost 2.5 dB of HD3.** With two copies gated by INP and two
  by INN on one shared drain node of the VBN diode, the cutoff held within 1.0% at
  +-100 mV, but the hd3 bench at tt read -82.15 dBc with a 11.64 dB rise, against -84.66 dBc
  and 12.11 dB with the copies on 0.9 V. The shared node rises by n U_T ln cosh of the
  input over 2 n U_T (about 4 mV at 100 mVpp) and puts a 2f ripple on VBN and on every
  tail. The diode is now split in two halves, one under each pair of copies, whose drains
  move in antiphase. The hd3 bench then read -84.62 dBc with a 12.12 dB rise.
- **CMFB pairs out of saturation at +100 mV.** The CMFB loads (W 4 L 4) held the pair drains
  at VDD less 1.23 V at ss_cold and I_max, while the pair sources rose with the input.
  At +100 mV `make margins` gave the pairs 3.8 mV of Vds - Vdsat. Loads of W 8 L 2 gave
  81 mV and loads of W 12 L 2 gave 99.9 mV, which leaves room for the 50 mV peak of a
  200 mVpp input. The loads are now W 12 L 2, and the CM phase margin moved by less than
  1.1 degrees at every corner.
- **Biquad 1's Q up once biquad 2's CMFBs read its output.** The two reference gates of each
  CMFB of biquad 2 add to biquad 1's output node, which raised biquad 1 to Q 0.564 and
  f0 96.5 kHz at tt. Its C2 went from W 23.85 to W 22.4, which gives Q 0.542 and f0
  100.2 kHz with the wider CMFB loads drawn in biquad 2.

## Common-mode tracking

- **Faster CMFB with floating node capacitors, not kept.** For the cmrr_10k and cmrr_50k rows
  a trial doubled each CMFB's tail current, shortened the sinks and the CMC diode (L 2.25),
  floated most of each node capacitor between P and N in anti-parallel units, tied the rest
  to the biquad's input pins instead of ground (so that the node's common mode is fed forward
  from the input), and gave the filter output's CMFB a boosted mirror. On the whole-filter
  loop bench the filter output's loop with a 0.5 pF load read 55.9, 57.8 and 54.8 deg at I_max
  at tt, ss_cold and ff_hot, under the locked 55 degrees at ff_hot. The trial had been judged
  on the earlier loop bench with typed-in node loads. On that trial `signoff sim
  signoff/rodquad.toml cmrr --corner tt` read a worst of 30 samples of 63.6, 51.9 and 36.9 dB
  at 1, 10 and 50 kHz (medians 70.2, 59.1 and 42.4 dB), power read 6.47 uW, offset_cm 19.15 mV
  against 20 mV, and the model bench at tt 4.57 dB. The drawn biquad 2 grew from 56,355 to
  67,713 um^2 and the filter input carried about 1.7 pF of MIM a side. The trial was not
  merged, so cmrr_10k and cmrr_50k stand in `signoff/pending`. Its first failures, each
  dropped: bottom plates on CMC (the sinks return the capacitor current), every capacitor
  floating (too little margin), a fixed share in the wide transconductor's sinks (38.6 mV
  of common-mode error), lead capacitors to CMC (twice the lag), larger sinks (a slower CMC
  pole), both quads of biquad 1's middle node on its output (51.8 deg) and a boost of 2 on
  the output CMFB (55.7 deg).

## Blockers

- **Doublet halves in other model bins.** The first rq_ota_wide drew each wide half as one
  W 16 device against one W 4 device. The kit's nfet_01v8 is binned in W (3 to 5 um, and
  7 um up), so the two halves had different thresholds. The DC sweep fitted an effective
  ratio near 4.8, the Gm was 0.895 of rq_ota's, and biquad 1 read f0 94.5 kHz and Q 0.515
  (cutoff bench, tt). Every input device is now one W 4 L 2 unit, the wide half four of
  them, which gives a ratio of 4.0 in the fit, a Gm of 0.995 of rq_ota's, f0 100.2 kHz and
  Q 0.541.
- **Output branch too small for the doublet.** With rq_ota's output branch of I_t/2 a side,
  the DC sweep of one doublet clipped at 68 nA of half-circuit current, where the doublet
  alone reaches 112 nA. The folding node of the side that takes the current starved, and the
  input devices on it fell into triode. Two blockers of 100 mVpp ask for about 0.66 I_t a
  side at their peaks. The folding sources are now five units a side (2.5 I_t) and the sinks
  two units, so the branch carries 0.94 I_t.
- **Middle node of biquad 1 off its common mode.** Two sink units at rq_ota's L 4.5 sank
  1.0 I_t against the 0.94 I_t that the branch carries, so the CMFB held the middle node
  low. The startup bench read 8.1 mV at tt (1.5 mV before) at I_max, and at L 4.8 the
  operating point still put the node 4.3 mV under the input common mode. At L 5.1 the error
  is 1.6, 0.2 and 0.4 mV at I_min, I_nom and I_max, and startup reads 1.6, 2.6 and 8.1 mV at
  tt, ss_cold and ff_hot.
- **The -50 dBc aim at ss_cold.** The doublet reads -47.8 dBc at ss_cold against the aim of
  -50 dBc (the row is -40 dBc and met). At -20 C each pair sees about 0.42 of 2 n U_T per
  blocker, where an ideal doublet of ratio 4 gives -48.7 dBc, so the product is the doublet's
  own fifth-order term. Attempts, each run on a copy of the tree with the blocker bench at
  the three corners, none of them kept:
  1. Ratio 4.2 by an L of 2.1 on the narrow halves: -52.8, -48.4 and -58.5 dBc at tt,
     ss_cold and ff_hot.
  2. A triplet (outer pairs of ratio 10, a centre pair at 0.75 of their tail, six source
     units a side): -61.9 dBc at ss_cold, but at tt and I_max and at ff_hot and I_nom the
     product sat near a null and rose only 5.3 and 6.5 dB at 200 mVpp, so the bench withheld
     both readings. The triplet also drew 6.30 uW at tt against 5.82 uW.
  3. Ratio 4.6 by an L of 2.3: -55.3 and -49.9 dBc at tt and ss_cold, and at ff_hot and
     I_nom the rise fell to 10.1 dB and the bench withheld the reading.
  Making transconductor 2 of biquad 1 a doublet too left ss_cold at -47.9 dBc, which shows
  that transconductor 1 sets the product.

## Benches

- ngspice evaluates .csparam lines again on every reset, from the parameters as altered. The
  first blocker deck took its two levels from a .csparam after the doubled run had altered
  amp, so it ran I_max at 200 and 400 mVpp and read a false -35.4 dBc. The deck now keeps
  both levels as strings before the first run, and the post step fails unless the input
  blocker of the second run is twice that of the first.
- **CM loops judged on typed-in node loads.** The cmloop bench built four OTA positions with
  node loads from the first drawing and never simulated the filter or the extracted biquad 2.
  It now breaks each loop at its own CMC inside the filter that the run simulates. At tt,
  I_min and I_max, the old positions against the new loops (0.5 pF, and 1.5 pF where the load
  moves the figure) read:

  | Loop | Old bench | Whole filter |
  |---|---|---|
  | Biquad 1 middle node | 83.3 and 74.1 deg | 82.8 and 74.5 deg |
  | Biquad 1 output | 79.5 and 66.3 deg | 77.6 and 63.8 deg |
  | Biquad 2 middle node | 83.6 and 73.5 deg | 80.4 and 70.3 deg |
  | Filter output (old: 1 pF MIM) | 85.3 and 77.9 deg | 81.4 and 72.7 deg, 83.7 and 77.3 deg at 1.5 pF |

  Biquad 1's output loop crosses unity 8% higher than the old position (1645 against
  1520 kHz at I_max), which suggests that the typed-in load overstated its CM capacitance
  by about that much. With biquad 2's
  schematic in place of its extraction the same bench reads 72.4 deg on biquad 2's middle
  node at I_max, so the extraction (76 to 80 fF of wiring on each CMC against none in the
  schematic, and the folding nodes) costs 2.1 deg there. Every loop still meets the
  55 degree rows.
- **Start-up row blind to a CM loop with little margin.** A trial with a 9.8 pF MIM on each
  CMC of biquad 1 (a copy of the tree, not kept) read 1.59 mV on the startup row at tt, the
  same as the design, while the cmloop bench gave it 17.6 deg at I_max. The start-up bench
  now steps the input common mode by 50 mV after its judging time, and the startup_ring row
  reads 12.87 mV for that trial against 0.0051 mV for the design.
- The blocker bench ran I_nom and I_max alone and printed -47.8 dBc at ss_cold, while the same
  deck at I_min reads -47.03 dBc there. It now runs I_min, I_nom and I_max and prints the
  worst. At I_min it reads the passband gain for the -3 dB search at 50 Hz.
- The first mismatch deck of the OTA cells left the OTAs without differential feedback, so
  the outputs railed differentially and read as a 360 mV common-mode error. That deck now
  uses the transconductor 2 connection.
- A folding-node capacitance read with the bias nodes free came out negative at I_max,
  through the cascode gate's coupling to an unloaded VBPC. The reading holds the bias
  nodes at AC ground.
- ngspice names a copied vector v(name) or i(name) in a raw file. The cmloop deck sets the
  probe vectors to notype before writing them, and the reader accepts either form.
- After earlier AC runs the noise bench looked for a plot named noise2 that does not exist.
  It now reads onoise_total from the current plot, which is the integrated one.
- The power bench at first had no AC source for its cutoff search, and ngspice stopped on
  the logarithm of zero gain.
- The first `make records` with the input common-mode points named the centre point
  cm_offset=0, which signoff writes as cm_offset=0.0, so the table step found no value and
  failed. Its failure went unseen, because the step was piped into tee. The Makefile now
  names the point as signoff writes it and runs every recipe with pipefail.

## Linearity

- **HD3 reading withheld at ff_hot.** The hd3 bench prints its figure only when the
  harmonic rises 12.0 +- 0.5 dB from 100 to 200 mVpp. At ff_hot it rose 10.25 dB (tt 11.73,
  ss_cold 12.04), although the reading itself was -92.3 dBc. Elimination runs traced the
  extra term to the static common-mode offset of the OTA outputs (-4.5 mV at ff_hot, -1.45 mV
  at tt, +1.1 mV at ss_cold at I_nom). Off centre, the CMFB difference pairs leave an even
  term, so the output common mode ripples at 2f (0.84 mV at ff_hot, 200 mVpp), and the two
  input pairs of transconductor 1 in biquad 1, which sit at -c0 and +c0, turn the ripple into
  a differential third harmonic of opposite sign to the tanh term. Feeding every CMFB the exact
  common mode through a test source restored a 12.10 dB rise. Capacitance of the CMFB or input
  gates on the nodes was ruled out in the same way (9.82 and 10.51 dB with each removed).
  Most of the offset came from the OTA tails, which run at 0.34 to 0.46 V of Vds against 0.46
  to 0.58 V on the VBN diode, and the sinks carry three source units less four tail units,
  which triples that error. Attempts, in order:
  1. CMC diode width alone (W 1.5 to 1.545 and 1.55): ss_cold fell to 11.49 dB before ff_hot
     reached 11.5 dB, so no single width covers the corners.
  2. Smaller CMFB input devices (W 2 L 2, W 1 L 4): 10.74 and 11.19 dB at ff_hot.
  3. Twice the CMFB tail current: 10.73 dB at ff_hot.
  4. Four copies of an input device, gated by VCM, hold the drains of the VBN diode at the
     OTA tail voltage, with the CMC diode at W 1.57. The offset at I_nom fell to +0.67,
     +1.29 and -0.36 mV and the rise is 12.04, 12.03 and 11.98 dB at tt, ss_cold and ff_hot.
     This is the fix. rq_bias gains a VCM port, which still reaches gates only (the copies
     later moved to the input pins, and the port went). At I_min the
     tail sits above VBN, so the four copies are in triode there (margin -41 mV at tt,
     -79 mV at ff_hot, +22 mV at ss_cold in `make margins`). They only lose their correction
     at that end, and every other device keeps its margin (61, 54 and 69 mV).
- **Tail copies in triode at I_nom at ff_hot.** The copies XM25 to XM28 of rq_bias, W 16 like
  a pair device, sat in triode at I_nom at ff_hot, by 22.4 mV of Vds - Vdsat with the input
  common mode at 0.9 V and by 53.0 mV at 1.0 V (`make margins`). Their 2f ripple on VBN set
  the hd3 reading at ff_hot (-90.53 dBc, against -103.52 dBc at tt). At ff_hot and 1.0 V, VBN
  sits 75 mV under the OTA tail voltage, so a saturated copy must hold the diode drain about
  133 mV under the tail, while at I_max, 0.8 V and ss_cold the VBN diode halves keep only
  25.5 mV over the copies' sources. Narrower copies lower those sources. Attempts, each with
  the margins bench at the three corners and the hd3 and cmin benches at ff_hot and ss_cold:
  1. W 8: -5.9 mV at ff_hot and 0.9 V, hd3 -94.20 dBc at ff_hot, diode halves at +0.5 mV at
     I_max, 0.8 V and ss_cold, cm_range 150 mV.
  2. W 7: -2.2 mV, -95.16 dBc, diode halves at -4.8 mV, cm_range 150 mV.
  3. W 6: +3.1 mV, -96.41 dBc, diode halves at -12.9 mV, cm_range 100 mV at ss_cold, where
     the cutoff moves +2.02% at I_max and -100 mV and +3.04% at -125 mV.
  4. W 5 and W 4, margins only: +9.9 and +18.9 mV at ff_hot and 0.9 V, diode halves at -23.5
     and -36.1 mV (W 4 gave cm_range 75 mV, see Model).
  5. W 1 L 2 and W 1 L 4, margins only: still -21.0 and -9.7 mV at ff_hot and 1.0 V, with the
     diode halves at -292 and -738 mV.

  No size keeps both the copies saturated at I_nom at ff_hot and the diode halves saturated at
  I_max at 0.8 V. The diode halves set every tail current, so W 8 was the first choice. It
  leaves the copies in triode at I_nom at ff_hot from 0.9 V up, by less, and reads -105.60,
  -105.33 and -94.20 dBc on the hd3 bench at tt, ss_cold and ff_hot with cm_range at 150 mV.
  Every narrowing costs blocker figure: the blocker bench at I_min and ss_cold reads
  -45.75 dBc against -47.03 dBc with W 16 (-45.65 dBc with W 7 and -45.53 dBc with W 6), and
  startup at ss_cold reads 5.3 mV against 2.6 mV. With W 8 the model's characterisation
  fails at I_min: at ff_hot VBN no longer moves with the references, so the bend that the
  reference path is read against vanishes, and at ss_cold the tail modulation is no longer a
  square of the references (residual 3e-6 of G0 against 2.6e-6). The model bench at tt read
  2.67 dB against 1.89 dB with W 16. The copies stay at W 16, so the triode at I_nom at
  ff_hot (-22.4 mV at 0.9 V) is left as it was, and the K4 item is open.
- **The rise check is sensitive to mismatch.** Six tt mismatch samples gave rises of 9.3 to
  14.4 dB, before and after the fix, because mismatch spreads the output common mode by about
  4 mV sigma a node. The hd3 row runs no mismatch samples, so this does not gate, but a
  sample-by-sample HD3 would need the common-mode error near 1 mV.

## Model

- **Output-node capacitance read low.** Transconductor 2 reads its own output, so at out1 and
  out2 its Gm0/(1 + j w tau) adds a negative capacitance of about Gm0 tau (0.09 pF at tt and
  I_nom, 6% of out1) below the folding pole. The characterisation now takes the OTA's
  measured Gm(jw) off the admittance at those two nodes and reads it an octave apart, at a
  sixth and a third of the pole frequency. Read far above the pole instead, mid1, mid2 and
  out1 agree within 0.1 to 1%.
- **Biquad 2 has more folding-node delay than the OTA bench.** out2 still reads 1 to 2% low
  after that correction (3.336 against 3.383 pF at tt and I_nom), and mid2, which its own
  OTA does not read, agrees. The extracted OTAs of biquad 2 carry more folding-node
  capacitance than the schematic rq_ota that the model is fitted to, which puts their tau
  near 73 ns against 48 ns. This is inferred from the node readings and was not measured
  in place. The model therefore understates the excess phase of biquad 2, which matters for
  Q and hardly for HD3 at 10 kHz.
- **Model cutoff 1 to 4% low.** The tanh fit gives 2 I_s/V_s about 1% above the AC Gm0, and the
  model leaves out the extra phase above, so its cutoff at I_nom reads 98.3, 99.7 and
  96.1 kHz at tt, ss_cold and ff_hot against 100.0 kHz for the transistors at tt. Its HD3
  search is its own, so it runs at its own tuning current for 100 kHz (147.6 nA at tt
  against 145.0 nA for the transistors).
- **model_agreement missed once the doublet cancels its cubic.** With rq_ota_wide the in-band
  HD3 of the transistors fell from -84.7 to -103.5, -105.6 and -90.5 dBc at tt, ss_cold and
  ff_hot, where terms that the model leaves out are as large as the tanh terms. The row is
  in `signoff/pending` with its best figure. Attempts, each with the model bench at the three
  corners:
  1. The wide transconductor fitted as a sum of offset tanh pairs over +-0.21 V of its DC
     sweep. The fit put the doublet's small cubic at rest 3 to 6 times too high, and the
     model missed by 5 to 18 dB.
  2. The same fit over +-0.1 V, the doublet's peak under two 200 mVpp blockers: 0.30, 5.02
     and 15.44 dB. The two-blocker IM3 of the model then agrees within 0.7 dB at tt and
     ss_cold. A probe in place showed that at ff_hot the tail copies of rq_bias, which read
     the input pins, sit in triode (Vds 30 mV against a Vdsat of 52 mV at I_nom) and put a
     2f ripple on VBN that modulates every tail.
  3. That path carried in the model: every transconductor's current scales as
     1 + k v_d^2, where v_d is the filter input, with k read from a DC sweep of the bias
     references and a zero and a pole read from the VBN ripple under the filter's real load
     (4.5 kHz and 104 kHz at tt and I_nom). This gives 3.54, 6.06 and 0.70 dB. The ff_hot
     reading is mended, and the model's two-blocker IM3 at I_nom agrees within 0.9 dB at every
     corner. What is left at tt and ss_cold is a second 2f ripple on VBN, from the OTAs and
     CMFBs themselves with the references held (0.57, 0.93 and 0.39 uV at tt, ss_cold and
     ff_hot), which depends on each OTA's own signals and is not carried. This model is kept.

  4. The ripple that the OTAs' own tails put on VBN carried in the model. With the references
     held and the biquads driven, VBN ripples by 0.58 uV at 20 kHz at tt and I_nom, of which
     the transistors' HD3 moves by 1.4e-6 of the fundamental. Its two tones fit a tail that
     follows its gates' common mode through the body effect and rises with ln cosh of their
     difference, coupled through the tails' gate-drain capacitance (misfit 1.1 and 4.2% at
     I_nom, up to 21% at I_min). This gives 2.40, 4.39 and 0.44 dB.
  5. rq_ota's tanh scale taken from its cubic at rest (a sweep of +-40 mV fitted to seventh
     order: c3/c1 -54.1 and -73.2 1/V^2 at tt and ss_cold) instead of the fit over +-4 V_s,
     which put the cubic 7 to 8% high. This gives 1.89, 3.55 and 0.36 dB, and is kept.
  6. A common-mode term: each node's common mode set by its CMFB as lambda (u^2 - u_ref^2),
     lambda read from an OTA follower with its CMFB, and turned into a differential current
     by the pairs' Gm against their common mode. At tt it read 3.1 dB, worse than without it,
     and against the common modes measured in place the follower's lambda gave the right
     size but the opposite phase at three nodes of four. Not kept.

  What is left at ss_cold was isolated on the schematic biquad 2 at tt with VBN held by 1 F,
  by a 0 V source in each OTA output. The third harmonic of each output current, less its
  linear part, summed through the measured transfer to the output, gives the transistors'
  HD3 within 0.3e-6. Against the model's tanh the currents in place read 1.48 times for the
  doublet, 0.78 at +8 degrees for transconductor 1 of biquad 2 and 0.86 for transconductor 2.
  A DC sweep of rq_ota alone gives c3/c1 of -54.1 1/V^2 against the fit's -58.1, and a sine
  with the filter's pair common mode on both inputs moves that by 2%, so the OTA alone does
  not explain the difference. The node common modes ripple by 7 to 13 uV at 2f, and with the
  pairs' Gm moving by 0.13 per volt of common mode (DC sweep) that common mode turns into
  0.11 of transconductor 1's term in biquad 2 and 0.03 of transconductor 2's. The model has
  no common-mode state, so that conversion and the rest of the difference are not carried.
  Feeding every CMFB the exact common modes of its inputs cuts those ripples from 7 to 10 uV
  to about 1 uV, so they come from the CMFB's own even-order sensing.

  Two circuit trials narrowed the VBN ripple at its source instead, and neither was kept.
  Copies of W 4 (against W 16) stay in saturation and gave -106.3, -104.6 and -100.0 dBc
  with the model of attempt 2 off by 3.08, 4.07 and 5.93 dB, but their lower drains left the
  cm_range row at 75 mV at ss_cold and I_max and startup at 17.8 mV. Copies of W 8 kept
  cm_range at 150 mV and left the model off by 2.41, 4.76 and 11.75 dB.

## Model speed

- **Model no faster than the transistors.** One HD3 run of the model took about 19 s against
  about 33 s for the transistors, because the implicit solver integrated ten periods at 2000
  steps each to reach the steady state. The HD3 figures now come from harmonic balance on 64
  points of one period, with the Jacobian averaged over the period, and the steady state
  goes through the same FFT and floor check as a transient. On the tt and ss_cold parameters
  it read the transient's HD3 within 1e-9 dB at 100 mVpp and 0.8 Vpp, and a test holds it
  within 0.01 dB. A first version solved the full Newton
  system of 832 unknowns, which took 1.9 s an iteration on this machine's BLAS.
