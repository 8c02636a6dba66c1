import json
import os
import sys

import numpy as np

from bench import FOLDER, ROOT, TARGET, VDD, below_trip, fail, load, read, report, run_deck, simulate
from trim import header_at
from baotrip.model import SLOPE, Model, ModelError
from baotrip.threshold import crossings

CODES = (-16, 0, 15)
TEMPS = (-40.0, 27.0, 125.0)
REPORT_TEMPS = (-40.0, -25.0, -10.0, 5.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
BALANCE = 1.202        # V, design balance at the tap, for the sweep windows only
LOAD = 1.2e6           # ohm, tap load of the Thevenin measurement, near the stage's own current
GRID = np.round(np.arange(2.2, 3.4001, 0.01), 3)   # V, VDD of the divider tables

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
Xoutput vdd 0 below biasok 0 resetn trip rst 0 baotrip_output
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

def divider(temp, header, codes=CODES):
    """Tap ratio against VDD and Thevenin resistance for each code, normal mode, hysteresis released.

    A DC sweep of the string lands on the xhigh_po false solution at some points, so VDD is
    swept by a slow triangle from a power-up instead, and the two slopes are averaged to take
    out the string's lag."""
    runs = "".join(f"alterparam code = {code}\nreset\nrun\nwrite divider_{temp:g}.raw\n" for code in codes)
    body = (f".param code=0\nVsupply vdd 0 PWL(0 0 0.1m {GRID[0]} 1.3m {GRID[-1]} 2.5m {GRID[0]})\n{TRIM_BITS}"
            "Xopen vdd 0 open trim4 trim3 trim2 trim1 trim0 0 0 baotrip_divider\n"
            "Xloaded vdd 0 loaded trim4 trim3 trim2 trim1 trim0 0 0 baotrip_divider\n"
            f"Rload loaded 0 {LOAD}\n"
            ".save v(vdd) v(open) v(loaded)\n.tran 1u 2.5m 0 5u uic\n"
            f".control\nset num_threads=1\nset appendwrite\n{runs}.endc\n")
    path = run_deck(f"divider_{temp:g}", body, header)
    rows = []
    for plot, code in enumerate(codes):
        raw = load(path, plot)
        time, vdd = raw["time"], raw["v(vdd)"]
        up, down = (time > 0.1e-3) & (time <= 1.3e-3), time > 1.3e-3

        def averaged(values):
            rising = np.interp(GRID, vdd[up], values[up])
            falling = np.interp(GRID, vdd[down][::-1], values[down][::-1])
            return (rising + falling) / 2, np.abs(rising - falling).max()

        ratio, lag = averaged(raw["v(open)"] / np.maximum(vdd, 1e-3))
        loaded, _ = averaged(raw["v(loaded)"] / np.maximum(vdd, 1e-3))
        rth = LOAD * (ratio / loaded - 1)
        print(f"# divider at {temp:g} C, code {code:+d}: k {np.interp(2.7, GRID, ratio):.5f}, "
              f"Rth {np.interp(2.7, GRID, rth) / 1e3:.2f} kohm, up and down ramps differ by {lag:.2e} in k")
        rows.append({"temp": temp, "code": code, "mode": 0, "rth": float(np.interp(2.7, GRID, rth)),
                     "vdd": GRID.tolist(), "ratio": ratio.tolist()})
    return rows


# STAGE AND COMPARATOR

def pair(temp, header):
    """dV_BE of Q1 and the eight Q8 units against the unit current."""
    body = (f"{PAIR}.control\nset num_threads=1\ndc Iunit 0.1u 3u 0.01u\n"
            f"write pair_{temp:g}.raw v(e1) v(e8)\n.endc\n")
    raw = read(run_deck(f"pair_{temp:g}", body, header))
    return raw[raw.scale], raw["v(e1)"] - raw["v(e8)"]


def supply_ramp(high, top, turn, low, slow):
    """Power-up from a 50 mV step, a fast fall to top, 1 V/ms to turn, then slow V/s to low; returns source and end."""
    fast = 0.5e-3 + (high - top) / 1e4 + 1e-9
    bend = fast + (top - turn) / SLOPE
    end = bend + (turn - low) / slow
    return (f"Vsupply vsrc 0 PWL(0 0 1n 0.05 0.2m {high:.4f} 0.5m {high:.4f} {fast:.6e} {top:.4f} "
            f"{bend:.6e} {turn:.4f} {end:.6e} {low:.4f})\n"), fast, end


def front_end(temp, header, ratio, rth, expected, slow):
    """Stage balance and comparator decision on a falling ramp whose last part runs at slow V/s.

    Returns VDD, A, the tap and the branch current where the reference stage's A - B rises
    through zero, and VDD where BELOW rises through half of VDD."""
    high = max(VDD, expected + 0.3)
    turn = expected + (0.04 if slow < SLOPE else -0.06)
    source, fast, end = supply_ramp(high, expected + 0.3, turn, expected - 0.08, slow)
    name = f"front_end_{temp:g}_{'slow' if slow < SLOPE else 'fast'}"
    body = (f"Rsupply vsrc vdd 10\n{source}"
            f".param kratio={ratio:.6f} rth={rth:.1f}\n{FRONT_END}"
            ".save v(vdd) v(below) v(reference_a) v(reference_b) v(reference_tap) i(vreference)\n"
            f".tran 0.2u {end:.6e} 0 1u uic\n"
            f".control\nset num_threads=1\nrun\nwrite {name}.raw\n.endc\n")
    raw = load(run_deck(name, body, header))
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


def comparator_and_stage(temp, header, row):
    """Stage parameters at the balance and the comparator's tap-referred offset and ramp delay.

    The overdrive at which BELOW rises is V_os plus a ramp term that grows as the square root
    of the input slope, so runs at 1 V/ms and a quarter of it give both."""
    ratio = float(np.interp(2.7, row["vdd"], row["ratio"]))
    nodes, fast_trip = front_end(temp, header, ratio, row["rth"], BALANCE / ratio, SLOPE)
    slow_nodes, slow_trip = front_end(temp, header, ratio, row["rth"], fast_trip, SLOPE / 4)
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
    print(f"# front end at {temp:g} C: balance {nodes['vdd']:.5f} V, BELOW at {fast_trip:.5f} V (1 V/ms) "
          f"and {slow_trip:.5f} V (0.25 V/ms), balance on the slow ramp {slow_nodes['vdd']:.5f} V")
    stage_row = {"temp": temp, "vbe": vbe, "delta_vbe": delta_vbe, "current": current,
                 "r1": (nodes["tap"] - vbe) / current, "r2": delta_vbe / current}
    return stage_row, {"temp": temp, "offset": offset}, {"temp": temp, "delay": delay, "ratio": ratio}


# WHOLE DETECTOR

def detector_trip(temp, header, code, expected):
    """Falling trip of the whole detector on its own ramp, 300 mV of 1 V/ms above the expected trip."""
    high = max(VDD, expected + 0.3)
    source, _, end = supply_ramp(high, expected + 0.3, expected - 0.08, expected - 0.1, SLOPE)
    body = (f".param code={code}\n{source}.tran 0.2u {end:.6e} 0 1u uic\n"
            ".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n")
    return below_trip(simulate(f"detector_{temp:g}_{code & 0x1F:02d}", body, header))


def parameters(temps, codes_at):
    """Block parameters at each temperature; codes_at(temp) names the divider codes run there."""
    table = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "stage": [], "comparator": [],
             "ramp": [], "divider": []}
    for temp in temps:
        header = header_at(temp)
        dividers = divider(temp, header, codes_at(temp))
        centre = next(row for row in dividers if row["code"] == 0)
        stage_row, comparator_row, ramp_row = comparator_and_stage(temp, header, centre)
        table["divider"] += dividers
        table["stage"].append(stage_row)
        table["comparator"].append(comparator_row)
        table["ramp"].append(ramp_row)
    (FOLDER / "model_parameters.json").write_text(json.dumps(table, indent=1))
    return table


def compare():
    table = parameters(TEMPS, lambda temp: CODES)
    try:
        model = Model(table)
        predicted = {(temp, code): model.trip(temp, code) for temp in TEMPS for code in CODES}
    except ModelError as error:
        fail(str(error))

    # TRANSISTORS AGAINST THE MODEL
    errors = []
    for (temp, code), expected in predicted.items():
        measured_trip = detector_trip(temp, header_at(temp), code, expected)
        errors.append(measured_trip - expected)
        terms = model.terms(temp, code)
        print(f"# {temp:6.1f} C code {code:+3d}: model {expected:.5f} V, transistors {measured_trip:.5f} V, "
              f"V_BE {terms['vbe']:.4f} V, K {terms['gain']:.3f}, dV_BE {terms['delta_vbe'] * 1e3:.3f} mV, "
              f"V_os {terms['offset'] * 1e3:+.3f} mV, V_ramp {terms['ramp'] * 1e3:+.3f} mV, k {terms['ratio']:.5f}")
    worst = float("nan") if np.isnan(errors).any() else max(abs(error) for error in errors)
    report(error_mv=worst * 1e3, trip_27c=predicted[(27.0, 0)],
           gain_27c=model.terms(27.0, 0)["gain"], ramp_delay_us=table["ramp"][1]["delay"] * 1e6)


if __name__ == "__main__":
    # The report runs every code at the three temperatures of the trimmed rows and the centre
    # code at every temperature between; the model interpolates in temperature.
    if sys.argv[1:] == ["report"]:
        table = parameters(REPORT_TEMPS, lambda temp: range(-16, 16) if temp in TEMPS else (0,))
        try:
            model = Model(table)
            code = min(range(-16, 16), key=lambda candidate: abs(model.trip(27.0, candidate) - TARGET))
            trips = [model.trip(temp, code) for temp in np.linspace(-40, 125, 34)]
        except ModelError as error:
            fail(str(error))
        box = (max(trips) - min(trips)) / (TARGET * 165) * 1e6
        report(code=code, vfall_min=min(trips), vfall_max=max(trips), ppm_per_c=box)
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
