baotrip SEL5 changed while the detector runs
.include ../detector.inc
* The power-up and decision edges with SEL5 high put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
.option trtol=1

* SEL5 DRIVE
* A VDD-domain driver of 100 ohm overrides the bench's 10 kohm tie of SEL5 to VSS. SEL5 rises
* and falls once on a 5.0 V rail, which lies above both rising trips, and once on a 3.6 V
* rail, which lies between the two thresholds.
.param traise=1.5m tlower=2m tstep=2.5m traise2=3m tlower2=3.5m tend=4m
Vsel5set sel5set 0 PWL(0 0 {traise} 0 {traise+10u} 1 {tlower} 1 {tlower+10u} 0 {traise2} 0 {traise2+10u} 1 {tlower2} 1 {tlower2+10u} 0)
Bsel5x sel5x 0 V = v(vdd) * v(sel5set)
Rsel5x sel5x sel5 100

* SUPPLY
* A 1 ms ramp from 50 mV to 5.0 V, then a 10 us step down to 3.6 V.
Vsupply vsrc 0 PWL(0 0 1n 0.05 1m 5.0 {tstep} 5.0 {tstep+10u} 3.6)
.save v(vdd) v(resetn) v(sel5) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {tend} 0 1u uic
.control
set num_threads=1
run
write change.raw
.endc
.end
