baotrip output stage reset response to a BELOW step at the corner supply
.include ../spice/baotrip_bias.spice
.param tstep=100u
.csparam tstep={tstep}

* SUPPLY AND BIAS
* The source steps to 50 mV first, where nothing is judged, to spare the run a slow start.
* The bias cell gives VBP its level at each corner, for the pull-up of BELOW and the hold unit.
Vsupply vdd 0 PWL(0 0 1n 0.05 20u {vdd})
Xbias vdd 0 vbp vbn biasok_cell baotrip_bias

* BELOW DRIVER
* BELOW is driven as the comparator drives it: XMP4 (six VBP units) pulls it up, and a switch
* of XMN3's size holds it low until the step.
XMpull below vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=12 L=10 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMsink below sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=5 ad=0.247 as=0.247 pd=2.28 ps=2.28
Vsink sink 0 PWL(0 0 1n 0.05 20u {vdd} {tstep} {vdd} {tstep + 1n} 0)
Cw_below below 0 20f   $ comparator to divider and output, as in baotrip_analog

* OUTPUT STAGE
* BIASOK is high and TM, RSTD and SEL5 are low, as in a running detector in normal mode. With
* SEL5 low the hold cell draws nothing, so TAP only sets a gate, at the 2.70 V tap ratio.
Xoutput vdd 0 below vdd 0 resetn trip rst 0 0 tap vbp baotrip_output
Etap tap 0 vdd 0 0.45
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p

.save v(vdd) v(below) v(resetn) v(rst) v(trip)
.tran 0.05u 130u 0 0.2u uic
.control
set num_threads=1
run
let before = tstep - 1u
let settled = tstep - 20u
meas tran supply find v(vdd) at=$&before
meas tran released min v(resetn) from=$&settled to=$&before
meas tran highest max v(rst)
meas tran fallen when v(resetn)=0.3 fall=1 td=$&tstep

* A run on the xhigh_po false branch, or one that never released RESETN, prints no figure.
if (released > 0.9 * supply) & (highest < supply + 0.5)
  let delay_us = (fallen - tstep) * 1e6
  echo "delay_us = $&delay_us"
else
  echo "not measured: RESETN at $&released V before the step, RST up to $&highest V"
end
.endc
.end
