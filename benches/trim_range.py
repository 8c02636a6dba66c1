"""Falling trip at every trim code after one power-up; the trim range and the steps between codes.

Each code gets its own 1 V/ms ramp from 350 mV above its expected trip to 150 mV below it.
The expected trips lie within 41 mV of the trips at typical (code -16 with SEL5 high), so
every ramp starts 300 mV or more above its trip. With the argument 5v, SEL5 is high, the
supply powers up to 5.0 V at every corner and a ramp starts at 5.0 V at most.
"""

import sys

import numpy as np

from bench import SEL5_OPTIONS, VDD, Segment, expected_trip, fail, report, sweep
from baotrip.threshold import largest_step

CODES = range(-16, 16)

modes = sys.argv[1:]
if modes not in ([], ["5v"]):
    fail(f"unknown arguments {' '.join(modes)}; the one mode is 5v")
five = bool(modes)
high = 5.0 if five else max(VDD, 3.25)

segments = []
for code in CODES:
    expected = expected_trip(code, five)
    segments.append(Segment(top=min(high, expected + 0.35), low=expected - 0.15, code=code))
falls = sweep("trim_range_5v" if five else "trim_range", segments, high, options=SEL5_OPTIONS if five else "")

centre = falls[list(CODES).index(0)]
if not np.all(np.isfinite(falls)):
    print("# no falling trip at codes " + " ".join(f"{code:+d}" for code, value in zip(CODES, falls)
                                                   if not np.isfinite(value)))
elif not all(np.diff(falls) > 0):
    print("# the falling trip does not rise with every code: " + " ".join(f"{value:.4f}" for value in falls))
report(down_pct=(1 - falls[0] / centre) * 100, up_pct=(falls[-1] / centre - 1) * 100,
       max_step_mv=largest_step(falls) * 1e3, min_step_mv=float(np.min(np.diff(falls))) * 1e3, centre=centre,
       **{f"vfall_{'m' if code < 0 else 'p'}{abs(code)}": value for code, value in zip(CODES, falls)})
