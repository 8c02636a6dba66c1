baotrip supply current at 3.3 V, reset released, test mode off
.include detector.inc
Vsupply vsrc 0 PWL(0 0 0.2m {vdd})
.save v(vdd) v(resetn) i(vidd) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 1u 2m 0 5u uic
.control
set num_threads=1
run
write supply.raw
.endc
.end
