"""Falling trip, then a VDD step from the corner supply to 50 mV below it; time until RESETN is below 0.3 V.

With the argument rchigh the corner's resistors and capacitors are moved to their high corner.
With card, the xhigh_po body's temperature coefficient is restored from the kit's model card,
which moves the deglitch time and the bias current with temperature. With delay, DLY is high
and the step waits until the power-on delay has ended. With 5v, SEL5 is high and the step
starts from 5.0 V at every corner.
"""

import os
import re
import sys
from pathlib import Path

from bench import FOLDER, below_trip, fail, ramp, report, simulate
from card import restored
from trim import WINDOW_5V
from baotrip.threshold import crossings

OVERDRIVE = 0.05
STEP_AT = 0.6e-3
DELAYED_STEP_AT = 2.2e-3   # s, after the power-on delay has ended at every corner
EDGE = 1e-6
WINDOW = 200e-6

# HIGH R AND C
# The kit sets the R and C corner in two places, the device values (parameters_res and
# parameters_cap) and the wiring values (rescap). All four includes move together, or the
# xhigh_po and MIM devices would stay at the corner's own values.
HIGH_RC = [
    (re.compile(r"/parameters_res_[a-z]+\.spice$"), "/parameters_res_high.spice"),
    (re.compile(r"/parameters_cap_[a-z]+\.spice$"), "/parameters_cap_high.spice"),
    (re.compile(r"/rescap/res_[a-z]+__cap_[a-z]+\.spice$"), "/rescap/res_high__cap_high.spice"),
    (re.compile(r"/rescap/res_[a-z]+__cap_[a-z]+__lin\.spice$"), "/rescap/res_high__cap_high__lin.spice"),
]


def high_rc_header():
    """The corner's header with its resistors and capacitors at their high corner."""
    source = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not source.is_file():
        fail(f"no corner header at {source}")
    lines = source.read_text().splitlines()
    for pattern, name in HIGH_RC:
        found = [index for index, line in enumerate(lines)
                 if line.lower().startswith(".include") and pattern.search(line)]
        if len(found) != 1:
            fail(f"{source} has {len(found)} includes matching {pattern.pattern}, where exactly one was expected")
        lines[found[0]] = pattern.sub(name, lines[found[0]])
    header = FOLDER / "header_rchigh.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


modes = sys.argv[1:]
if modes not in ([], ["rchigh"], ["card"], ["delay"], ["5v"]):
    fail(f"unknown arguments {' '.join(modes)}; the modes are rchigh, card, delay and 5v")
header = high_rc_header() if modes == ["rchigh"] else None
netlist = restored("card_cells") if modes == ["card"] else None
delayed = modes == ["delay"]
params = ".param delay=1\n" if delayed else ""
step_at = DELAYED_STEP_AT if delayed else STEP_AT
start, window = ("{vdd}", "")
if modes == ["5v"]:
    start, window = "5.0", WINDOW_5V
    params = ".param sel5=1\n.option trtol=1\n"

saved = ".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n"
vtrip = below_trip(simulate("trip", params + ramp() + window + saved, header, netlist=netlist, decided=True))

# The step run steps to 50 mV first, where nothing is judged, as the ramp does.
target = vtrip - OVERDRIVE
body = (f"{params}Vsupply vsrc 0 PWL(0 0 1n 0.05 0.2m {start} {step_at:.6g} {start} {step_at + EDGE:.6g} {target:.6g})\n"
        f".save v(vdd) v(resetn) v(xdut.a) v(xdut.b) v(xdut.tap)\n.tran 0.1u {step_at + WINDOW:.6g} 0 0.5u uic\n")
raw = simulate("step", body, header, netlist=netlist)
time, resetn, vdd = raw["time"], raw["v(resetn)"], raw["v(vdd)"]

released = resetn[(time > step_at - 20e-6) & (time < step_at)]
fallen = [when for when, sense in crossings(time, resetn, 0.3) if sense < 0 and when > step_at]
delay = (fallen[0] - step_at) * 1e6 if fallen else float("nan")
if released.size == 0 or (released < 0.9 * vdd[(time > step_at - 20e-6) & (time < step_at)]).any():
    print("# not measured: RESETN was not released before the step")
    delay = float("nan")
elif not fallen:
    print(f"# not measured: RESETN stayed above 0.3 V for {WINDOW * 1e6:.0f} us after the step to {target:.4f} V")

report(delay_us=delay, vstep=target)
