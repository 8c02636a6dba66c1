* DETECTOR UNDER TEST
* The pull-up, TRIM, TM, DLY and SEL5 sources hang on the supply node ahead of the VDD ammeter,
* so i(vidd) is the detector's own current.
.include ../spice/baotrip_analog.spice
.param code=0 mode=0 delay=0 sel5=0

.include code.inc
Rsupply vsrc vdd 10
Vidd vdd vdd_dut 0
Xdut vdd_dut 0 resetn trip trim4 trim3 trim2 trim1 trim0 tm rst dly sel5 baotrip_analog

* OUTPUT LOADS
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p

* STATIC INPUTS
Etrim4 t4 0 vdd 0 {bit4}
Etrim3 t3 0 vdd 0 {bit3}
Etrim2 t2 0 vdd 0 {bit2}
Etrim1 t1 0 vdd 0 {bit1}
Etrim0 t0 0 vdd 0 {bit0}
Etm tms 0 vdd 0 {mode}
Edly dlys 0 vdd 0 {delay}
Esel5 sel5s 0 vdd 0 {sel5}
Rtrim4 t4 trim4 10k
Rtrim3 t3 trim3 10k
Rtrim2 t2 trim2 10k
Rtrim1 t1 trim1 10k
Rtrim0 t0 trim0 10k
Rtm tms tm 10k
Rdly dlys dly 10k
Rsel5 sel5s sel5 10k
