baotrip bias start-up with the comparator and the output stage as its load
.include ../spice/baotrip_comparator.spice
.include ../spice/baotrip_output.spice
.param tramp=1m
* Every ramp starts from exactly 0 V, since the rows read where on the ramp the bias cell starts.
Rsupply vsrc vdd 10
Vsupply vsrc 0 PWL(0 0 {tramp} {vdd})
Xbias vdd 0 vbp vbn biasok baotrip_bias
Xcomparator vdd 0 a b vbp vbn below baotrip_comparator

* CURRENT PROBE
* A unit copy of the cell's PMOS mirror into an ammeter.
XMprobe probe vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe probe 0 0

* STAGE NODES
* Balanced near the trip, with the stage's source resistance.
Va va 0 0.66
Vb vb 0 0.655
Ra va a 50k
Rb vb b 150k
Cbelow below 0 20f

* OUTPUT STAGE ON BIASOK
Xoutput vdd 0 below biasok tm resetn trip rst 0 0 0 vbp baotrip_output
Rtm tm 0 10k
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p
Cw_biasok biasok 0 10f

.save v(vdd) i(vprobe) v(biasok)
.control
set num_threads=1
tran 1u 1.5m 0 2u uic
write startup_1ms.raw
destroy all
alterparam tramp=10m
reset
tran 5u 11m 0 10u uic
write startup_10ms.raw
destroy all
alterparam tramp=10u
reset
tran 0.1u 300u 0 0.5u uic
write startup_10us.raw
.endc
.end
