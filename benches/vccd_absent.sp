baotrip test mode held off with VCCD absent, against the normal falling trip
.include ../spice/baotrip_analog.spice
.include ../spice/baotrip_levelshift.spice
.param vccd=1.8

* SUPPLIES
* VDD rises to 3.3 V in 1 ms at every corner, above the test-mode trip, and falls at 1 V/ms
* to 2.3 V with VCCD absent. It comes back to 3.3 V, VCCD rises, and VDD falls again at
* 1 V/ms for the normal trip. Both trips come from one run, because the detector's start-up
* is the slow part of the run, and the source steps to 50 mV first, since below 40 mV a 125 C
* run crawls and nothing is judged there. The shifters have their own ammeter on VDD.
Rsupply vsrc vdd 10
Vsupply vsrc 0 PWL(0 0 1n 0.05 1m 3.3 1.3m 3.3 2.3m 2.3 3.3m 3.3 3.8m 3.3 4.8m 2.3)
Vidd vdd vdd_shift 0
Rvccd vccds vccd 1
Vvccd vccds 0 PWL(0 0 3.4m 0 3.5m {vccd})

* DETECTOR AND SHIFTERS
Xdut vdd 0 resetn trip trim4 trim3 trim2 trim1 trim0 tm rst 0 0 baotrip_analog
Xshift vdd_shift 0 vccd rst tm_core rst_n tm baotrip_levelshift
Cw_rst rst 0 20f
Cw_tm tm 0 20f

* CONTROLLER
* While VCCD is absent TM_CORE is tied to VCCD, the highest that a controller in an
* unknown state can drive it. It is held at 0 before VCCD rises.
Vtie tie 0 PWL(0 1 3.35m 1 3.36m 0)
Btmc tmcs 0 V = v(vccd)*v(tie)
Rtmc tmcs tm_core 10k
Cw_tm_core tm_core 0 10f
Cpins rst_n 0 28f
Cw_rst_n rst_n 0 10f

* OUTPUT LOADS AND TRIM
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p
Rtrim4 trim4 0 10k
Rtrim3 trim3 0 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

.save v(vdd) v(vccd) v(tm) v(rst) v(rst_n) v(resetn) v(xdut.below) i(vidd)
.tran 0.2u 4.8m 0 1u uic
.control
set num_threads=1
run
write vccd_absent.raw
.endc
.end
