baotrip falling trip at every trim code
.include detector.inc
.include ramp.inc
Vsupply vsrc 0 PWL(0 0 {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low})
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {tlow} 0 1u uic
.control
set num_threads=1
let code = -16
while code <= 15
  alterparam code = $&code
  reset
  run
  write trim_range_{$&code}.raw
  destroy all
  let code = code + 1
end
.endc
.end
