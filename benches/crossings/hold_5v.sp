baotrip whole detector held at the corner supply after a 1 ms ramp from 0 V, 5 V threshold
.include ../detector.inc
* SEL5 high. Every crossing supply but 5.5 V lies below the 4.30 V trip, so reset must stay
* asserted there.
.param sel5=1 tramp=1m thold=2m
* The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
.option trtol=1
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
.save v(vdd) v(resetn) v(xdut.below) v(xdut.biasok) i(vidd)
.tran 1u {tramp+thold} 0 2u uic
.control
set num_threads=1
run
write hold_5v.raw
.endc
.end
