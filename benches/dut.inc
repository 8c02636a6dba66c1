* DETECTOR UNDER TEST AND ITS LOADS, WITHOUT ITS INPUTS
* The pull-up and the input sources hang on the supply node ahead of the VDD ammeter, so
* i(vidd) is the detector's own current. detector.inc adds static inputs; a sweep (bench.py)
* steps TRIM and TM on the plateau.
.include ../spice/baotrip_analog.spice
.param code=0 mode=0 delay=0 sel5=0

Rsupply vsrc vdd 10
Vidd vdd vdd_dut 0
Xdut vdd_dut 0 resetn trip trim4 trim3 trim2 trim1 trim0 tm rst dly sel5 baotrip_analog

* OUTPUT LOADS
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p

