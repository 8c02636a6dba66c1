baotrip whole detector through power-up, brown-out, recovery and a dip
.include detector.inc
.include ramp.inc
.param tpower=1m tsettle=1.3m thold={tlow+0.1m} trecover={thold+(top-low)/1e3} tback={trecover+(high-top)/1e4+1n}
.param dip=2.45 tdip={tback+0.3m} tdipend={tdip+50u} tend={tdipend+0.3m}
Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low} {thold} {low}
+ {trecover} {top} {tback} {high} {tdip} {high} {tdip+2u} {dip} {tdipend} {dip} {tdipend+2u} {high} {tend} {high})
.save v(vdd) v(xdut.below) v(resetn) v(xdut.a) v(xdut.b) v(xdut.tap)
* At fast_hot the return from the dip stopped on a time step too small at a trim gate of the
* divider. A charge tolerance of 1 fC in place of the default 10 fC carries it through.
.option chgtol=1e-15
.tran 0.2u {tend} 0 1u uic
.control
set num_threads=1
run
write system.raw
.endc
.end
