baotrip whole detector held at the corner supply after a 1 ms ramp from 0 V
.include ../detector.inc
.param tramp=1m thold=2m
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
.save v(vdd) v(resetn) v(xdut.below) v(xdut.biasok) i(vidd)
.tran 1u {tramp+thold} 0 2u uic
.control
set num_threads=1
run
write hold.raw
.endc
.end
