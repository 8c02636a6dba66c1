baotrip supply current at 5.0 V, 5 V threshold, reset released, test mode off
.include detector.inc
.param sel5=1
* The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
.option trtol=1
* The source steps to 50 mV first, where nothing is judged, to spare the run a slow start.
Vsupply vsrc 0 PWL(0 0 1n 0.05 0.2m 5.0)
.save v(vdd) v(resetn) i(vidd) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 1u 2m 0 5u uic
.control
set num_threads=1
run
write supply_5v.raw
.endc
.end
