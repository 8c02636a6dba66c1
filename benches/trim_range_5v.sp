baotrip falling trip at every trim code, 5 V threshold
.include detector.inc
.include falling.inc
* SEL5 high. The supply powers up to 5.0 V at every corner. Each code's ramp starts 300 mV
* above its expected trip, or at 5.0 V for the top codes, and ends 250 mV below it, which
* spans the corners' spread of the untrimmed trip at typical.
.param sel5=1 high=5.0
* The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
.option trtol=1
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.control
set num_threads=1
let code = -16
while code <= 15
  let expected = 4.3 * exp(0.0075 * code)
  let start = expected + 0.3
  if start > 5.0
    let start = 5.0
  end
  let finish = expected - 0.25
  alterparam code = $&code
  alterparam top = $&start
  alterparam low = $&finish
  reset
  delete all
  stop when time > $&ramping when v(xdut.below) > $&decided
  run
  write trim_range_5v_{$&code}.raw
  destroy all
  let code = code + 1
end
.endc
.end
