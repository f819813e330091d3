.include rq_bq1.spice
.include rq_bq2.spice
.subckt rq_filter INP INN OUTP OUTN ITUNE VDD VSS
* The filter takes its common mode from its input. Every CMFB reads its own biquad's input,
* and the bias reads the input pins, so no reference voltage enters.
Xbias ITUNE INP INN VBN VBNC VBP VBPC VDD VSS rq_bias
Xbq1 INP INN OUT1P OUT1N VBN VBNC VBP VBPC VDD VSS rq_bq1
Xbq2 OUT1P OUT1N OUTP OUTN VBN VBNC VBP VBPC VDD VSS rq_bq2

* ESTIMATED WIRE LOADS
Cwire_out1p OUT1P VSS 20f
Cwire_out1n OUT1N VSS 20f
Cwire_vbn VBN VSS 30f
Cwire_vbnc VBNC VSS 30f
Cwire_vbp VBP VSS 30f
Cwire_vbpc VBPC VSS 30f
.ends rq_filter
