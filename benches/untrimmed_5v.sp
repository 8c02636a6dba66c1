baotrip untrimmed falling trip at the centre code, 5 V threshold
.include detector.inc
.include falling.inc
* SEL5 high. The supply powers up to 5.0 V at every corner and falls at 1 V/ms from 4.75 V,
* which spans the 4.30 V trip and six of its sigmas of mismatch on either side.
.param sel5=1 high=5.0 top=4.75 low=3.95
* The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false
* branch within one time step at some codes, so the truncation error tolerance is tightened.
* At 1, mismatch sample 17 stopped on a time step too small as the comparator decided during
* the power-up; at 2 all 40 samples run and the other 39 trips agree with those at 1 to 9 uV.
.option trtol=2
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.control
set num_threads=1
stop when time > $&ramping when v(xdut.below) > $&decided
run
write untrimmed_5v.raw
.endc
.end
