baotrip DLY changed while the detector runs
.include ../detector.inc

* DLY DRIVE
* A VDD-domain driver of 100 ohm overrides the bench's 10 kohm tie of DLY to VSS. DLY rises
* while RESETN is high, falls during the delay that follows a brown-out, and rises again
* before that delay would have ended.
.param traise=1.5m tbrown=3m tlower=3.5m traise2=3.7m tend=5m
Vdlyset dlyset 0 PWL(0 0 {traise} 0 {traise+10u} 1 {tlower} 1 {tlower+10u} 0 {traise2} 0 {traise2+10u} 1)
Bdlyx dlyx 0 V = v(vdd) * v(dlyset)
Rdlyx dlyx dly 100

* SUPPLY
* A 1 ms ramp from 50 mV, then 100 us at 0.7 V.
Vsupply vsrc 0 PWL(0 0 1n 0.05 1m {vdd} {tbrown} {vdd} {tbrown+2u} 0.7 {tbrown+102u} 0.7 {tbrown+104u} {vdd})
.save v(vdd) v(resetn) v(dly) v(xdut.rstd) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {tend} 0 1u uic
.control
set num_threads=1
run
write change.raw
.endc
.end
