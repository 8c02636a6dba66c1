baotrip reset held on a 1 ms power-up ramp to 5.0 V, then the rising trip, 5 V threshold
.include detector.inc
.include ramp.inc
* SEL5 high. The power-up ramp reaches 5.0 V at every corner in 1 ms, and the threshold ramp
* comes back up at 1 V/ms.
.param sel5=1 high=5.0 top=4.75 low=3.95 tpower=1m tsettle=1.3m
* The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
.option trtol=1
Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low} {trise} {top})
.save v(vdd) v(xdut.below) v(resetn) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {trise} 0 1u uic
.control
set num_threads=1
run
write powerup_5v.raw
.endc
.end
