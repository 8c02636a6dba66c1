"""Shared parts of the command benches and the post scripts."""

import math
import os
import re
import subprocess
import sys
from collections import deque
from pathlib import Path

import numpy as np

from baotrip.raw import RawError, read_raw
from baotrip.threshold import ThresholdError, trip

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ.get("SIGNOFF_VDD", "3.3"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))

TARGET = 2.70    # V, falling trip after trim
TARGET_5V = 4.30  # V, falling trip after trim with SEL5 high
RECENT = 20e-6   # s, window of the VDD that bounds every node
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector", re.M)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def ramp(rise=False):
    """The falling threshold ramp of the decks and, with rise, its way back up to top."""
    if not rise:
        return f".include {ROOT / 'benches' / 'falling.inc'}\n"
    return (f".include {ROOT / 'benches' / 'ramp.inc'}\n"
            "Vsupply vsrc 0 PWL(0 0 1n {vfloor} {tpower} {high} {tsettle} {high} {tfast} {top} {tlow} {low} {trise} {top})\n"
            ".tran 0.2u {trise} 0 {tstepmax} uic\n")


def simulate(name, body, header=None, fixture="detector.inc", netlist=None, decided=False):
    """Run one deck in the run folder with the corner's models and the cells' netlist; return its raw file.

    With decided, the run stops once the ramp runs and BELOW is above the deck's level decided,
    as on a falling ramp whose trip is all that is read."""
    stop = "stop when time > $&ramping when v(xdut.below) > $&decided\n" if decided else ""
    control = f".control\nset num_threads=1\n{stop}run\nwrite {name}.raw\n.endc\n"
    return load(run_deck(name, f".include {ROOT / 'benches' / fixture}\n{body}\n{control}", header, netlist))


class Segment:
    """One falling 1 V/ms ramp of a sweep: the pins held on it and the ramp's ends in volts."""

    def __init__(self, top, low, code=0, mode=0):
        self.top, self.low, self.code, self.mode = top, low, code, mode

    def pins(self):
        word = self.code & 0x1F
        return {**{f"trim{bit}": (word >> bit) & 1 for bit in range(5)}, "tm": self.mode}


# SWEEP TIMING
# The power-up is that of the threshold ramps (ramp.inc). Each segment then sets its pins on
# the plateau, holds them 50 us, falls fast to its top, ramps at 1 V/ms to its low end and
# comes back fast to the plateau.
SWEEP_POWER = 0.2e-3     # s, power-up from 50 mV to the plateau
SWEEP_HOLD = 0.1e-3      # s, plateau after the power-up
SWEEP_SETTLE = 50e-6     # s, plateau after the pins change
SWEEP_FAST = 1e4         # V/s, fall to a ramp's top and the way back to the plateau
SWEEP_SLOPE = 1e3        # V/s, the threshold ramp
SWEEP_EDGE = 10e-9       # s, pin edges
RAMP_STEP = 2e-6         # s, longest time step of the ramps, as tstepmax of ramp.inc


# SEL5 high. The 5 V threshold's power-up and decision edges put the stage on the xhigh_po
# false branch within one time step at some codes, so its sweeps tighten the truncation error
# tolerance to 1.
SEL5_OPTIONS = ".param sel5=1\n.option trtol=1\n"


def expected_trip(code, five=False):
    """Falling trip near a code at typical, only to place a ramp: the target times a steady step
    a code of 0.57%, or 0.75% with SEL5 high, near the mean steps of the two trim ranges."""
    return TARGET_5V * math.exp(0.0075 * code) if five else TARGET * math.exp(0.0057 * code)


def sweep(name, segments, high, header=None, netlist=None, options=""):
    """Falling trips of several ramps after one power-up, one for each segment, in order.

    A fresh power-up for every ramp costs more than half of each run, mostly in the bias cell's
    start and the rising trip. Here the detector powers up once at the first segment's pins and
    each later segment changes TRIM and TM on the plateau, as a tester does, 50 us before its
    fall. Each ramp runs 1 V/ms from its top, 300 mV or more above its expected trip, to its
    low end, and the trip is read within that ramp alone."""
    supply = [(0.0, 0.0), (1e-9, 0.05), (SWEEP_POWER, high)]
    now = SWEEP_POWER + SWEEP_HOLD
    pins = {pin: [(0.0, level)] for pin, level in segments[0].pins().items()}
    windows = []
    for index, segment in enumerate(segments):
        if not high >= segment.top > segment.low:
            fail(f"sweep segment {index} runs from {segment.top} to {segment.low} V under a {high} V plateau")
        if index:
            for pin, level in segment.pins().items():
                if level != pins[pin][-1][1]:
                    pins[pin] += [(now, pins[pin][-1][1]), (now + SWEEP_EDGE, level)]
        now += SWEEP_SETTLE
        supply.append((now, high))
        start = now + (high - segment.top) / SWEEP_FAST + 1e-9
        end = start + (segment.top - segment.low) / SWEEP_SLOPE
        supply += [(start, segment.top), (end, segment.low)]
        windows.append((start, end))
        now = end + (high - segment.low) / SWEEP_FAST
        supply.append((now, high))

    def pwl(points):
        return " ".join(f"{when:.9g} {level:.6g}" for when, level in points)

    sources = [f"Vsupply vsrc 0 PWL({pwl(supply)})"]
    for pin, points in pins.items():
        source = pin.replace("trim", "t") if pin.startswith("trim") else "tms"
        sources += [f"B{pin} {source} 0 V=v(vdd)*v(k{pin})", f"Vk{pin} k{pin} 0 PWL({pwl(points)})",
                    f"R{pin} {source} {pin} 10k"]
    # The run stops once BELOW has risen on the last ramp, as a single falling ramp does.
    last = segments[-1]
    body = ("\n".join(sources) + "\n"
            "Edly dlys 0 vdd 0 {delay}\nEsel5 sel5s 0 vdd 0 {sel5}\nRdly dlys dly 10k\nRsel5 sel5s sel5 10k\n"
            f"{options}.tran 0.2u {now:.9g} 0 {RAMP_STEP:g} uic\n"
            f".csparam ramping={windows[-1][0]:.9g} decided={(0.5 * last.top + last.low) / 2:.4f}\n"
            ".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n")
    raw = simulate(name, body, header, fixture="dut.inc", netlist=netlist, decided=True)
    return [below_trip(raw, start=start, stop=end, window=10e-6) for start, end in windows]


def run_deck(name, body, header=None, netlist=None):
    """Run a deck of the corner's models, the cells' netlist and body; return the path of its raw file."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = FOLDER / f"{name}.sp"
    raw = FOLDER / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(f"* baotrip {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=FOLDER, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        fail(f"ngspice failed on {deck}: {(ERRORS.search(log) or ['exit code %d' % done.returncode])[0]}")
    if not raw.exists():
        fail(f"ngspice wrote no {raw.name} for {deck}")
    return raw


def read(path, plot=0):
    """One plot of a raw file, or a failed run."""
    try:
        return read_raw(path, plot)
    except RawError as error:
        fail(str(error))


def load(path, plot=0, rails=("v(vdd)",)):
    """Read a raw file, refusing a run in which any saved node left the supply range.

    The range is set by the highest of the rails at each moment, since a VCCD node may stand
    above a low VDD."""
    raw = read(path, plot)
    supply = np.max([raw[rail] for rail in rails], axis=0)

    # res_xhigh_po's body has a false solution hundreds of volts high, which ngspice can
    # reach in one transient step. A run that went there has no figure.
    ceiling = supply.max() + 0.5
    for name in raw.variables:
        if name.startswith("v(") and np.abs(raw[name]).max() > ceiling:
            fail(f"{name} reaches {np.abs(raw[name]).max():.4g} V in {path}, a false solution")

    # A milder false solution holds TAP a few hundred millivolts above a falling VDD and
    # drives current back into the supply, so each node is also held to the highest supply
    # of the last RECENT seconds. The window covers capacitive lag after a supply step.
    recent = recent_peak(raw["time"], supply, RECENT) + 0.5
    for name in raw.variables:
        if name.startswith("v(") and (raw[name] > recent).any():
            when = int(np.argmax(raw[name] - recent))
            fail(f"{name} is {raw[name][when] - recent[when] + 0.5:.3g} V above the supply at "
                 f"{raw['time'][when] * 1e6:.1f} us in {path}, a false solution")
    return raw


def recent_peak(time, values, window):
    """Highest value over the preceding window at each point of a monotonic time scale."""
    peaks = np.empty_like(values)
    queue = deque()
    start = 0
    for index, value in enumerate(values):
        while queue and values[queue[-1]] <= value:
            queue.pop()
        queue.append(index)
        while time[start] < time[index] - window:
            start += 1
        while queue[0] < start:
            queue.popleft()
        peaks[index] = values[queue[0]]
    return peaks


def measured(function, *args, **options):
    """A figure, or nan where the circuit never did what is measured, so that its row fails."""
    try:
        return function(*args, **options)
    except ThresholdError as error:
        print(f"# not measured: {error}")
        return float("nan")


def below_trip(raw, direction="falling", node="v(xdut.below)", **options):
    """The comparator's trip: BELOW crosses half of VDD while VDD moves in the given direction."""
    edge = "rise" if direction == "falling" else "fall"
    return measured(trip, raw, node, 0.5, direction=direction, edge=edge, relative=True, **options)


def rising_trip(raw):
    """The rising trip once VDD has come back up from the lowest point after its power-up."""
    time, vdd = raw["time"], raw["v(vdd)"]
    powered = time[np.argmax(vdd >= 0.999 * vdd.max())]
    bottom = time[np.argmin(np.where(time > powered, vdd, np.inf))]
    return below_trip(raw, "rising", start=bottom)


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
