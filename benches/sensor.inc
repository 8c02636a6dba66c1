* SENSING PATH
* Divider at the centre code with test mode off, stage, bias cell and comparator, wired as
* in baotrip_analog with its wire loads. The bench includes the schematics it needs.
Rsupply vsrc vdd 10
Xdivider vdd 0 tap trim4 trim3 trim2 trim1 trim0 below tm 0 baotrip_divider
Xstage tap 0 a b baotrip_stage
Xbias vdd 0 vbp vbn biasok baotrip_bias
Xcomparator vdd 0 a b vbp vbn below baotrip_comparator
Rtrim4 trim4 0 10k
Rtrim3 trim3 0 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Rtm tm 0 10k
Cw_tap tap 0 30f
Cw_a a 0 20f
Cw_b b 0 20f
Cw_below below 0 20f
Cw_vbp vbp 0 15f
Cw_vbn vbn 0 15f
