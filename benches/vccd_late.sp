baotrip late core rail: VCCD ramps 1 ms after VDD is up, then the falling trip against a normal power-up
.include ../spice/baotrip.spice
.include ../spice/baotrip_analog.spice
.param late=1

Rsupply vsrc vdd 10
Rcore vccdsrc vccd 10
Xdut vdd 0 vccd resetn 0 0 0 0 0 test tclk trip 0 0 baotrip

* OUTPUT LOADS
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p

* TESTER PINS IDLE
Rtest test 0 1k
Rtclk tclk 0 1k

* SUPPLIES
* The late run ramps VDD over 1 ms with VCCD at 0 V, holds it there for 1 ms, and then ramps
* VCCD. The normal run switches both rails on within 30 us. Both swing down at 1 V/ms from
* 100 us after the last rail is up. VDD starts each run with a 1 us step to 0.3 V, because at ff
* and 125 C the analog blocks need sub-nanosecond steps below that, and a ramp from 0 V did not
* finish in 15 minutes there.
.param tup={ternary_fcn(late, 1e-3, 10e-6)}
.param tcore={ternary_fcn(late, 2e-3, 20e-6)} tramp={ternary_fcn(late, 100e-6, 10e-6)}
.param tdown={tcore+tramp+100e-6} tend={tdown+0.75e-3}
Vsupply vsrc 0 PWL(0 0 1u 0.3 {tup} 3.3 {tdown} 3.3 {tend} 2.55)
Vcore vccdsrc 0 PWL(0 0 {tcore} 0 {tcore+tramp} {vccd})

* The stage nodes are saved for the false-solution guard of the post script. The step is held to
* 0.5 us because the stage's xhigh_po segments reached a false solution on a longer step while
* VCCD ramped.
.save v(vdd) v(vccd) v(trip) v(xdut.tm) v(xdut.tm_core) v(xdut.rst_n_core) v(xdut.xanalog.below)
.save v(xdut.xanalog.tap) v(xdut.xanalog.a) v(xdut.xanalog.b)
.tran 0.2u {tend} 0 0.5u uic
.control
set num_threads=1
alterparam late = 0
reset
run
write vccd_late_normal.raw
destroy all

alterparam late = 1
reset
run
write vccd_late.raw
.endc
.end
