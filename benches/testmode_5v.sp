baotrip test-mode trip against the normal trip, 5 V threshold
.include detector.inc
.include falling.inc
* SEL5 high. The normal ramp starts from 5.0 V at every corner. The test trips lie near 4.5 to
* 5.2 V, so the test ramp starts from the 5.5 V top of the supply range, as a tester's swing
* does. Code -1 is run beside the row's -8, 0 and +7, since the switches' gate drive moved
* the -1 to 0 step most before the code shares were paired. Code +15 is not run, since its
* test trip lies near 5.4 V, too close to the ramp's top for a 1 V/ms swing.
.param sel5=1
* The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
.option trtol=1
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.control
set num_threads=1
set codes = ( -8 -1 0 7 )
echo $codes > testmode_5v_codes.txt
foreach code $codes
  alterparam code = $code

  alterparam mode = 0
  alterparam high = 5.0
  alterparam top = 4.85
  alterparam low = 3.85
  reset
  delete all
  stop when time > $&ramping when v(xdut.below) > $&decided
  run
  write testmode_5v_{$code}_0.raw
  destroy all

  alterparam mode = 1
  alterparam high = 5.5
  alterparam top = 5.5
  alterparam low = 4.35
  reset
  delete all
  stop when time > $&ramping when v(xdut.below) > $&decided
  run
  write testmode_5v_{$code}_1.raw
  destroy all
end
.endc
.end
