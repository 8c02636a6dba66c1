import json
import os
import sys
from typing import NamedTuple, Optional

import numpy as np

from bench import FOLDER, RAMP_STEP, ROOT, TARGET, TARGET_5V, VDD, Segment, fail, load, read, report, run_deck, sweep
from card import restored
from trim import header_at
from baotrip.model import SLOPE, Model, ModelError
from baotrip.threshold import crossings

CODES = (-16, 0, 15)
TEMPS = (-40.0, 27.0, 125.0)
REPORT_TEMPS = (-40.0, -25.0, -10.0, 5.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
BALANCE = 1.202        # V, design balance at the tap, for the sweep windows only
LOAD = 1.2e6           # ohm, tap load of the Thevenin measurement, near the stage's own current


class Threshold(NamedTuple):
    sel5: int
    target: float            # V, falling trip after trim, where k and Rth are read
    grid: np.ndarray         # V, VDD of the divider tables
    start: Optional[float]   # V, supply ahead of every ramp, or None for the corner's VDD
    options: str             # deck lines of the ramps
    feed: float              # ohm, from the source to VDD in the front-end runs
    suffix: str              # of run names and figures


# THRESHOLD MODES
# With SEL5 high every run starts from 5.0 V at every corner, as the 5 V rows do, or higher
# for trips over 4.7 V (supply_ramp).
# The 5 V ramps tighten the truncation error tolerance to 1. Without it, detector runs at tt
# 125 C and fast_hot -40 and 27 C reached the xhigh_po false solution or stalled, on the power-up
# through the rising trip or at the comparator's decision, and a shorter longest step or a
# slower power-up only moved the failures to other runs.
# The 5 V front end is fed through 1 mohm, not 10 ohm. Its comparator decides before the stage
# balances on the slow ramp, and the 4 mV step from RESETN's pull-up then moved the reference
# stage's balance by up to 3 mV.
NORMAL = Threshold(0, TARGET, np.round(np.arange(2.2, 3.4001, 0.01), 3), None, "", 10, "")
FIVE_VOLT = Threshold(1, TARGET_5V, np.round(np.arange(3.6, 5.0001, 0.01), 3), 5.0, ".option trtol=1\n", 1e-3, "_5v")
THRESHOLDS = {threshold.sel5: threshold for threshold in (NORMAL, FIVE_VOLT)}

TRIM_BITS = f".include {ROOT / 'benches' / 'code.inc'}\n" + """Etrim4 trim4 0 vdd 0 {bit4}
Etrim3 trim3 0 vdd 0 {bit3}
Etrim2 trim2 0 vdd 0 {bit2}
Etrim1 trim1 0 vdd 0 {bit1}
Etrim0 trim0 0 vdd 0 {bit0}
"""

# Stage, bias cell and comparator as in baotrip_analog, with the output stage as the comparator's
# load. The divider is replaced by its Thevenin source, which follows VDD. A second stage on its
# own source gives the balance, because the comparator's kick as it decides moves A and B.
SENSING = """Xstage tap 0 a b baotrip_stage
Xbias vdd 0 vbp vbn biasok baotrip_bias
Xcomparator vdd 0 a b vbp vbn below baotrip_comparator
Xoutput vdd 0 below biasok 0 resetn trip rst 0 0 tap vbp baotrip_output
Rpullup vdd resetn 10k
Cw_tap tap 0 30f
Cw_a a 0 20f
Cw_b b 0 20f
Cw_below below 0 20f
Cw_vbp vbp 0 15f
Cw_vbn vbn 0 15f
Cw_biasok biasok 0 10f
"""
FRONT_END = """Eopen open 0 vdd 0 {kratio}
Rth open tap {rth}
""" + SENSING + """Vreference open reference_thevenin 0
Rreference reference_thevenin reference_tap {rth}
Xreference reference_tap 0 reference_a reference_b baotrip_stage
"""

# Q1 and the eight Q8 units in parallel, each branch forced to the same current as in the stage
PAIR = """Iunit 0 e1 1u
Vsense e1 e1q 0
XQ1 0 0 e1q sky130_fd_pr__pnp_05v5_W3p40L3p40
F8 0 e8 Vsense 1
""" + "".join(f"XQ8{unit} 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40\n" for unit in "ABCDEFGH")


# DIVIDER

def divider(temp, header, codes=CODES, threshold=NORMAL, netlist=None):
    """Tap ratio against VDD and Thevenin resistance for each code, normal mode, hysteresis released.

    A DC sweep of the string lands on the xhigh_po false solution at some points, so VDD is
    swept by a slow triangle from a power-up instead, and the two slopes are averaged to take
    out the string's lag."""
    name = f"divider{threshold.suffix}_{temp:g}"
    grid, target = threshold.grid, threshold.target
    sel5 = "vdd" if threshold.sel5 else "0"
    runs = "".join(f"alterparam code = {code}\nreset\nrun\nwrite {name}.raw\n" for code in codes)
    body = (f".param code=0\nVsupply vdd 0 PWL(0 0 0.1m {grid[0]} 1.3m {grid[-1]} 2.5m {grid[0]})\n{TRIM_BITS}"
            f"Xopen vdd 0 open trim4 trim3 trim2 trim1 trim0 0 0 {sel5} baotrip_divider\n"
            f"Xloaded vdd 0 loaded trim4 trim3 trim2 trim1 trim0 0 0 {sel5} baotrip_divider\n"
            f"Rload loaded 0 {LOAD}\n"
            ".save v(vdd) v(open) v(loaded)\n.tran 1u 2.5m 0 5u uic\n"
            f".control\nset num_threads=1\nset appendwrite\n{runs}.endc\n")
    path = run_deck(name, body, header, netlist)
    rows = []
    for plot, code in enumerate(codes):
        raw = load(path, plot)
        time, vdd = raw["time"], raw["v(vdd)"]
        up, down = (time > 0.1e-3) & (time <= 1.3e-3), time > 1.3e-3

        def averaged(values):
            rising = np.interp(grid, vdd[up], values[up])
            falling = np.interp(grid, vdd[down][::-1], values[down][::-1])
            return (rising + falling) / 2, np.abs(rising - falling).max()

        ratio, lag = averaged(raw["v(open)"] / np.maximum(vdd, 1e-3))
        loaded, _ = averaged(raw["v(loaded)"] / np.maximum(vdd, 1e-3))
        rth = LOAD * (ratio / loaded - 1)
        print(f"# divider at {temp:g} C, code {code:+d}, SEL5 {threshold.sel5}: "
              f"k {np.interp(target, grid, ratio):.5f}, Rth {np.interp(target, grid, rth) / 1e3:.2f} kohm, "
              f"up and down ramps differ by {lag:.2e} in k")
        rows.append({"temp": temp, "code": code, "mode": 0, "sel5": threshold.sel5,
                     "rth": float(np.interp(target, grid, rth)), "vdd": grid.tolist(), "ratio": ratio.tolist()})
    return rows


# STAGE AND COMPARATOR

def pair(temp, header):
    """dV_BE of Q1 and the eight Q8 units against the unit current."""
    body = (f"{PAIR}.control\nset num_threads=1\ndc Iunit 0.1u 3u 0.01u\n"
            f"write pair_{temp:g}.raw v(e1) v(e8)\n.endc\n")
    raw = read(run_deck(f"pair_{temp:g}", body, header))
    return raw[raw.scale], raw["v(e1)"] - raw["v(e8)"]


def supply_ramp(threshold, expected, turn, low, slow):
    """Power-up from a 50 mV step, a fast fall to 300 mV above the expected trip, 1 V/ms to turn,
    then slow V/s to low; returns source and end.

    The 5 V runs start from 5.0 V, or from 300 mV above a trip over 4.7 V, at most 5.5 V: at
    code +15 and -40 C the rising trip lies near 5.0 V, so a 5.0 V rail would not release reset."""
    if threshold.start is None:
        high = max(VDD, expected + 0.3)
    else:
        high = min(5.5, max(threshold.start, expected + 0.3))
    top = min(high, expected + 0.3)
    fast = 0.3e-3 + (high - top) / 1e4 + 1e-9
    bend = fast + (top - turn) / SLOPE
    end = bend + (turn - low) / slow
    return (f".csparam ramping={fast:.6e} decided={(0.5 * top + low) / 2:.4f}\n"
            f"Vsupply vsrc 0 PWL(0 0 1n 0.05 0.2m {high:.4f} 0.3m {high:.4f} {fast:.6e} {top:.4f} "
            f"{bend:.6e} {turn:.4f} {end:.6e} {low:.4f})\n"), fast, end


def front_end(temp, header, ratio, rth, expected, slow, threshold=NORMAL, netlist=None):
    """Stage balance and comparator decision on a falling ramp whose last part runs at slow V/s.

    Returns VDD, A, the tap and the branch current where the reference stage's A - B rises
    through zero, and VDD where BELOW rises through half of VDD."""
    turn = expected + (0.04 if slow < SLOPE else -0.06)
    source, fast, end = supply_ramp(threshold, expected, turn, expected - 0.08, slow)
    name = f"front_end{threshold.suffix}_{temp:g}_{'slow' if slow < SLOPE else 'fast'}"
    body = (f"Rsupply vsrc vdd {threshold.feed:g}\n{source}"
            f".param kratio={ratio:.6f} rth={rth:.1f}\n{FRONT_END}"
            ".save v(vdd) v(below) v(reference_a) v(reference_b) v(reference_tap) i(vreference)\n"
            f".tran 0.2u {end:.6e} 0 {RAMP_STEP:g} uic\n{threshold.options}"
            f".control\nset num_threads=1\nrun\nwrite {name}.raw\n.endc\n")
    raw = load(run_deck(name, body, header, netlist))
    time, vdd = raw["time"], raw["v(vdd)"]
    ramp = time > fast
    balanced = [when for when, sense in crossings(time[ramp], (raw["v(reference_a)"] - raw["v(reference_b)"])[ramp], 0.0)
                if sense > 0]
    decided = [when for when, sense in crossings(time[ramp], (raw["v(below)"] - 0.5 * vdd)[ramp], 0.0) if sense > 0]
    if len(balanced) != 1 or len(decided) != 1:
        fail(f"{name}: A - B rose through zero {len(balanced)} times and BELOW rose {len(decided)} times")
    when = balanced[0]
    nodes = {node: float(np.interp(when, time, raw[f"v(reference_{node})"])) for node in ("a", "tap")}
    nodes["vdd"] = float(np.interp(when, time, vdd))
    nodes["current"] = float(np.interp(when, time, raw["i(vreference)"])) / 2
    return nodes, float(np.interp(decided[0], time, vdd))


def comparator_and_stage(temp, header, row, netlist=None):
    """Stage parameters at the balance and the comparator's tap-referred offset and ramp delay.

    The overdrive at which BELOW rises is V_os plus a ramp term that grows as the square root
    of the input slope, so runs at 1 V/ms and a quarter of it give both. They run at the
    divider row's threshold, since the offset and delay move with the supply."""
    threshold = THRESHOLDS[row["sel5"]]
    ratio = float(np.interp(threshold.target, row["vdd"], row["ratio"]))
    nodes, fast_trip = front_end(temp, header, ratio, row["rth"], BALANCE / ratio, SLOPE, threshold, netlist)
    slow_nodes, slow_trip = front_end(temp, header, ratio, row["rth"], fast_trip, SLOPE / 4, threshold, netlist)
    overdrive = ratio * (fast_trip - nodes["vdd"])
    slow_overdrive = ratio * (slow_trip - slow_nodes["vdd"])
    offset = 2 * slow_overdrive - overdrive
    delay = (offset - overdrive) / (ratio * SLOPE)

    current = nodes["current"]
    if not current > 0:
        fail(f"the stage draws no current from the tap at {temp:g} C")
    currents, delta_vbes = pair(temp, header)
    delta_vbe = float(np.interp(current, currents, delta_vbes))
    vbe = nodes["a"]
    print(f"# front end at {temp:g} C, SEL5 {threshold.sel5}: balance {nodes['vdd']:.5f} V, "
          f"BELOW at {fast_trip:.5f} V (1 V/ms) and {slow_trip:.5f} V (0.25 V/ms), "
          f"balance on the slow ramp {slow_nodes['vdd']:.5f} V")
    key = {"temp": temp, "sel5": threshold.sel5}
    stage_row = {**key, "vbe": vbe, "delta_vbe": delta_vbe, "current": current,
                 "r1": (nodes["tap"] - vbe) / current, "r2": delta_vbe / current}
    return stage_row, {**key, "offset": offset}, {**key, "delay": delay, "ratio": ratio}


# WHOLE DETECTOR

def detector_trips(temp, header, codes, expected, threshold=NORMAL, netlist=None):
    """Falling trips of the whole detector at several codes after one power-up (bench.sweep),
    each on its own 1 V/ms ramp from 300 mV above to 100 mV below its expected trip."""
    peak = max(expected) + 0.3
    high = max(VDD, peak) if threshold.start is None else min(5.5, max(threshold.start, peak))
    segments = [Segment(top=min(high, trip + 0.3), low=trip - 0.1, code=code) for code, trip in zip(codes, expected)]
    return sweep(f"detector{threshold.suffix}_{temp:g}", segments, high, header, netlist,
                 options=f".param sel5={threshold.sel5}\n{threshold.options}")


def cells_at(temp, header, card):
    """The run's cells, or with card their xhigh_po bodies scaled by the card's factor at temp."""
    return restored(f"card_cells_{temp:g}", header) if card else None


def parameters(temps, codes_at, thresholds=(NORMAL,), card=False):
    """Block parameters at each temperature and threshold; codes_at(temp) names the divider codes run there.

    With card, every block run has the card's xhigh_po coefficient restored at its temperature."""
    table = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "stage": [], "comparator": [],
             "ramp": [], "divider": []}
    for threshold in thresholds:
        for temp in temps:
            header = header_at(temp)
            netlist = cells_at(temp, header, card)
            dividers = divider(temp, header, codes_at(temp), threshold, netlist)
            centre = next(row for row in dividers if row["code"] == 0)
            stage_row, comparator_row, ramp_row = comparator_and_stage(temp, header, centre, netlist)
            table["divider"] += dividers
            table["stage"].append(stage_row)
            table["comparator"].append(comparator_row)
            table["ramp"].append(ramp_row)
    (FOLDER / f"model_parameters{'_card' if card else ''}.json").write_text(json.dumps(table, indent=1))
    return table


def compare(threshold=NORMAL, card=False, codes=CODES):
    sel5 = threshold.sel5
    table = parameters(TEMPS, lambda temp: codes, (threshold,), card)
    try:
        model = Model(table)
        predicted = {(temp, code): model.trip(temp, code, sel5=sel5) for temp in TEMPS for code in codes}
    except ModelError as error:
        fail(str(error))

    # TRANSISTORS AGAINST THE MODEL
    errors = []
    transistors = {}
    for temp in TEMPS:
        header = header_at(temp)
        trips = detector_trips(temp, header, codes, [predicted[(temp, code)] for code in codes], threshold,
                               cells_at(temp, header, card))
        transistors.update({(temp, code): trip for code, trip in zip(codes, trips)})
    for (temp, code), expected in predicted.items():
        measured_trip = transistors[(temp, code)]
        errors.append(measured_trip - expected)
        terms = model.terms(temp, code, sel5=sel5)
        print(f"# {temp:6.1f} C code {code:+3d}: model {expected:.5f} V, transistors {measured_trip:.5f} V, "
              f"V_BE {terms['vbe']:.4f} V, K {terms['gain']:.3f}, dV_BE {terms['delta_vbe'] * 1e3:.3f} mV, "
              f"V_os {terms['offset'] * 1e3:+.3f} mV, V_ramp {terms['ramp'] * 1e3:+.3f} mV, k {terms['ratio']:.5f}")
    worst = float("nan") if np.isnan(errors).any() else max(abs(error) for error in errors)
    delay = next(row["delay"] for row in table["ramp"] if row["temp"] == 27.0)
    report(error_mv=worst * 1e3, trip_27c=predicted[(27.0, 0)],
           gain_27c=model.terms(27.0, 0, sel5=sel5)["gain"], ramp_delay_us=delay * 1e6)


def trimmed(model, threshold):
    """Figures of the model's trip from -40 to 125 C at the code that trims the threshold at 27 C."""
    sel5, target = threshold.sel5, threshold.target
    code = min(range(-16, 16), key=lambda candidate: abs(model.trip(27.0, candidate, sel5=sel5) - target))
    trips = [model.trip(temp, code, sel5=sel5) for temp in np.linspace(-40, 125, 34)]
    names = ("code", "vfall_min", "vfall_max", "ppm_per_c")
    values = (code, min(trips), max(trips), (max(trips) - min(trips)) / (target * 165) * 1e6)
    return {f"{name}{threshold.suffix}": value for name, value in zip(names, values)}


def trim_report(temps=REPORT_TEMPS):
    """Both thresholds: every code at the three temperatures of the trimmed rows and the centre
    code at every temperature between; the model interpolates in temperature. The model is
    built twice, from block runs as ngspice gives them and with the card's coefficient restored."""
    figures = {}
    for card in (False, True):
        table = parameters(temps, lambda temp: range(-16, 16) if temp in TEMPS else (0,), (NORMAL, FIVE_VOLT), card)
        try:
            model = Model(table)
            found = {**trimmed(model, NORMAL), **trimmed(model, FIVE_VOLT)}
        except ModelError as error:
            fail(str(error))
        figures.update({f"{name}{'_card' if card else ''}": value for name, value in found.items()})
    report(**figures)


if __name__ == "__main__":
    if sys.argv[1:] == ["report"]:
        trim_report()
    elif sys.argv[1:] == ["5v"]:
        compare(FIVE_VOLT)
    elif sys.argv[1:] == ["card"]:
        # The card moves the temperature terms, which the centre code shows. The terms of the
        # code are the same divider runs as without it, and model_agreement judges them.
        compare(card=True, codes=(0,))
    elif sys.argv[1:] == ["centre"]:
        table = parameters((27.0,), lambda temp: (0,))
        try:
            terms = Model(table).terms(27.0, 0)
        except ModelError as error:
            fail(str(error))
        report(vfall=terms["trip"], vbe=terms["vbe"], gain=terms["gain"], delta_vbe_mv=terms["delta_vbe"] * 1e3,
               offset_mv=terms["offset"] * 1e3, ramp_mv=terms["ramp"] * 1e3, ratio=terms["ratio"])
    elif sys.argv[1:]:
        fail(f"unknown arguments {' '.join(sys.argv[1:])}")
    else:
        compare()
