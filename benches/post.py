"""Figures of the deck benches, read from the raw files that each deck writes in its run folder."""

import sys

import numpy as np

from bench import FOLDER, TARGET, TARGET_5V, below_trip, fail, load, measured, report, rising_trip
from baotrip.threshold import crossings, edge_count, peak, trip


def untrimmed(name="untrimmed", target=TARGET):
    # The row holds the three-sigma spread to 6% of the target, so vfall is printed as the
    # deviation from the target and both tails are judged.
    trip_volts = below_trip(load(FOLDER / f"{name}.raw"))
    report(vfall=trip_volts - target, trip=trip_volts)


def untrimmed_5v():
    untrimmed("untrimmed_5v", TARGET_5V)


def stage():
    # The stage's own balance: A - B rises through zero as VDD falls.
    raw = load(FOLDER / "stage.raw")
    report(vfall=measured(trip, raw, "balance", 0.0, direction="falling", edge="rise"))


def mean_current(raw, window):
    """Mean VDD pin current over a window of the run."""
    time = raw["time"][window]
    return np.trapezoid(raw["i(vidd)"][window], time) / np.ptp(time)


def settled_current(raw):
    """Mean VDD pin current over the last 0.5 ms of a run, and the window it covers."""
    time = raw["time"]
    window = time >= time[-1] - 0.5e-3
    return mean_current(raw, window), window


def supply(name="supply"):
    raw = load(FOLDER / f"{name}.raw")
    mean, window = settled_current(raw)
    if (raw["v(resetn)"][window] < 0.9 * raw["v(vdd)"][window]).any():
        print("# not measured: RESETN is not released while the supply current is averaged")
        mean = float("nan")
    report(idd_ua=mean * 1e6)


def open_inputs():
    # Both runs average the supply over the last 0.1 ms of the plateau, RESETN released.
    figures = {}
    for name in ("open_inputs", "open_inputs_low"):
        raw = load(FOLDER / f"{name}.raw")
        time = raw["time"]
        plateau = (time > 0.4e-3) & (time < 0.5e-3)
        if (raw["v(resetn)"][plateau] < 0.9 * raw["v(vdd)"][plateau]).any():
            fail(f"RESETN is not released on the plateau of {name}")
        pins = [raw[f"v({pin})"][plateau].max() for pin in ("trim4", "trim3", "trim2", "trim1", "trim0", "dly", "sel5")]
        figures[name] = (below_trip(raw), mean_current(raw, plateau), max(pins))
    (trip_open, idd_open, pin_open), (trip_low, idd_low, _) = figures.values()
    report(trip_shift_mv=(trip_open - trip_low) * 1e3, idd_extra_ua=(idd_open - idd_low) * 1e6,
           pin_max_v=pin_open, idd_ua=idd_open * 1e6, trip=trip_open)


def supply_5v():
    supply("supply_5v")


def powerup(name="powerup"):
    raw = load(FOLDER / f"{name}.raw")
    time, vdd = raw["time"], raw["v(vdd)"]
    powered = time[np.argmax(vdd >= 0.999 * vdd.max())]
    vrise = rising_trip(raw)
    highest = measured(peak, raw, "v(resetn)", low=1.5, high=vrise, stop=powered)
    report(reset_max_v=highest, vrise=vrise)


def powerup_5v():
    powerup("powerup_5v")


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


def hold(name="hold"):
    # The plateau starts once VDD is within 1% of its final value.
    raw = load(FOLDER / f"{name}.raw")
    vdd = raw["v(vdd)"]
    plateau = vdd >= 0.99 * vdd[-1]
    current, _ = settled_current(raw)
    report(reset_max_v=raw["v(resetn)"][plateau].max(), released=float(raw["v(resetn)"][-1] >= 0.9 * vdd[-1]),
           biasok=float(raw["v(xdut.biasok)"][-1] >= 0.5 * vdd[-1]), below_v=raw["v(xdut.below)"][-1],
           idd_ua=current * 1e6)


def hold_5v():
    hold("hold_5v")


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


def vccd_late():
    # TM and TRIP are judged from VDD = 1.5 V on the power-up ramp to the end of the run, and
    # the controller's test_mode from the time VCCD is up.
    normal = load(FOLDER / "vccd_late_normal.raw")
    late = load(FOLDER / "vccd_late.raw")
    powered = np.argmax(late["v(vdd)"] >= 1.5)
    core_up = np.argmax(late["v(vccd)"] >= 0.9 * late["v(vccd)"][-1])
    reference = below_trip(normal, node="v(xdut.xanalog.below)")
    vfall = below_trip(late, node="v(xdut.xanalog.below)")
    report(tm_max_v=late["v(xdut.tm)"][powered:].max(), trip_max_v=late["v(trip)"].max(),
           trip_shift_mv=(vfall - reference) * 1e3, vfall=vfall, vfall_normal=reference,
           test_mode_max_v=late["v(xdut.tm_core)"][core_up:].max())


def edges(raw, name, level, sense, start=None, stop=None):
    """Times at which a node crosses a level in one direction, within a window."""
    return [when for when, polarity in crossings(raw["time"], raw[name] - level, 0.0)
            if polarity == sense and (start is None or when >= start) and (stop is None or when <= stop)]


def delay_ns(raw, source, source_level, output, output_level, sense, output_sense, window):
    """From the one source edge of a window to the next edge of the output, both read at 50%."""
    start = edges(raw, source, source_level, sense, *window)
    if len(start) != 1:
        print(f"# not measured: {source} has {len(start)} edges where one was driven")
        return float("nan")
    after = [when for when in edges(raw, output, output_level, output_sense) if when > start[0]]
    if not after:
        print(f"# not measured: {output} never follows the edge of {source}")
        return float("nan")
    return (after[0] - start[0]) * 1e9


def lowest_logic_supply(raw):
    """Probe supply from which the toggling flip-flop holds a new state before every clock edge."""
    time, supply = raw["time"], raw["v(vlogic)"]
    ticks = np.array(edges(raw, "v(probeclk)", 0.5 * supply, 1, start=float(time[np.argmax(supply > 0.1)])))
    if ticks.size < 3:
        fail("the probe clock of levelshift.raw has fewer than three edges")

    # Q is read 50 ns ahead of each edge, so a slow clock-to-Q delay counts while it fits
    # in the period.
    before = ticks - 50e-9
    high = np.interp(before, time, raw["v(qprobe)"]) > 0.5 * np.interp(before, time, supply)
    toggled = high[1:] != high[:-1]
    if not toggled[-1]:
        print("# not measured: the probe flip-flop does not toggle at the top of its supply ramp")
        return float("nan")
    first = toggled.size - int(np.argmin(toggled[::-1])) if not toggled.all() else 0
    return float(np.interp(ticks[first], time, supply))


def levelshift():
    raw = load(FOLDER / "levelshift.raw", rails=("v(vdd)", "v(vccd)", "v(vlogic)"))
    time, vccd, tm, rst_n, absent = raw["time"], raw["v(vccd)"], raw["v(tm)"], raw["v(rst_n)"], raw["v(xshift.x)"]
    vdd, core = raw["v(vdd)"][-1], vccd.max()

    # EDGES
    # The four driven edges, TM_CORE down and up, then RST up and down, come while VCCD
    # stands at its top.
    steady = time[np.argmax(vccd >= core - 1e-3)]
    falling = time[len(vccd) - 1 - np.argmax(vccd[::-1] >= core - 1e-3)]
    span = (steady, falling)
    up_fall = delay_ns(raw, "v(tm_core)", 0.5 * core, "v(tm)", 0.5 * vdd, -1, -1, span)
    up_rise = delay_ns(raw, "v(tm_core)", 0.5 * core, "v(tm)", 0.5 * vdd, 1, 1, span)
    down_fall = delay_ns(raw, "v(rst)", 0.5 * vdd, "v(rst_n)", 0.5 * core, 1, -1, span)
    down_rise = delay_ns(raw, "v(rst)", 0.5 * vdd, "v(rst_n)", 0.5 * core, -1, 1, span)
    driven = sorted(edges(raw, "v(tm_core)", 0.5 * core, 1, *span) + edges(raw, "v(tm_core)", 0.5 * core, -1, *span)
                    + edges(raw, "v(rst)", 0.5 * vdd, 1, *span) + edges(raw, "v(rst)", 0.5 * vdd, -1, *span))
    if len(driven) != 4:
        fail(f"{len(driven)} driven edges in levelshift.raw where four were expected")
    tm_core_down, tm_core_up, rst_up, rst_down = driven

    # VCCD THRESHOLDS
    vccd_on = measured(trip, raw, "v(xshift.x)", 0.5 * vdd, supply="v(vccd)", direction="rising", edge="fall")
    vccd_off = measured(trip, raw, "v(xshift.x)", 0.5 * vdd, supply="v(vccd)", direction="falling", edge="rise")
    vccd_logic = lowest_logic_supply(raw)

    # STATIC STATES
    def at(values, when):
        return float(np.interp(when - 1e-6, time, values))

    # X is the detector's decision node, high while VCCD reads absent. It rises on a weak
    # keeper, so the forced states are judged once it has settled above 90% of VDD.
    powered = time > time[np.argmax(raw["v(vdd)"] >= 0.99 * vdd)]
    reads_absent = powered & (absent > 0.9 * vdd)
    qload = raw["v(qload)"]
    rising = time[np.argmax(vccd > 0.05)]
    checks = {
        "VCCD absent reads absent": at(absent, rising) >= 0.9 * vdd,
        "one edge on the rising VCCD ramp": edge_count(raw, "v(xshift.x)", 0.5 * vdd, start=rising, stop=steady) == 1,
        "one edge on the falling VCCD ramp": edge_count(raw, "v(xshift.x)", 0.5 * vdd, start=falling) == 1,
        "TM low wherever VCCD reads absent": tm[reads_absent].max() <= 0.1 * vdd,
        "controller reset wherever VCCD reads absent": rst_n[reads_absent].max() <= 0.1 * core,
        "VCCD present reads present": absent[(time > steady) & (time < falling)].max() <= 0.1 * vdd,
        "TM high from TM_CORE": min(at(tm, tm_core_down), at(tm, rst_up), at(tm, falling)) >= 0.9 * vdd,
        "controller released": min(at(rst_n, tm_core_down), at(rst_n, tm_core_up), at(rst_n, rst_up)) >= 0.9 * core,
        "TM low from TM_CORE": at(tm, tm_core_up) <= 0.1 * vdd,
        "TM low while RST is high": tm[(time > rst_up + 1e-6) & (time < rst_down)].max() <= 0.1 * vdd,
        "controller reset while RST is high": at(rst_n, rst_down) <= 0.1 * core,
        "flip-flop loaded before the reset": at(qload, rst_up) >= 0.9 * core,
        "flip-flop cleared by the reset": at(qload, rst_down) <= 0.1 * core,
        "flip-flop loaded after the reset": at(qload, falling) >= 0.9 * core,
        "TM low at the end": tm[-1] <= 0.1 * vdd,
    }
    for name, passed in checks.items():
        print(f"# {name}: {'yes' if passed else 'no'}")

    # SUPPLY CURRENT
    # The mean over the 30 us before the first driven edge, with VCCD present and TM high.
    window = (time >= tm_core_down - 35e-6) & (time <= tm_core_down - 5e-6)
    current = mean_current(raw, window)

    # np.maximum keeps a nan, where max() could drop it.
    report(up_delay_ns=float(np.maximum(up_fall, up_rise)), down_delay_ns=float(np.maximum(down_fall, down_rise)),
           up_rise_ns=up_rise, up_fall_ns=up_fall, down_rise_ns=down_rise, down_fall_ns=down_fall,
           states_ok=float(all(checks.values())), vccd_on_v=vccd_on, vccd_off_v=vccd_off,
           vccd_hysteresis_mv=(vccd_on - vccd_off) * 1e3, vccd_logic_v=vccd_logic,
           logic_margin_v=vccd_off - vccd_logic, idd_na=current * 1e9)


def vccd_absent():
    raw = load(FOLDER / "vccd_absent.raw", rails=("v(vdd)", "v(vccd)"))
    time, vccd = raw["time"], raw["v(vccd)"]

    # PHASES FROM VCCD
    # VCCD is absent until it rises once VDD is back at 3.3 V.
    rises = time[np.argmax(vccd > 0.05)]
    present = time[np.argmax(vccd >= vccd.max() - 1e-3)]
    trip_absent = below_trip(raw, stop=rises)
    trip_present = below_trip(raw, start=present)

    # The shifters' current on the second 3.3 V plateau, reset released, VCCD present.
    window = (time >= present + 50e-6) & (time <= present + 300e-6)
    current = mean_current(raw, window)
    if raw["v(resetn)"][window].min() < 0.9 * raw["v(vdd)"][window].min():
        print("# not measured: RESETN is not released on the plateau")
        current = float("nan")

    report(tm_max_v=raw["v(tm)"][time < rises].max(), trip_shift_mv=abs(trip_absent - trip_present) * 1e3,
           vfall_absent=trip_absent, vfall_present=trip_present, shift_idd_na=current * 1e9)

def pin_edges(pin, falling_level, rising_count, falling_count):
    """The run of a changed static pin, and the pin's driven edges read against VDD."""
    raw = load(FOLDER / "change.raw")
    vdd = raw["v(vdd)"]
    raised = edges(raw, f"v({pin})", 0.5 * vdd, 1)
    lowered = edges(raw, f"v({pin})", falling_level * vdd, -1)
    if len(raised) != rising_count or len(lowered) != falling_count:
        fail(f"change.raw has {len(raised)} rising and {len(lowered)} falling {pin.upper()} edges where "
             f"{rising_count} and {falling_count} were driven")
    return raw, raised, lowered


def dly_change():
    # DLY follows VDD through the brown-out, so its edges are read against VDD. The release
    # is timed from the start of DLY's fall, and each hold from a rising edge of DLY, which
    # must pull RESETN below 0.3 V within 20 us, to RESETN's next rise through half of VDD.
    raw, raised, lowered = pin_edges("dly", 0.9, 2, 1)
    time, resetn = raw["time"], raw["v(resetn)"]
    releases = edges(raw, "v(resetn)", 0.5 * raw["v(vdd)"], 1)

    def hold_ms(start):
        asserted = resetn[(time > start) & (time < start + 20e-6)].min() < 0.3
        after = [when for when in releases if when > start]
        return (after[0] - start) * 1e3 if asserted and after else float("nan")

    lowered_release = [when for when in releases if when > lowered[0]]
    report(raise_ms=hold_ms(raised[0]), raise_again_ms=hold_ms(raised[1]),
           lower_release_us=(lowered_release[0] - lowered[0]) * 1e6 if lowered_release else float("nan"))


def sel5_change():
    # The first pair of SEL5 edges comes on the 5.0 V rail and the second on the 3.6 V rail.
    raw, raised, lowered = pin_edges("sel5", 0.5, 2, 2)
    time, resetn, vdd = raw["time"], raw["v(resetn)"], raw["v(vdd)"]
    high_rail = (time > raised[0] - 100e-6) & (time < lowered[0] + 400e-6)
    asserted = [when for when in edges(raw, "v(resetn)", 0.3, -1) if when > raised[1]]
    released = [when for when in edges(raw, "v(resetn)", 0.5 * vdd, 1) if when > lowered[1]]
    report(held_min_v=resetn[high_rail].min(),
           assert_us=(asserted[0] - raised[1]) * 1e6 if asserted else float("nan"),
           release_us=(released[0] - lowered[1]) * 1e6 if released else float("nan"))


if __name__ == "__main__":
    benches = {function.__name__: function for function in (untrimmed, untrimmed_5v, stage, supply, supply_5v, open_inputs,
                                                            powerup, powerup_5v,
                                                            system, hold, hold_5v, startup, vccd_late, levelshift, vccd_absent,
                                                            dly_change, sel5_change)}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        fail(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
