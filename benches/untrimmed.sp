baotrip untrimmed falling trip at the centre code
.include detector.inc
.include falling.inc
.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)
.control
set num_threads=1
stop when time > $&ramping when v(xdut.below) > $&decided
run
write untrimmed.raw
.endc
.end
