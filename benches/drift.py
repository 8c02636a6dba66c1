"""Trim at 27 C, then the falling trip at thirteen temperatures; drift by the box method.

With the argument card, the thirteen trips are measured with the xhigh_po body's temperature
coefficient restored from the kit's model card.
"""

import sys

from bench import report
from card import restored
from trim import header_at, measure_fall, search

TEMPERATURES = (-40, -25, -10, 0, 10, 27, 40, 55, 70, 85, 100, 115, 125)
NOMINAL = 27
CARD = "card" in sys.argv[1:]


def trip_at(code, temp):
    header = header_at(temp)
    netlist = restored(f"card_cells_{temp:g}", header) if CARD else None
    return measure_fall(code, header, f"drift_{temp:g}", netlist)


code, falls = search()
trips = {temp: trip_at(code, temp) for temp in TEMPERATURES}
span = max(trips.values()) - min(trips.values())
ppm = span / trips[NOMINAL] / (max(TEMPERATURES) - min(TEMPERATURES)) * 1e6

report(ppm_per_c=ppm, box_mv=span * 1e3, code=code,
       **{f"vfall_{'m' if temp < 0 else ''}{abs(temp)}c": trip for temp, trip in trips.items()})
