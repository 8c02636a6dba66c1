"""Trim at 27 C, then the falling trip at thirteen temperatures; drift by the box method."""

from bench import report
from trim import header_at, measure_fall, search

TEMPERATURES = (-40, -25, -10, 0, 10, 27, 40, 55, 70, 85, 100, 115, 125)
NOMINAL = 27

code, falls = search()
trips = {temp: measure_fall(code, header_at(temp), f"drift_{temp:g}") for temp in TEMPERATURES}
span = max(trips.values()) - min(trips.values())
ppm = span / trips[NOMINAL] / (max(TEMPERATURES) - min(TEMPERATURES)) * 1e6

report(ppm_per_c=ppm, box_mv=span * 1e3, code=code,
       **{f"vfall_{'m' if temp < 0 else ''}{abs(temp)}c": trip for temp, trip in trips.items()})
