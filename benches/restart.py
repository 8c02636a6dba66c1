"""Restart of the power-on delay after a brown-out, DLY high.

The detector powers up on a 1 ms ramp, waits for the delay to end, and then meets one
event: a 50 us dip to 50 mV below the falling trip (dip), 100 us at 0.7 V (low) or 20 us at
0 V (zero). The figure is how long RESETN stays below 0.3 V after VDD is back above the
rising trip, read to the end of a window that is longer than the row's 0.5 ms. The dip run
also gives the highest RESETN on the power-up from VDD = 1.5 V until the delay ends, and
the delay from VDD crossing the rising trip on that ramp.
"""

import sys

import numpy as np

from bench import VDD, below_trip, fail, measured, ramp, report, rising_trip, simulate
from baotrip.threshold import crossings, edge_time, hold_time, peak

EVENTS = {"dip": 50e-6, "low": 100e-6, "zero": 20e-6}
LEVELS = {"low": 0.7, "zero": 0.0}
POWER = 1e-3           # s, power-up ramp from 50 mV to the corner supply
EVENT_AT = 2.5e-3      # s, after the first delay has ended at every corner
EDGE = 2e-6            # s, supply edges of the event
WINDOW = 0.7e-3        # s, judged after VDD is back above the rising trip
HELD = 0.3             # V, RESETN counts as low below this

if len(sys.argv) != 2 or sys.argv[1] not in EVENTS:
    fail(f"usage: restart.py {'|'.join(EVENTS)}")
event = sys.argv[1]
length = EVENTS[event]

# TRIPS
# Falling and rising trip on the 1 V/ms ramp, as the threshold rows read them.
trips = simulate("trip", ".param delay=1\n" + ramp(rise=True)
                 + ".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n")
falling = below_trip(trips)
rising = rising_trip(trips)
if np.isnan(falling) or np.isnan(rising):
    fail("no falling or rising trip on the ramp")
level = falling - 0.05 if event == "dip" else LEVELS[event]

# EVENT RUN
# The run starts at 50 mV, since nothing is judged below 1.5 V and a 125 C run spends most
# of its time under 40 mV. BELOW is not saved, because after 20 us at 0 V it and the
# deglitch input still stand up to 0.9 V above VDD on the charge of the deglitch capacitor
# and the junctions of their PMOS drains, which the guard against false solutions cannot
# tell from one. The rising trip comes from the ramp run instead.
back = EVENT_AT + EDGE + length
end = back + EDGE + WINDOW + 20e-6
body = (".param delay=1\n"
        f"Vsupply vsrc 0 PWL(0 0 1n 0.05 {POWER:.6g} {VDD:.6g} {EVENT_AT:.6g} {VDD:.6g} "
        f"{EVENT_AT + EDGE:.6g} {level:.6g} {back:.6g} {level:.6g} {back + EDGE:.6g} {VDD:.6g})\n"
        ".save v(vdd) v(resetn) v(xdut.rstd) v(xdut.a) v(xdut.b) v(xdut.tap)\n"
        f".tran 0.2u {end:.6g} 0 2u uic\n")
raw = simulate(event, body)
time, vdd, resetn = raw["time"], raw["v(vdd)"], raw["v(resetn)"]

# RETURN
# The times VDD comes up through the rising trip, on the power-up and after the event.
ups = [when for when, sense in crossings(time, vdd, rising) if sense > 0]
returns = [when for when in ups if when > EVENT_AT]
released = resetn[(time > EVENT_AT - 20e-6) & (time < EVENT_AT)]
hold = float("nan")
if not returns:
    print("# not measured: VDD does not come back above the rising trip")
elif released.size == 0 or released.min() < 0.9 * VDD:
    print("# not measured: RESETN was not released before the event")
else:
    hold, censored = hold_time(raw, "v(resetn)", HELD, returns[0], time[-1])
    if censored:
        print(f"# RESETN is still below {HELD} V at the end of the {hold * 1e3:.3f} ms window")

figures = {"hold_ms": hold * 1e3, "vrise": rising, "vfall": falling, "level": level}
if event == "dip":
    # The delay ends as RSTD falls on the power-up.
    ended = measured(edge_time, raw, "v(xdut.rstd)", 0.5, "fall", stop=EVENT_AT, relative=True)
    figures["powerup_max_v"] = (float("nan") if np.isnan(ended)
                                else measured(peak, raw, "v(resetn)", low=1.5, stop=ended))
    powered = [when for when in ups if when < EVENT_AT]
    figures["powerup_delay_ms"] = (ended - powered[0]) * 1e3 if powered else float("nan")
report(**figures)
