"""Trim at 27 C by a search of the code, then falling and rising trip at the run's temperature.

The trips at the trimmed code are measured twice, as simulated and with the xhigh_po body's
temperature coefficient restored from the kit's model card (figures ending in card). With the
argument 5v, SEL5 is high and the trim aims at the 4.30 V trip.
"""

import math
import os
import re
import sys

import numpy as np

from bench import FOLDER, TARGET, TARGET_5V, TEMP, below_trip, fail, ramp, report, simulate
from card import restored
from baotrip.threshold import crossings

TRIM_TEMP = 27.0
LOWEST, HIGHEST = -16, 15
STEP = 0.0055          # relative trip step of one code near the centre
STEP_5V = 0.0075

# 5 V THRESHOLD
# The supply powers up to 5.0 V at every corner and falls from 4.75 V, 300 mV above the
# highest trimmed trip, so the ramp never depends on the corner's VDD. The time steps into
# reset's release on the power-up and into the comparator's decision put the stage and divider
# strings on the xhigh_po false branch at some codes and corners, so the truncation error
# tolerance is tightened to 1 to keep those steps short.
WINDOW_5V = ".param sel5=1 high=5.0 top=4.75 low=3.95\n.option trtol=1\n"


def header_at(temp):
    """The corner's header with its temperature replaced, for the search at 27 C."""
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        fail("the header has no single .temp line")
    path = FOLDER / f"header_{temp:g}.spice"
    path.write_text(text)
    return str(path)


def ramp_deck(code, rise, window=""):
    return f".param code={code}\n{ramp(rise)}{window}.save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n"


def search(target=TARGET, step=STEP, window="", start=0):
    """The code whose falling trip at 27 C lies nearest the target, and the trips seen on the way.

    The trip rises with the code by about one step a code, so the code is first predicted from
    the start code's trip, then walked one step at a time until two neighbours straddle the
    target. This takes three or four ramps where a bisection takes six."""
    header = header_at(TRIM_TEMP)
    falls = {}
    prefix = "search_5v" if window else "search"

    def falling(code):
        if code not in falls:
            falls[code] = below_trip(simulate(f"{prefix}_{code & 0x1F:02d}", ramp_deck(code, False, window), header,
                                              decided=True))
            if not np.isfinite(falls[code]):
                fail(f"no falling trip at code {code} in the search")
        return falls[code]

    def clamped(code):
        return max(LOWEST, min(HIGHEST, code))

    code = clamped(start + round(math.log(target / falling(start)) / math.log(1 + step)))
    if falling(code) <= target:
        while code < HIGHEST and falling(code + 1) <= target:
            code += 1
        low, high = code, clamped(code + 1)
    else:
        while code > LOWEST and falling(code - 1) > target:
            code -= 1
        low, high = clamped(code - 1), code
    code = min((low, high), key=lambda candidate: (abs(falling(candidate) - target), candidate))
    return code, falls


def ramp_delay(raw, top):
    """Time from the stage's balance to BELOW crossing half of VDD, worse direction.

    It holds the comparator's offset and its own hysteresis as well as its delay, and is
    negative where BELOW switches before the balance."""
    time = raw["time"]

    def after_ramp(signal):
        return [(when, sense) for when, sense in crossings(time, signal, 0.0) if when > time[top]]

    balance = after_ramp(raw["v(xdut.a)"] - raw["v(xdut.b)"])
    decided = after_ramp(raw["v(xdut.below)"] - 0.5 * raw["v(vdd)"])
    delays = []
    for when, sense in decided:
        nearest = min((moment for moment, polarity in balance if polarity == sense),
                      key=lambda moment: abs(moment - when), default=None)
        delays.append(float("nan") if nearest is None else when - nearest)
    if len(delays) != 2:
        print(f"# BELOW switched {len(decided)} times on one falling and one rising ramp")
        return float("nan")

    # max() of a list holding nan depends on the order, so any nan is kept as the result.
    return float("nan") if np.isnan(delays).any() else max(delays)


def measure_fall(code, header=None, name="measure", netlist=None, window=""):
    """Falling trip alone at the header's temperature."""
    return below_trip(simulate(name, ramp_deck(code, False, window), header, netlist=netlist, decided=True))


def measure(code, header=None, name="measure", netlist=None, window=""):
    """Falling and rising trip at the header's temperature, with the ramp delay."""
    raw = simulate(name, ramp_deck(code, True, window), header, netlist=netlist)
    top = int(np.argmax(raw["v(vdd)"]))
    bottom = raw["time"][top + np.argmin(raw["v(vdd)"][top:])]
    return below_trip(raw, "falling"), below_trip(raw, "rising", start=bottom), ramp_delay(raw, top)


if __name__ == "__main__":
    modes = sys.argv[1:]
    if modes not in ([], ["5v"]):
        fail(f"unknown arguments {' '.join(modes)}; the one mode is 5v")
    window = WINDOW_5V if modes else ""

    # At 27 C the 5 V search starts from the code that trims 2.70 V, so the 5 V trip at that
    # code comes from the same search.
    shared_code = None
    if modes and TEMP == TRIM_TEMP:
        shared_code, _ = search()
        code, falls = search(TARGET_5V, STEP_5V, window, start=shared_code)
    elif modes:
        code, falls = search(TARGET_5V, STEP_5V, window)
    else:
        code, falls = search()
    vfall, vrise, delay = measure(code, window=window)

    # The card's factor is exactly 1 at the trim temperature, so there the card figures are
    # the simulated ones and the second ramp is not run.
    card_fall, card_rise, card_delay = vfall, vrise, delay
    if TEMP != TRIM_TEMP:
        netlist = restored("card_cells")
        card_fall, card_rise, card_delay = measure(code, name="measure_card", netlist=netlist, window=window)

    report(vfall=vfall, vrise=vrise, hysteresis_mv=(vrise - vfall) * 1e3, code=code, ramp_delay_us=delay * 1e6,
           vfall_27c=falls[code], temp_c=TEMP, vfall_card=card_fall, vrise_card=card_rise,
           hysteresis_card_mv=(card_rise - card_fall) * 1e3, ramp_delay_card_us=card_delay * 1e6)
    if shared_code is not None:
        report(code_2v7=shared_code, vfall_at_2v7_code=falls[shared_code])
