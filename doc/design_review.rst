Design review
=============

The plan was read against the requirements before any circuit was drawn, with each case
worked by hand from the kit's model cards. Every entry below was shown with numbers, and
the plan was changed as stated. No limit was eased. A second reading of the plan added
case C1. Cases C2 to C4 and findings S1 and S5 came with the crossings and the drawn
biquad 2, and findings S2, S3, S4 and S6 with the model. A review of the built filter in a
receiver's conditions added P1 (the input common mode), and a reading of the plan for it
added B3, B4, B5 and T5. The same review found P2 (out-of-band blockers), and the reading
of its plan added B1 and B2. A review of the blocker landing added K1 to K7, and the reading of the plan for
common-mode tracking F1 to F5. Each entry names the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Current sources set to 0.25 V overdrive at the nominal tuning current need about
       1.1 V at 20 times that current. A PMOS folding source then needs a source-gate
       voltage near 2.2 V at ss, -20 C, 1.62 V, and the folding nodes collapse.
     - high
     - Every current source, cascode and bias diode is sized at I_max for a saturation
       voltage of 0.25 V or less at ss, -20 C, 1.62 V, which puts it near an inversion
       coefficient of 1 at I_nom. I_max is 15 I_nom.
     - Rows tune_low and tune_high at every corner, and ``make margins`` (smallest
       Vds - Vdsat of every device at I_min, I_nom and I_max, each corner)
   * - R2
     - At ss, -20 C, 1.62 V and I_max the VBP diode in rq_bias leaves about 0.23 V for the
       NMOS that feeds it, too little for a cascoded feeder.
     - high
     - Each PMOS diode in rq_bias is fed by a plain NMOS mirror output in weak inversion.
     - Rows tune_low and tune_high at ss_cold, ``make margins``, and the crossing runs
   * - R3
     - With current sources near weak inversion the excess noise factor is about 8, so
       2 pF nodes give about 280 uVrms at 85 C before flicker, with no room under the
       300 uVrms stretch goal.
     - medium
     - C0 raised to 3 pF, flicker taken from the kit's model.
     - Rows noise and noise_stretch
   * - R4
     - The offset budget omitted the PMOS folding sources (1.5 I_t each, mismatch gain
       2.3 to 3.3 near weak inversion) and the short CMC sinks, giving 7.5 to 10 mV sigma
       against 8 mV.
     - medium
     - PMOS sources of 100 um^2 or more, CMC sinks of 10 um^2 or more, aim under 6 mV to
       cover the scatter of a 30-sample sigma.
     - Row offset (30 fixed-seed samples at tt)
   * - R5
     - The expected HD3 is near -84 dBc, a harmonic of about 2 uV on a 0.9 V node. Default
       tolerances allow 0.9 mV, and a floor 10 dB down moves the reading by several dB.
     - high
     - Tight tolerances and a fixed step of T/2000 in the hd3 bench, floor at least 25 dB
       under the reading, a 200 mVpp run that must rise 12.0 +- 0.5 dB, a halved-step run
       once a corner.
     - Bench hd3, the extractor tests, row model_agreement
   * - R6
     - A parasitic pole at fc/x with x = 0.1 raises Q of biquad 2 to about 1.65 and peaks
       the response by 1.0 to 1.6 dB. In weak inversion x equals C_fold/C0 at every tuning
       current.
     - medium
     - Folding-node capacitance under 3% of C0 (90 fF per side), or C2/C1 of biquad 2
       trimmed by the measured x. Checked at both tuning ends.
     - Rows tune_gain_max and tune_gain_min, and f0 and Q of each biquad printed by the
       cutoff bench
   * - R7
     - Non-dominant common-mode poles at three times the CM crossover give 41 degrees, and
       long CMFB devices in strong inversion gave 37 degrees.
     - medium
     - Each non-dominant CM pole at six times the crossover or more at both tuning ends,
       CM-path devices small apart from the CMC part of each sink.
     - Rows cm_pm_low and cm_pm_high
   * - R8
     - Start-up was planned at I_nom only. At I_min the pull-up current is 20 times
       smaller, and biquad 1's middle node needs 1.5 ms or more to reach 0.9 V.
     - medium
     - The startup bench runs at I_min, I_nom and I_max, each judged 50 typical cutoff
       periods after the supply ramp, and prints the worst.
     - Row startup
   * - R9
     - signoff reads a value between 0.002 and 0.63 mV against a lone 20 mV maximum as
       printed in the wrong unit, so a good start-up gives no value.
     - medium
     - The startup bench lists cm_err_mv under as_printed.
     - Row startup on a good design
   * - C1
     - The only mismatch run read the differential offset alone. A bias mirror error of
       10% makes each PMOS folding source give 0.15 I_t too much. With only a quarter of
       I_t under CMC control, the outputs settle about 48 mV off VCM, the pairs of
       transconductor 1 sit 48 mV apart, and Gm falls to 0.64 while the offset row passes.
     - medium
     - Each mismatch sample of the offset bench also reads the common-mode error of every
       OTA output and the filter's response. The whole sink is under CMC (+-0.5 I_t), every
       mirror is built from unit devices, and VBN is regenerated from VBP, so an error in
       the VBP feeder moves tails and sources together. With that feeder 10% wide (offset
       bench at tt through ``signoff sim`` on a copy of rq_bias, no mismatch) the
       common-mode error stays at 0.6 mV (0.7 mV without it) and the cutoff moves from
       101 to 113 kHz, which the tuning current absorbs.
     - Rows offset_cm, offset_fc, offset_gain_max and offset_gain_min (30 fixed-seed
       samples at tt)
   * - C2
     - The cutoff at a fixed current spreads by about +-25% over the crossings, because the
       MIM corner is independent of the transistors'. At 85 C with res and cap high,
       I_max = 15 I_nom reached 1013 to 1019 kHz, against 1 MHz.
     - high
     - I_max raised to 20 I_nom for 20% margin at both ends, the VBPC diode widened for the
       headroom of its feeder, and the CMC sinks shortened to hold the CM phase margin at the
       higher current.
     - ``make crossings`` (nine crossings, recorded in the README), rows tune_low,
       tune_high and cm_pm_high at every corner, ``make margins``
   * - C3
     - The mismatch run judged the AC response and the offset of each sample, never the
       whole filter at work.
     - medium
     - The two-tone function bench runs on 10 fixed-seed mismatch samples at tt.
     - Row function_mismatch (every sample at least 40 dB)
   * - C4
     - rq_cmfb kept a VBP port with no device on it, which would be a floating pin in the
       layout.
     - low
     - The port is dropped from the cell and its instances.
     - lvs of rq_bq2
   * - S1
     - Under a schematic fault the drawn biquad no longer matches, only labelled nets
       survive extraction, and a deck's probe of v(xdut.xbq2.midp) stops ngspice, which is
       no catch.
     - high
     - MIDP, MIDN, CMC1 and CMC2 are labelled on metal in the top cell with the ports. The
       fault cmfb_polarity was rerun with the layout key in place.
     - faults check of signoff/rodquad.toml (cmfb_polarity fails startup)
   * - S5
     - rq_bq2 instantiates rq_ota and rq_cmfb from other files, so LVS of the cell alone
       finds no subcircuit. A fault that patches only the layout script leaves the built GDS
       clean.
     - medium
     - The cell's schematic lists spice/rq_bq2.spice, spice/rq_ota.spice and
       spice/rq_cmfb.spice. The fault layout_open rebuilds its copy with ``make layout`` and
       leaves out the only via of one capacitor unit.
     - lvs of rq_bq2, faults check of signoff/rq_bq2.toml (layout_open fails lvs)
   * - S2
     - A command bench's own decks keep their schematic copies. A model bench that listed
       only the leaf cells would run its transistor HD3 on the schematic biquad 2, because
       ngspice keeps the first definition that it reads.
     - high
     - The model bench lists rq_bq2 among its cells, includes the netlist that signoff gives
       it ahead of every project file, and fails unless the rq_bq2 in that netlist is flat.
     - test_schematic_biquad_is_refused, and the model bench's own transistor HD3, which
       equals the hd3 row at each corner (-84.720, -81.908 and -85.784 dBc in the closing
       run)
   * - S3
     - With the MIM values alone the model's biquads sit 11 to 13% high in frequency and its
       HD3 moves by more than 1 dB. With noise on, one FFT bin holds ten times the
       harmonic, and a default solver tolerance is 60 dB short.
     - high
     - Node capacitances come from AC runs of the whole filter with its 1 pF load at each
       tuning current. HD3 is integrated with noise and offset off by an implicit solver
       (Radau, rtol 1e-10), through the transistors' floor check, and the bench fails when
       a halved step moves the reading by 0.3 dB or more.
     - Row model_agreement at every corner, test_halved_step_moves_hd3_little
   * - S4
     - Gm per unit current differs by 12.6% at I_max and 4.7% at I_min from I_nom, so a model
       fitted at I_nom alone is off at the tuning ends.
     - medium
     - The OTA is characterised at I_min, I_nom and I_max in one run, and the model
       interpolates every parameter in log current between them.
     - ``make records``, whose transistor point at I_max stands beside the model's
   * - S6
     - The model bench runs without mismatch, so it cannot give an offset.
     - low
     - One OTA's input offset comes from a bench of its own on 30 samples at tt, and the
       model carries it to the output through its small-signal equations.
     - Row ota_offset_sigma (printed, no limit of its own), ``make records``
   * - P1
     - With every CMFB referred to VCM, the pairs of transconductor 1 read the input against
       an output held at VCM, so an input common mode off VCM is a standing differential
       input. At tt and I_nom the cutoff moved from 100.0 kHz to 64.5 kHz at +50 mV and to
       4.0 kHz at -150 mV, and the worst CMRR of 30 samples was 37 dB.
     - high
     - Every rq_cmfb reads its own biquad's input on its reference pairs (REFP, REFN), so
       every node of the filter follows the input common mode. The biquads and the filter
       lose their VCM port.
     - Row cm_range at every corner: 150 mV, the whole sweep of the cmin bench, at tt,
       ss_cold and ff_hot. Row cmrr at tt: worst of 30 samples 56.2 dB, median 67.1 dB.
       Both from ``signoff run`` on signoff/rodquad.toml at the closing commit.
   * - B3
     - The CMFB load node sits at VDD less a PMOS Vsg while the pair sources now rise with
       the input. At +100 mV, ss_cold and I_max about 0.06 V was left across a pair.
     - high
     - CMFB loads and CMC mirror devices from W 4 L 4 to W 12 L 2, for a lower Vsg. A level
       shift of the load node was not needed.
     - ``make margins`` at 0.9 V and +-100 mV: the CMFB pairs keep 99.9 mV of Vds - Vdsat at
       +100 mV, ss_cold and I_max (3.8 mV before), and the smallest margin at I_max is
       0.5 mV (VBN diode halves, -100 mV, ss_cold, 25.5 mV before the tail copies were
       narrowed in K4). Rows cm_range, cm_pm_low and cm_pm_high.
   * - B4
     - Headroom is worst at I_max, so a range read at I_nom alone misses the case, and the
       tail copies in rq_bias, gated by VCM, no longer match OTA tails that sit at the input
       common mode less Vgs.
     - medium
     - The cmin bench runs at I_nom and I_max and prints the worse. The tail copies read the
       filter's input pins, two on INP over one half of the VBN diode and two on INN over
       the other, so their drains follow the input and the ripple of a differential input
       cancels between the halves.
     - Row cm_range. With the copies on a fixed 0.9 V the range was 100 mV at ss_cold
       (-2.67% at I_max and -100 mV), and with all four copies on one diode node the hd3
       bench lost 2.5 dB at tt (failure log).
   * - B5
     - Once the outputs follow the input, a start-up error read against VCM counts the
       driving stage's own common mode (90 mV for a driver at half of 1.62 V or 1.98 V).
     - medium
     - The startup bench reads each OTA output against its own biquad's input common mode
       (the filter input for biquad 1, biquad 1's output for biquad 2), with the input held
       at 0.9 V and with a driving stage that ramps up with the supply and settles at half
       of it (0.81, 0.9 and 0.99 V at ss_cold, tt and ff_hot). The worse case is printed.
     - Row startup at every corner: 1.53, 2.62 and 8.11 mV at tt, ss_cold and ff_hot
   * - T5
     - The filter's cutoff moved by about 1% to 2.8% per 100 mV of input common mode through
       the VCM-gated tail copies in rq_bias, a term that the planned tuning loop's budget
       did not hold.
     - medium
     - The copies follow the input (B4). A hand estimate puts most of what is left on the
       body effect of the input pairs, whose slope factor falls as their sources rise (about
       0.9% per 100 mV). That was not separated by a run. The aim is 1% at +-100 mV.
     - cmin bench: largest cutoff shift within +-100 mV of -1.02%, -0.80% and +1.15% at
       I_nom, and -0.68%, -0.62% and -0.74% at I_max, at tt, ss_cold and ff_hot, from the
       closing ``signoff run``. The 1% aim is missed at I_nom at tt and ff_hot.
   * - P2
     - Two blockers of 100 mVpp each at 3.0 fc and 5.9 fc put an IM3 product at 0.1 fc, in
       the channel. Above the cutoff the output of biquad 1 is small, so transconductor 1
       of biquad 1 sees each blocker whole on a plain tanh pair.
     - high
     - Transconductor 1 of biquad 1 is rq_ota_wide, whose two input pairs are multi-tanh
       doublets of W ratio 4 (unit devices W 4 L 2), with tails, folding sources and
       output branch scaled for the same Gm and the wider current range. The other three
       stay rq_ota.
     - Row blocker at every corner (at most -40 dBc, worse of I_nom and I_max in the closing
       ``signoff run``): -51.8, -47.8 and -56.5 dBc at tt, ss_cold and ff_hot, against -30.7,
       -27.7 and -34.2 dBc with rq_ota in that place (the same bench, read without its rise
       check). With I_min added (K3), -51.8, -47.0 and -56.5 dBc (CI). The aim of -50 dBc is
       missed at ss_cold (failure log, three attempts).
       ``make blocker-mismatch`` (five samples at tt, I_nom and I_max):
       -51.1 to -54.3 dBc.
   * - B1
     - With the cubic cancelled the two-blocker product is mostly fifth order and rises
       about 19 dB for blockers 6 dB higher, so a bench that asks for a 12 dB rise never
       prints for the intended circuit. An ideal doublet misses -50 dBc at ss_cold.
     - high
     - The blocker bench asks for a rise of 11 dB or more at 200 mVpp and prints both rises.
       Its floor, from the bins that hold no product up to order 9, must lie 20 dB under
       the reading.
     - Row blocker: rises of 27.8, 23.7 and 16.4 dB (I_min, I_nom, I_max) at tt, 22.4, 21.1
       and 16.2 dB at ss_cold, 28.7, 27.9 and 16.9 dB at ff_hot, floors at -135, -127 and
       -132 dBc (CI). Once, outside
       CI at tt, a halved step moved the reading 0.005 dB and three times the settling
       under 0.001 dB. A triplet tried for the -50 dBc aim rose only 5.3 dB at tt and I_max
       and was withheld (failure log).
   * - B2
     - With the doublet the in-band HD3 falls to about -100 to -106 dBc, while a model that
       treats every transconductor as rq_ota stays near -84 dBc, so model_agreement fails.
     - high
     - The model carries rq_ota_wide as its own sum of offset tanh pairs, fitted to its own
       DC sweep at each tuning current, and the modulation of every tail by the 2f ripple
       that the input puts on VBN through the tail copies of rq_bias. The hd3 bench's floor
       and rise checks and ``make step`` were rerun at the new level.
     - Row model_agreement is not met at ss_cold and stands in ``signoff/pending``: 1.89,
       3.55 and 0.36 dB at tt, ss_cold and ff_hot (limit 3 dB, CI), six attempts in the
       failure log (K1). model_hd3_200 is met. The hd3 bench reads -103.5, -105.6 and -90.5 dBc with floors
       under -200 dBc and rises of 12.22, 12.28 and 11.98 dB, and ``make step`` moves each
       reading by under 0.01 dB at T/4000. The model's two-blocker IM3 at I_nom is within
       1.9 dB of the blocker bench at every corner (CI).
   * - K3
     - The blocker bench ran I_nom and I_max alone. At ss_cold I_min reads -47.03 dBc against
       the printed -47.8 dBc, and 127 mVpp a blocker at I_nom already gives -40 dBc, about
       2.1 dB of level over the row's 100 mVpp.
     - medium
     - The blocker bench runs I_min, I_nom and I_max and prints the worst, with the floor and
       rise checks at each current. A datasheet step (blocker_level) sweeps each current from
       100 to 251 mVpp a blocker in 1 dB steps and interpolates the level that gives -40 dBc,
       the lowest of the three. The aim of 3 dB of level at ss_cold is not reached, and the
       wide transconductor was left as it is.
     - Row blocker: -51.8, -47.0 and -56.5 dBc at tt, ss_cold and ff_hot, at I_max, I_min and I_max (CI). Blocker level for -40 dBc from the datasheet step:
       140.9, 119.4 and 161.4 mVpp a blocker at tt, ss_cold and
       ff_hot, each at I_min, which is 3.0, 1.5 and 4.2 dB over 100 mVpp.
   * - K4
     - The tail copies XM25 to XM28 of rq_bias sat in triode at I_nom at ff_hot and 0.9 V
       (Vds - Vdsat -22.4 mV), the condition of the hd3 and model rows, and ``make margins``
       printed I_min and I_max alone.
     - medium
     - ``make margins`` prints I_nom too. No size keeps the copies saturated at I_nom at
       ff_hot without taking the VBN diode halves out of saturation at I_max, 0.8 V and
       ss_cold (failure log, five sizes): W 8 leaves the copies at -5.9 mV and the halves at
       +0.5 mV, W 6 the copies at +3.1 mV and the halves at -12.9 mV with cm_range 100 mV at
       ss_cold, and no size reaches 1.0 V. W 8 also took the reference path out of the
       model's characterisation at I_min, so the copies stay at W 16 and this case is open.
     - ``make margins`` at I_nom on the W 8 trial (failure log). hd3 at ff_hot with W 16 and W 8:
       -90.53 dBc (CI) and -94.20 dBc.
   * - K1
     - model_agreement missed at tt and ss_cold once the doublet cancelled its cubic: the
       in-band HD3 near -104 dBc is a sum of terms of about 1e-6 of the fundamental, some of
       which the model did not carry (the ripple of the OTAs' own tails on VBN, the cubic of
       rq_ota at rest, the common mode of each node).
     - high
     - The model carries the own ripple on VBN (a tail that follows its gates' common mode
       through the body effect and rises with ln cosh of their difference, coupled through
       the gate-drain capacitance, fitted to the VBN ripple with the biquads driven and the
       references held) and takes rq_ota's tanh scale from its cubic at rest. A common-mode
       term from an OTA follower was tried and not kept. The doublet's cubic was left as
       fitted, because its current in place reads 1.48 times the model's, not less (failure
       log, Model).
     - Row model_agreement: 1.89, 3.55 and 0.36 dB at tt, ss_cold and ff_hot (CI), still missed at ss_cold and in ``signoff/pending``.
       Six model attempts in the failure log.
   * - K2
     - CMRR falls 20 dB a decade above 1 kHz (worst of 30 samples 56.2, 36.3 and 23.6 dB at
       1, 10 and 50 kHz), because each node's common mode lags its biquad's input and the
       regrouped pairs turn the lag into a differential input.
     - high
     - The cmrr bench reads 1, 10 and 50 kHz on the same 30 samples, with rows cmrr_10k (at
       least 46 dB) and cmrr_50k (at least 34 dB). A faster CMFB with floating and
       input-referred node capacitors was tried and not merged, because it took cm_pm_high
       under 55 degrees at ff_hot on the whole-filter loop bench (failure log, Common-mode
       tracking). The rows stand in ``signoff/pending``.
     - Rows cmrr, cmrr_10k and cmrr_50k: worst of 30 samples 56.2, 36.3 and 23.6 dB at 1, 10 and 50 kHz,
       medians 65.1, 46.2 and 32.2 dB (CI).
   * - K5
     - VBN carries a 4 uV line at f and HD2 reads -97 dBc at tt with no mismatch, from the
       P/N asymmetry of biquad 2's extracted routing.
     - medium
     - Left for the symmetric drawing of the whole filter.
     - Not covered yet. On a copy of the hd3 deck at tt HD2 reads -97.0 dBc with biquad 2
       extracted and -196 dBc with its schematic.
   * - K6
     - One model HD3 run took 18.8 s against about 33 s for the transistors' transient of the
       same record, so the model gave little for records too long for CI.
     - medium
     - The model's HD3 comes from harmonic balance on one period, through the same FFT and
       floor check. ``make model-speed`` times the model and the transistors' hd3 deck on the
       hd3 row's record at tt and prints their ratio.
     - ``make model-speed``: 0.45 s for the model against 65.6 s for the transistors, ratio 147
       (2026-12-24).
   * - K7
     - Figures in the documents that their runs do not give.
     - low
     - The results tables are rewritten from the closing CI run, and every other figure names
       the run that made it.
     - Reading of README.md and the datasheet against the closing run.
   * - F1
     - Every node capacitor floated between P and N oscillates (a 526 kHz limit cycle).
     - high
     - The startup bench steps the input common mode by 50 mV after its judging time, and
       the row startup_ring reads what is left five periods later.
     - Row startup_ring at every corner: 0.0051, 0.0052 and 0.0043 mV at tt, ss_cold and ff_hot (CI). A trial with 9.8 pF on each CMC of
       biquad 1 read 12.87 mV (failure log).
   * - F2
     - The CM loops' slow poles stay where they are, so floating capacitors alone cannot
       raise the CM bandwidth.
     - high
     - The trial raised the CMFB's current and shortened the CMC devices, and fed the input's
       common mode forward through input-referred capacitors. It was not merged (K2).
     - Failure log, Common-mode tracking.
   * - F3
     - A 50 dB row at 50 kHz is out of reach of floating capacitors.
     - high
     - Rows at 46 dB (10 kHz) and 34 dB (50 kHz).
     - Rows cmrr_10k and cmrr_50k (pending).
   * - F4
     - The filter output's CM loop depends on the load, which the row read at 1 pF alone.
     - medium
     - The cmloop bench runs 0.5 and 1.5 pF a side.
     - Rows cm_pm_low and cm_pm_high: worst of four loops and two loads 77.6, 78.3 and 76.1 deg at I_min and
       63.8, 65.6 and 62.5 deg at I_max, at tt, ss_cold and ff_hot (CI), always biquad 1's
       output at 0.5 pF.
   * - F5
     - The cmloop bench never instantiated the filter or the extracted biquad 2, so a few
       hundred fF of typed-in load decided the rows.
     - high
     - The cmloop bench breaks each of the four loops at its own CMC inside rq_bq1 and the
       extracted rq_bq2, in the whole filter, with a probe put into a copy of the run's
       netlist.
     - Rows cm_pm_low and cm_pm_high, as F4.
   * - D1
     - The README's opening power sentence named no corner, though the power row and its
       bench hold at 1.8 V and typical only.
     - low
     - The sentence names the typical corner.
     - Row power: 5.83 uW at tt (CI).
