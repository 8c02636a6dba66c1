* FALLING THRESHOLD RAMP
.include ramp.inc
Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low})
.tran 0.2u {tlow} 0 {tstepmax} uic
