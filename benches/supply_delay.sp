baotrip supply current at 3.3 V with DLY high, after the power-on delay
.include detector.inc
.param delay=1
* The source steps to 50 mV first, where nothing is judged, to spare the run a slow start.
Vsupply vsrc 0 PWL(0 0 1n 0.05 0.2m {vdd})
.save v(vdd) v(resetn) i(vidd) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 1u 2.5m 0 5u uic
.control
set num_threads=1
run
write supply.raw
.endc
.end
