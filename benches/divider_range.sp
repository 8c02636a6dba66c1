baotrip trim range of the stage balance fed by the divider, in both threshold modes
.include ../spice/baotrip_divider.spice
.include ../spice/baotrip_stage.spice
.param code=0 sel5=0
.include code.inc
.include ramp.inc

* DIVIDER AND STAGE
* HYST and TM are held low, as on every falling trip.
Rsupply vsrc vdd 10
Xdiv vdd 0 tap trim4 trim3 trim2 trim1 trim0 0 0 sel5 baotrip_divider
Xstage tap 0 a b baotrip_stage
Etrim4 t4 0 vdd 0 {bit4}
Etrim3 t3 0 vdd 0 {bit3}
Etrim2 t2 0 vdd 0 {bit2}
Etrim1 t1 0 vdd 0 {bit1}
Etrim0 t0 0 vdd 0 {bit0}
Esel5 sel5s 0 vdd 0 {sel5}
Rtrim4 t4 trim4 10k
Rtrim3 t3 trim3 10k
Rtrim2 t2 trim2 10k
Rtrim1 t1 trim1 10k
Rtrim0 t0 trim0 10k
Rsel5 sel5s sel5 10k

* FALLING RAMP
Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low})
.tran 0.2u {tlow} 0 1u uic

.save v(vdd) v(tap) v(a) v(b) v(xdiv.tap1) v(xdiv.tap2) v(xdiv.n5s) v(xdiv.nth) v(xdiv.n5h) v(xdiv.n5t)
+ v(xdiv.nt4) v(xdiv.n5u) v(xdiv.nu4) v(xdiv.n5l) v(xdiv.nl4)

.control
set num_threads=1
let falls = vector(6)
let failures = 0
let slot = 0
foreach mode 0 1
  foreach code -16 0 15
    alterparam code = $code
    alterparam sel5 = $mode
    if $mode = 1
      alterparam high = 5.0
      alterparam top = 5.0
      alterparam low = 3.6
    end
    reset
    run

    * The stage balances where A - B rises through zero as VDD falls.
    let balance = v(a) - v(b)
    let trip = -1
    meas tran trip find v(vdd) when balance=0 rise=last
    if trip < 0
      echo "# no balance at code $code, SEL5 $mode"
      set broken
    end

    * The xhigh_po body has a false solution far outside the supply, which one step can reach.
    foreach node tap a b xdiv.tap1 xdiv.tap2 xdiv.n5s xdiv.nth xdiv.n5h xdiv.n5t xdiv.nt4 xdiv.n5u xdiv.nu4 xdiv.n5l xdiv.nl4
      if vecmax(v($node) - v(vdd)) > 0.5
        echo "# $node leaves the supply at code $code, SEL5 $mode, a false solution"
        set broken
      end
      if vecmin(v($node)) < -0.5
        echo "# $node falls below VSS at code $code, SEL5 $mode, a false solution"
        set broken
      end
    end
    echo "# code $code, SEL5 $mode: balance at $&trip V"
    set result = "$&trip"

    * Results go to the constant plot, which outlives each run.
    destroy all
    let falls[slot] = $result
    let slot = slot + 1
    if $?broken
      let failures = failures + 1
      unset broken
    end
  end
end

* FIGURES
* Each mode's range is the smaller of its moves down at code -16 and up at code +15.
echo "false_solutions = $&failures"
if failures = 0
  let down = (1 - falls[0] / falls[1]) * 100
  let up = (falls[2] / falls[1] - 1) * 100
  let range = down
  if up < down
    let range = up
  end
  let down_5v = (1 - falls[3] / falls[4]) * 100
  let up_5v = (falls[5] / falls[4] - 1) * 100
  let range_5v = down_5v
  if up_5v < down_5v
    let range_5v = up_5v
  end
  let centre = falls[1]
  echo "centre = $&centre"
  echo "down_pct = $&down"
  echo "up_pct = $&up"
  echo "range_pct = $&range"
  let centre_5v = falls[4]
  echo "centre_5v = $&centre_5v"
  echo "down_5v_pct = $&down_5v"
  echo "up_5v_pct = $&up_5v"
  echo "range_5v_pct = $&range_5v"
end
.endc
.end
