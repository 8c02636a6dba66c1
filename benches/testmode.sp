baotrip test-mode trip against the normal trip at codes -8, 0 and +7
.include detector.inc
.include ramp.inc
* Test mode trips near 3.04 V, so this ramp starts above it.
.param top=3.6
Vsupply vsrc 0 PWL(0 0 {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low})
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.tran 0.2u {tlow} 0 1u uic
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
