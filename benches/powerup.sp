baotrip reset held on a 1 ms power-up ramp, then the rising trip
.include detector.inc
.include ramp.inc
* The power-up ramp is 1 ms long, and the threshold ramp comes back up at 1 V/ms.
.param tpower=1m tsettle=1.3m
Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low} {trise} {top})
.save v(vdd) v(xdut.below) v(resetn) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {trise} 0 1u uic
.control
set num_threads=1
run
write powerup.raw
.endc
.end
