"""Falling trip of the sensing path, then a VDD step from the corner supply to 50 mV below it; time until BELOW is high."""

from bench import ROOT, VDD, measured, ramp, report, simulate
from baotrip.threshold import crossings, trip

OVERDRIVE = 0.05
STEP_AT = 0.6e-3
EDGE = 1e-6
WINDOW = 100e-6
SCHEMATICS = "".join(f".include {ROOT / 'spice' / name}.spice\n"
                     for name in ("baotrip_divider", "baotrip_stage", "baotrip_bias"))


def run(name, body):
    return simulate(name, SCHEMATICS + body, fixture="sensor.inc")


raw = run("trip", ramp() + ".save v(vdd) v(below) v(a) v(b)\n")
vtrip = measured(trip, raw, "v(below)", 0.5, direction="falling", edge="rise", relative=True)

target = vtrip - OVERDRIVE
raw = run("step", f"Vsupply vsrc 0 PWL(0 0 0.2m {{vdd}} {STEP_AT:.6g} {{vdd}} {STEP_AT + EDGE:.6g} {target:.6g})\n"
                  f".save v(vdd) v(below) v(a) v(b)\n.tran 0.1u {STEP_AT + WINDOW:.6g} 0 0.5u uic\n")
time, below, vdd = raw["time"], raw["v(below)"], raw["v(vdd)"]

before = (time > STEP_AT - 20e-6) & (time < STEP_AT)
decided = [when for when, sense in crossings(time, below - 0.5 * vdd, 0.0) if sense > 0 and when > STEP_AT]
delay = (decided[0] - STEP_AT) * 1e6 if decided else float("nan")
if not before.any() or (below[before] > 0.5 * vdd[before]).any():
    print("# not measured: BELOW was not low before the step")
    delay = float("nan")
elif not decided:
    print(f"# not measured: BELOW stayed low for {WINDOW * 1e6:.0f} us after the step to {target:.4f} V")

report(delay_us=delay, vtrip=vtrip, vstep=target)
