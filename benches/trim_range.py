"""Falling trip at every trim code after one power-up; the trim range and the steps between codes.

Each code gets its own 1 V/ms ramp from 350 mV above its expected trip to 150 mV below it,
which holds the trips of every code at typical with 40 mV to spare. With the argument 5v,
SEL5 is high, the supply powers up to 5.0 V at every corner and a ramp starts at 5.0 V at most.
"""

import math
import sys

import numpy as np

from bench import TARGET, TARGET_5V, VDD, Segment, fail, report, sweep
from baotrip.threshold import largest_step

CODES = range(-16, 16)

# Expected trip at each code: the target times a steady relative step a code (0.57% and 0.75%
# of the trip, from the trim tables), only to place the ramps.
STEP, STEP_5V = 0.0057, 0.0075

# The 5 V threshold's power-up and decision edges put the stage on the xhigh_po false branch
# within one time step at some codes, so there the truncation error tolerance is tightened.
OPTIONS_5V = ".param sel5=1\n.option trtol=1\n"

modes = sys.argv[1:]
if modes not in ([], ["5v"]):
    fail(f"unknown arguments {' '.join(modes)}; the one mode is 5v")
five = bool(modes)
target, step, high = (TARGET_5V, STEP_5V, 5.0) if five else (TARGET, STEP, max(VDD, 3.25))

segments = []
for code in CODES:
    expected = target * math.exp(step * code)
    segments.append(Segment(top=min(high, expected + 0.35), low=expected - 0.15, code=code))
falls = sweep("trim_range_5v" if five else "trim_range", segments, high,
              options=OPTIONS_5V if five else "")

centre = falls[list(CODES).index(0)]
if not np.all(np.isfinite(falls)):
    print("# no falling trip at codes " + " ".join(f"{code:+d}" for code, value in zip(CODES, falls)
                                                   if not np.isfinite(value)))
elif not all(np.diff(falls) > 0):
    print("# the falling trip does not rise with every code: " + " ".join(f"{value:.4f}" for value in falls))
report(down_pct=(1 - falls[0] / centre) * 100, up_pct=(falls[-1] / centre - 1) * 100,
       max_step_mv=largest_step(falls) * 1e3, min_step_mv=float(np.min(np.diff(falls))) * 1e3, centre=centre,
       **{f"vfall_{'m' if code < 0 else 'p'}{abs(code)}": value for code, value in zip(CODES, falls)})
