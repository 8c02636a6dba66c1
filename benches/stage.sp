baotrip delta-VBE stage balance on the falling ramp, divider at the centre code
.include ../spice/baotrip_divider.spice
.include ../spice/baotrip_bias.spice
.include ../spice/baotrip_comparator.spice
.include sensor.inc
.include falling.inc
.save v(vdd) v(a) v(b)
.control
set num_threads=1
run
let balance = v(a) - v(b)
write stage.raw v(vdd) v(a) v(b) balance
.endc
.end
