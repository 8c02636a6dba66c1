"""Figures of the deck benches, read from the raw files that each deck writes in its run folder."""

import sys

import numpy as np

from bench import FOLDER, TARGET, VDD, below_trip, fail, load, measured, report
from baotrip.threshold import edge_count, largest_step, peak, trip


def untrimmed():
    # The row holds the three-sigma spread to 6% of 2.70 V, so vfall is printed as the
    # deviation from 2.70 V and both tails are judged.
    trip_volts = below_trip(load(FOLDER / "untrimmed.raw"))
    report(vfall=trip_volts - TARGET, trip=trip_volts)


def stage():
    # The stage's own balance: A - B rises through zero as VDD falls.
    raw = load(FOLDER / "stage.raw")
    report(vfall=measured(trip, raw, "balance", 0.0, direction="falling", edge="rise"))


def trim_range():
    codes = range(-16, 16)
    falls = [below_trip(load(FOLDER / f"trim_range_{code}.raw")) for code in codes]
    centre = falls[codes.index(0)]
    if not all(np.diff(falls) > 0):
        print("# the falling trip does not rise with every code: " + " ".join(f"{value:.4f}" for value in falls))
    report(down_pct=(1 - falls[0] / centre) * 100, up_pct=(falls[-1] / centre - 1) * 100,
           max_step_mv=largest_step(falls) * 1e3, centre=centre)


def settled_current(raw):
    """Mean VDD pin current over the last 0.5 ms of a run, and the window it covers."""
    time = raw["time"]
    window = time >= time[-1] - 0.5e-3
    return np.trapezoid(raw["i(vidd)"][window], time[window]) / np.ptp(time[window]), window


def supply():
    raw = load(FOLDER / "supply.raw")
    mean, window = settled_current(raw)
    if raw["v(resetn)"][window].min() < 0.9 * VDD:
        print("# not measured: RESETN is not released while the supply current is averaged")
        mean = float("nan")
    report(idd_ua=mean * 1e6)


def powerup():
    raw = load(FOLDER / "powerup.raw")
    time, vdd = raw["time"], raw["v(vdd)"]
    powered = time[np.argmax(vdd >= 0.999 * vdd.max())]
    bottom = time[np.argmin(np.where(time > powered, vdd, np.inf))]
    vrise = below_trip(raw, "rising", start=bottom)
    highest = measured(peak, raw, "v(resetn)", low=1.5, high=vrise, stop=powered)
    report(reset_max_v=highest, vrise=vrise)


def testmode():
    for code in (-8, 0, 7):
        normal = below_trip(load(FOLDER / f"testmode_{code}_0.raw"))
        test = below_trip(load(FOLDER / f"testmode_{code}_1.raw"))
        report(ratio_error_pct=(test / (1.125 * normal) - 1) * 100)
        if code == 0:
            report(vtrip=test, vnormal=normal)


def system():
    raw = load(FOLDER / "system.raw")
    time, vdd, resetn = raw["time"], raw["v(vdd)"], raw["v(resetn)"]
    high = vdd.max()

    # PHASES FROM THE SUPPLY
    powered = np.argmax(vdd >= high - 1e-3)
    falling = powered + np.argmax(vdd[powered:] < high - 0.01)
    bottom = falling + np.argmin(vdd[falling:])
    recovered = bottom + np.argmax(vdd[bottom:] >= high - 1e-3)
    dip = recovered + np.argmax(vdd[recovered:] < high - 0.01)
    dip_end = dip + np.argmax(vdd[dip:] >= high - 1e-3)

    vfall = measured(trip, raw, "v(resetn)", 0.5, direction="falling", edge="fall", relative=True)
    vrise = below_trip(raw, "rising", start=time[bottom], stop=time[dip])
    edges = edge_count(raw, "v(xdut.below)", 0.5, start=time[falling], stop=time[dip], relative=True)

    held = (time < time[powered]) & (vdd >= 1.5) & (vdd <= 0.95 * (high if np.isnan(vrise) else vrise))
    checks = {
        "comparator released on recovery": not np.isnan(vrise),
        "held through power-up": held.any() and resetn[held].max() <= 0.3,
        "released after power-up": resetn[falling - 1] >= 0.9 * vdd[falling - 1],
        "asserted on brown-out": resetn[bottom] <= 0.3,
        "released on recovery": resetn[dip - 1] >= 0.9 * vdd[dip - 1],
        "asserted in the dip": resetn[dip:dip_end].min() <= 0.3,
        "released after the dip": resetn[-1] >= 0.9 * vdd[-1],
    }
    for name, passed in checks.items():
        print(f"# {name}: {'yes' if passed else 'no'}")
    report(vfall=vfall, ok=float(all(checks.values())), extra_edges=max(edges - 2, 0), below_edges=edges)


def hold():
    # The plateau starts once VDD is within 1% of its final value.
    raw = load(FOLDER / "hold.raw")
    vdd = raw["v(vdd)"]
    plateau = vdd >= 0.99 * vdd[-1]
    current, _ = settled_current(raw)
    report(reset_max_v=raw["v(resetn)"][plateau].max(), released=float(raw["v(resetn)"][-1] >= 0.9 * vdd[-1]),
           biasok=float(raw["v(xdut.biasok)"][-1] >= 0.5 * vdd[-1]), below_v=raw["v(xdut.below)"][-1],
           idd_ua=current * 1e6)


def half_current(name):
    """Index of the first sample at which the probe reaches half of its final current."""
    raw = load(FOLDER / f"{name}.raw")
    current = raw["i(vprobe)"]
    if current[-1] <= 0:
        print(f"# not measured: no bias current at the end of {name}")
        return raw, None
    return raw, int(np.argmax(current >= 0.5 * current[-1]))


def startup():
    for name in ("startup_1ms", "startup_10ms"):
        raw, reached = half_current(name)
        report(vdd_start=float("nan") if reached is None else raw["v(vdd)"][reached])
    raw, reached = half_current("startup_10us")
    report(fast_us=float("nan") if reached is None else max(raw["time"][reached] - 10e-6, 0.0) * 1e6)


if __name__ == "__main__":
    benches = {function.__name__: function for function in (untrimmed, stage, trim_range, supply, powerup, testmode, system, hold, startup)}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        fail(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
