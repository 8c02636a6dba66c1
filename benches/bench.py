"""Shared parts of the command benches and the post scripts."""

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
            ".tran 0.2u {trise} 0 1u uic\n")


def simulate(name, body, header=None, fixture="detector.inc", netlist=None, decided=False):
    """Run one deck in the run folder with the corner's models and the cells' netlist; return its raw file.

    With decided, the run stops once the ramp runs and BELOW is above the deck's level decided,
    as on a falling ramp whose trip is all that is read."""
    stop = "stop when time > $&ramping when v(xdut.below) > $&decided\n" if decided else ""
    control = f".control\nset num_threads=1\n{stop}run\nwrite {name}.raw\n.endc\n"
    return load(run_deck(name, f".include {ROOT / 'benches' / fixture}\n{body}\n{control}", header, netlist))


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
