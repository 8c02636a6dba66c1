baotrip falling trip at every trim code
.include detector.inc
.include falling.inc
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.control
set num_threads=1
let code = -16
while code <= 15
  alterparam code = $&code
  reset
  delete all
  stop when time > $&ramping when v(xdut.below) > $&decided
  run
  write trim_range_{$&code}.raw
  destroy all
  let code = code + 1
end
.endc
.end
