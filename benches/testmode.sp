baotrip test-mode trip against the normal trip at codes -8, 0 and +7
.include detector.inc
.include falling.inc
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
* Mismatch samples run the centre code alone, to keep the forty samples within CI's time, and
* the codes at both ends are judged at the corners. The post script reads the codes run.
.csparam sampled={MC_MM_SWITCH}
.control
set num_threads=1
if sampled > 0
  set codes = ( 0 )
else
  set codes = ( -8 0 7 )
end
echo $codes > testmode_codes.txt
foreach code $codes
  alterparam code = $code

* Normal trips lie near 2.58 to 2.82 V and test trips 12.5% higher, so each mode gets its
* own window with 300 mV of ramp above its highest trip.
  alterparam mode = 0
  alterparam top = 3.25
  alterparam low = 2.35
  reset
  delete all
  stop when time > $&ramping when v(xdut.below) > $&decided
  run
  write testmode_{$code}_0.raw
  destroy all

  alterparam mode = 1
  alterparam top = 3.6
  alterparam low = 2.75
  reset
  delete all
  stop when time > $&ramping when v(xdut.below) > $&decided
  run
  write testmode_{$code}_1.raw
  destroy all
end
.endc
.end
