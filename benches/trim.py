"""Trim at 27 C by binary search of the code, then falling and rising trip at the run's temperature."""

import os
import re

import numpy as np

from bench import FOLDER, TARGET, TEMP, below_trip, fail, falling_ramp, report, simulate
from baotrip.threshold import crossings

TRIM_TEMP = 27.0


def header_at(temp):
    """The corner's header with its temperature replaced, for the search at 27 C."""
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        fail("the header has no single .temp line")
    path = FOLDER / f"header_{temp:g}.spice"
    path.write_text(text)
    return str(path)


def ramp_deck(code, rise):
    source, stop = falling_ramp(rise=rise)
    return (f".param code={code}\nVsupply vsrc 0 {source}\n"
            f".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n"
            f".tran 0.2u {stop:.6g} 0 1u uic\n")


# SEARCH AT 27 C
search_header = header_at(TRIM_TEMP)
falls = {}


def falling(code):
    if code not in falls:
        falls[code] = below_trip(simulate(f"search_{code & 0x1F:02d}", ramp_deck(code, False), search_header))
    return falls[code]


low, high = -16, 15
while high - low > 1:
    middle = (low + high) // 2
    if falling(middle) <= TARGET:
        low = middle
    else:
        high = middle
code = min((low, high), key=lambda candidate: (abs(falling(candidate) - TARGET), candidate))

# MEASUREMENT AT THE RUN'S TEMPERATURE
raw = simulate("measure", ramp_deck(code, True))
top = int(np.argmax(raw["v(vdd)"]))
bottom = raw["time"][top + np.argmin(raw["v(vdd)"][top:])]
vfall = below_trip(raw, "falling")
vrise = below_trip(raw, "rising", start=bottom)

# RAMP DELAY
# Time from the stage's balance to BELOW crossing half of VDD, worse direction. It holds
# the comparator's offset and its own hysteresis as well as its delay.
time = raw["time"]
ramp = time[top]
difference = raw["v(xdut.a)"] - raw["v(xdut.b)"]
balance = crossings(time, difference, 0.0)
decided = [(when, sense) for when, sense in crossings(time, raw["v(xdut.below)"] - 0.5 * raw["v(vdd)"], 0.0)
           if when > ramp]
delays = []
for when, sense in decided:
    before = [moment for moment, polarity in balance if moment <= when and polarity == sense]
    if not before:
        fail(f"BELOW switched at {when:.6g} s with no balance of the stage before it")
    delays.append(when - before[-1])
if len(delays) != 2:
    print(f"# BELOW switched {len(decided)} times on one falling and one rising ramp")
    delays = [float("nan")]

report(vfall=vfall, hysteresis_mv=(vrise - vfall) * 1e3, code=code, ramp_delay_us=max(delays) * 1e6,
       vfall_27c=falls[code], temp_c=TEMP)
