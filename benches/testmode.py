"""Test-mode falling trip against 1.125 times the normal falling trip, at codes -8, 0 and +7.

One power-up, then for each code a normal ramp with TM low and a test ramp with TM high,
both set on the plateau as a tester does (bench.sweep). Mismatch samples run the centre code
alone, to keep the forty samples within CI's time; the codes at both ends are judged at the
corners. With the argument 5v, SEL5 is high, code -1 is run beside -8, 0 and +7, since the
switches' gate drive moved the -1 to 0 step most before the code shares were paired, and the
plateau is the 5.5 V top of the supply range, as a tester's swing starts. Code +15 is not run
with SEL5 high, since its test trip lies near 5.4 V, too close to the top for a 1 V/ms swing.
"""

import os
import re
import sys

from bench import SEL5_OPTIONS, VDD, Segment, expected_trip, fail, report, sweep

RATIO = 1.125          # test trip over normal trip
ABOVE, BELOW = 0.4, 0.2  # V, ramp from above to below each expected trip, past the corners' spread

modes = sys.argv[1:]
if modes not in ([], ["5v"]):
    fail(f"unknown arguments {' '.join(modes)}; the one mode is 5v")
five = bool(modes)
header = os.environ.get("SIGNOFF_HEADER", "")
sampled = bool(header) and re.search(r"(?m)^\.param MC_MM_SWITCH=1\b", open(header).read()) is not None

if five:
    high, codes = 5.5, (-8, -1, 0, 7)
else:
    high, codes = max(VDD, 3.6), (0,) if sampled else (-8, 0, 7)

segments = []
for code in codes:
    normal = expected_trip(code, five)
    for mode, expected in ((0, normal), (1, RATIO * normal)):
        segments.append(Segment(top=min(high, expected + ABOVE), low=expected - BELOW, code=code, mode=mode))
trips = sweep("testmode_5v" if five else "testmode", segments, high, options=SEL5_OPTIONS if five else "")

for index, code in enumerate(codes):
    normal, test = trips[2 * index], trips[2 * index + 1]
    report(ratio_error_pct=(test / (RATIO * normal) - 1) * 100)
    if code == 0:
        report(vtrip=test, vnormal=normal)
