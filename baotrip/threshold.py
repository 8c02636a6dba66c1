import argparse
import math
import sys

import numpy as np

from .raw import RawError, read_raw


class ThresholdError(ValueError):
    pass


DIRECTIONS = {"rising": 1, "falling": -1}
EDGES = {"rise": 1, "fall": -1}


# HELPERS

def _choice(value, table, what):
    if value not in table:
        raise ThresholdError(f"{what} must be one of {', '.join(table)}, not {value!r}")
    return table[value]


def _vector(raw, name):
    if name.lower() not in raw:
        raise ThresholdError(f"{name} is not in {raw.path} "
                             f"(it holds {', '.join(raw.variables)})")
    if np.iscomplexobj(raw[name]):
        raise ThresholdError(f"{name} in {raw.path} is complex")
    return np.asarray(raw[name], dtype=float)


def _axis(raw):
    axis = _vector(raw, raw.scale)
    step = np.diff(axis)
    if np.all(step >= 0):
        return axis

    # A downward .dc sweep is mirrored so that interpolation sees a rising axis.
    if np.all(step <= 0):
        return -axis
    raise ThresholdError(f"{raw.scale} in {raw.path} is not monotonic")


def _signal(raw, output, level, supply, relative):
    """The output less its switching level; a relative level is a fraction of the supply."""
    signal = _vector(raw, output)
    return signal - level * (_vector(raw, supply) if relative else 1.0)


# MEASUREMENTS

def crossings(time, signal, level):
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    if time.shape != offset.shape:
        raise ThresholdError("time and signal differ in length")

    # Samples that sit exactly on the level belong to neither side, so a touch is no crossing.
    sided = np.flatnonzero((offset > 0) | (offset < 0))
    sign = np.sign(offset[sided])
    found = []
    for position in np.flatnonzero(sign[1:] != sign[:-1]):
        before, after = sided[position], sided[position + 1]
        if after == before + 1:
            fraction = offset[before] / (offset[before] - offset[after])
            when = time[before] + fraction * (time[after] - time[before])
        else:
            when = 0.5 * (time[before + 1] + time[after - 1])
        found.append((float(when), int(sign[position + 1])))
    return found


def trip(raw, output, level, supply="v(vdd)", direction="falling", edge=None,
         window=None, relative=False, start=None, stop=None):
    wanted = _choice(direction, DIRECTIONS, "direction")
    sense = None if edge is None else _choice(edge, EDGES, "edge")
    axis = _axis(raw)
    rail = _vector(raw, supply)
    signal = _signal(raw, output, level, supply, relative)

    found = [(when, polarity) for when, polarity in crossings(axis, signal, 0.0)
             if (start is None or when >= start) and (stop is None or when <= stop)]
    if not found:
        raise ThresholdError(f"{output} never crosses {level:g} in {raw.path}"
                             + (f" between {start} and {stop}" if start or stop else ""))

    # The supply's direction comes from its change across a window (1% of the record
    # by default), so ripple and the output's own load step cannot flip it. A change
    # under 0.1% of the supply's swing counts as flat.
    window = 0.01 * (axis[-1] - axis[0]) if window is None else window
    flat = 1e-3 * np.ptp(rail)
    seen = set()
    for when, polarity in found:
        change = (np.interp(min(when + window, axis[-1]), axis, rail)
                  - np.interp(max(when - window, axis[0]), axis, rail))
        moving = 0 if abs(change) <= flat else int(np.sign(change))
        if moving == wanted:
            if sense is not None and polarity != sense:
                raise ThresholdError(
                    f"{output} {'rises' if polarity > 0 else 'falls'} through {level:g} "
                    f"while {supply} is {direction} in {raw.path}, "
                    f"rising and falling edges are swapped")
            return float(np.interp(when, axis, rail))
        seen.add(moving)

    if -wanted in seen:
        other = "rising" if wanted < 0 else "falling"
        raise ThresholdError(f"{output} crosses {level:g} only while {supply} is "
                             f"{other} in {raw.path}, rising and falling edges are swapped")
    raise ThresholdError(f"{supply} is flat wherever {output} crosses {level:g} in {raw.path}")


def edge_count(raw, output, level, start=None, stop=None, supply="v(vdd)", relative=False):
    axis = _vector(raw, raw.scale)
    found = crossings(axis, _signal(raw, output, level, supply, relative), 0.0)
    return sum((start is None or when >= start) and (stop is None or when <= stop)
               for when, _ in found)


def edge_time(raw, output, level, edge, start=None, stop=None, supply="v(vdd)", relative=False):
    """Time of the output's first edge of one sense through the level within a window."""
    sense = _choice(edge, EDGES, "edge")
    axis = _vector(raw, raw.scale)
    for when, polarity in crossings(axis, _signal(raw, output, level, supply, relative), 0.0):
        if polarity == sense and (start is None or when >= start) and (stop is None or when <= stop):
            return when
    raise ThresholdError(f"{output} has no {edge} through {level:g} in {raw.path}"
                         + (f" between {start} and {stop}" if start is not None or stop is not None else ""))


def hold_time(raw, output, level, start, stop):
    """How long the output stays below the level from start, and whether it still does at stop."""
    axis = _vector(raw, raw.scale)
    if not axis[0] <= start < stop <= axis[-1]:
        raise ThresholdError(f"the window {start} to {stop} lies outside {raw.path}")
    values = _vector(raw, output)
    if np.interp(start, axis, values) >= level:
        return 0.0, False
    try:
        return edge_time(raw, output, level, "rise", start=start, stop=stop) - start, False
    except ThresholdError:
        return stop - start, True


def peak(raw, signal, supply="v(vdd)", low=None, high=None, start=None, stop=None):
    values = _vector(raw, signal)
    keep = np.ones(len(values), dtype=bool)
    if low is not None or high is not None:
        rail = _vector(raw, supply)
        keep &= rail >= (-math.inf if low is None else low)
        keep &= rail <= (math.inf if high is None else high)
    axis = _vector(raw, raw.scale)
    keep &= axis >= (-math.inf if start is None else start)
    keep &= axis <= (math.inf if stop is None else stop)
    if not keep.any():
        raise ThresholdError(f"no sample of {signal} in {raw.path} has {supply} in "
                             f"[{low}, {high}] and {raw.scale} in [{start}, {stop}]")
    return float(values[keep].max())


# FIGURES

def largest_step(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ThresholdError("largest_step needs at least two values")
    return float(np.abs(np.diff(values)).max())


def worst(values, low=None, high=None):
    if low is None and high is None:
        raise ThresholdError("worst needs a low or a high limit")
    values = [float(value) for value in values]
    if not values:
        raise ThresholdError("worst needs at least one value")
    if any(math.isnan(value) for value in values):
        raise ThresholdError("worst was given a NaN")

    def margin(value):
        return min(math.inf if low is None else value - low,
                   math.inf if high is None else high - value)

    # Equal margins go to the higher value, so the pick never depends on the order.
    return min(values, key=lambda value: (margin(value), -value))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m baotrip.threshold",
        description="Print the supply voltage at which OUTPUT crosses LEVEL.")
    parser.add_argument("raw")
    parser.add_argument("output")
    parser.add_argument("level", type=float)
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--direction", choices=DIRECTIONS, default="falling")
    parser.add_argument("--edge", choices=EDGES)
    parser.add_argument("--relative", action="store_true", help="LEVEL is a fraction of the supply")
    parser.add_argument("--name", default="vtrip")
    parser.add_argument("--plot", type=int, default=0, help="plot index in the raw file")
    args = parser.parse_args(argv)

    try:
        value = trip(read_raw(args.raw, args.plot), args.output, args.level,
                     args.supply, args.direction, args.edge, relative=args.relative)
    except (RawError, ThresholdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:#.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
