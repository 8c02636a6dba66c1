baotrip untrimmed falling trip at the centre code
.include detector.inc
.include ramp.inc
Vsupply vsrc 0 PWL(0 0 {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low})
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {tlow} 0 1u uic
.control
set num_threads=1
run
write untrimmed.raw
.endc
.end
