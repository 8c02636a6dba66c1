.subckt baotrip_analog VDD VSS RESETN TRIP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM RST DLY SEL5

* RST is the deglitched reset, exported so that the test-mode controller is cleared by the
* same signal that drives RESETN.

Xdivider VDD VSS TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BELOW TM SEL5 baotrip_divider
Xstage TAP VSS A B baotrip_stage
Xbias VDD VSS VBP VBN BIASOK baotrip_bias
Xcomparator VDD VSS A B VBP VBN BELOW baotrip_comparator
Xoutput VDD VSS BELOW BIASOK TM RESETN TRIP RST RSTD SEL5 TAP VBP baotrip_output
Xdelay VDD VSS VBP RST DLY RSTD baotrip_delay

* WIRE LOADS
Cw_tap TAP VSS 30f      $ divider to stage
Cw_a A VSS 20f          $ stage to comparator
Cw_b B VSS 20f          $ stage to comparator
Cw_below BELOW VSS 20f  $ comparator to divider and output
Cw_vbp VBP VSS 25f      $ bias to comparator and delay
Cw_vbn VBN VSS 15f      $ bias to comparator
Cw_biasok BIASOK VSS 10f  $ bias to output
Cw_rstd RSTD VSS 10f    $ delay to output
.ends baotrip_analog
