"""Falling trip, then a VDD step from the corner supply to 50 mV below it; time until RESETN is below 0.3 V."""

from bench import VDD, below_trip, ramp, report, simulate
from baotrip.threshold import crossings

OVERDRIVE = 0.05
STEP_AT = 0.6e-3
EDGE = 1e-6
WINDOW = 200e-6

vtrip = below_trip(simulate("trip", ramp() + ".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n"))

target = vtrip - OVERDRIVE
body = (f"Vsupply vsrc 0 PWL(0 0 0.2m {{vdd}} {STEP_AT:.6g} {{vdd}} {STEP_AT + EDGE:.6g} {target:.6g})\n"
        f".save v(vdd) v(resetn) v(xdut.a) v(xdut.b) v(xdut.tap)\n.tran 0.1u {STEP_AT + WINDOW:.6g} 0 0.5u uic\n")
raw = simulate("step", body)
time, resetn, vdd = raw["time"], raw["v(resetn)"], raw["v(vdd)"]

released = resetn[(time > STEP_AT - 20e-6) & (time < STEP_AT)]
fallen = [when for when, sense in crossings(time, resetn, 0.3) if sense < 0 and when > STEP_AT]
delay = (fallen[0] - STEP_AT) * 1e6 if fallen else float("nan")
if released.size == 0 or released.min() < 0.9 * VDD:
    print("# not measured: RESETN was not released before the step")
    delay = float("nan")
elif not fallen:
    print(f"# not measured: RESETN stayed above 0.3 V for {WINDOW * 1e6:.0f} us after the step to {target:.4f} V")

report(delay_us=delay, vstep=target)
