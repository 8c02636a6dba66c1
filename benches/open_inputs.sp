baotrip with its static inputs undriven, against the same detector with them tied low
* An undriven pin is taken as half of VDD through 1 Mohm, a pin left open or driven from a
* domain that is not up yet. TM comes from the up-shifter inside the macro, so it stays driven.
* The second run ties the same pins to VSS through the same resistors, so the two runs differ
* only in the pins' source level.
.include ../spice/baotrip_analog.spice
.param undriven=0.5

* DETECTOR UNDER TEST
Rsupply vsrc vdd 10
Vidd vdd vdd_dut 0
Xdut vdd_dut 0 resetn trip trim4 trim3 trim2 trim1 trim0 tm rst dly sel5 baotrip_analog
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p
Vtm tm 0 0

* UNDRIVEN INPUTS
Eopen open 0 vdd 0 {undriven}
Rtrim4 open trim4 1meg
Rtrim3 open trim3 1meg
Rtrim2 open trim2 1meg
Rtrim1 open trim1 1meg
Rtrim0 open trim0 1meg
Rdly open dly 1meg
Rsel5 open sel5 1meg

* THRESHOLD RAMP
* The keepers take hold above 0.3 V of VDD, so the source steps to vfloor first as in every ramp.
.param vfloor=0.05 top=3.25 low=2.35 high={max(vdd,top)}
.param tpower=0.2m tsettle=0.5m tfast={tsettle+(high-top)/1e4+1n} tlow={tfast+(top-low)/1e3}
Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low})
.save v(vdd) i(vidd) v(resetn) v(xdut.below) v(xdut.tap) v(xdut.a) v(xdut.b)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(dly) v(sel5)
.tran 0.2u {tlow} 0 1u uic

.control
set num_threads=1
run
write open_inputs.raw
alterparam undriven=0
reset
run
write open_inputs_low.raw
.endc
.end
