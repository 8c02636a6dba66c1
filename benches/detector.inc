* DETECTOR UNDER TEST WITH STATIC INPUTS
* TRIM[4:0] carries code, TM mode, DLY delay and SEL5 sel5, each a level at VDD through 10 kohm.
.include dut.inc
.include code.inc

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
