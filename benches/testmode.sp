baotrip test-mode trip against the normal trip at codes -8, 0 and +7
.include detector.inc
.include falling.inc
* Test mode trips near 3.04 V, so this ramp starts above it.
.param top=3.6
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.control
set num_threads=1
foreach code -8 0 7
  foreach mode 0 1
    alterparam code = $code
    alterparam mode = $mode
    reset
    run
    write testmode_{$code}_{$mode}.raw
    destroy all
  end
end
.endc
.end
