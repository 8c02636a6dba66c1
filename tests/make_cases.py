#!/usr/bin/env python3
# Writes the synthetic raw files under tests/cases/ and runs ngspice on the decks there.
# Run it again after changing a case.
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
DATE = "Thu Jan  1 00:00:00  1970"  # fixed, so the files regenerate byte for byte
SLEW = 1e3  # V/s
FALL_TRIP = 2.7000
RISE_TRIP = 2.7500
EDGE_WIDTH = 0.02  # V of VDD across the tanh edge
HIGH = 3.3

# Scalar libm calls rather than numpy's SIMD loops, which can differ in the last bit
# between hosts and would break byte-for-byte regeneration.
sin = np.vectorize(math.sin)
tanh = np.vectorize(math.tanh)


# WRITER

def write_raw(path, names, columns, binary, points=None, title="synthetic ramp"):
    rows = np.column_stack(columns).astype("<f8")
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [f"Title: {title}", f"Date: {DATE}", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    head = "\n".join(lines) + "\n"

    if binary:
        Path(path).write_bytes((head + "Binary:\n").encode() + rows.tobytes())
        return
    body = []
    for index, row in enumerate(rows):
        body.append(f" {index}\t{row[0]:.15e}\n")
        body += [f"\t{value:.15e}\n" for value in row[1:]]
        body.append("\n")
    Path(path).write_text(head + "Values:\n" + "".join(body))


# WAVEFORMS

def grid(duration, points):
    # Uneven steps, like a simulator's, so no crossing falls on a sample.
    index = np.arange(points, dtype=float)
    spread = index + 0.3 * sin(1.7 * index)
    spread[-1] = points - 1
    return duration * spread / (points - 1)


def triangle(time, low=2.4, high=HIGH, start=0.0):
    apex = start + (high - low) / SLEW
    return np.minimum(low + SLEW * np.abs(time - apex), high), apex


def switch(vdd, trip, rises=True, scale=1.0):
    side = 1.0 if rises else -1.0
    return 0.5 * HIGH * scale * (1 + side * tanh((vdd - trip * scale) / (EDGE_WIDTH * scale)))


def pulse(time, edges, tau=5e-6):
    level = np.zeros_like(time) if edges[0][1] > 0 else np.ones_like(time)
    for when, sense in edges:
        level += sense * 0.5 * (1 + tanh((time - when) / tau))
    return HIGH * level


def write_synthetic(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time", "v(vdd)", "v(out)"]

    # Triangle ramp, plain and with every voltage doubled
    time = grid(1.8e-3, 1201)
    vdd, apex = triangle(time)
    trips = np.where(time < apex, FALL_TRIP, RISE_TRIP)
    for scale, stem in ((1.0, "ramp"), (2.0, "ramp_x2")):
        out = switch(scale * vdd, trips, scale=scale)
        for binary, suffix in ((True, "binary"), (False, "ascii")):
            write_raw(folder / f"{stem}_{suffix}.raw", names,
                      (time, scale * vdd, out), binary)

    # Output with the wrong sense on both edges
    write_raw(folder / "swapped.raw", names,
              (time, vdd, switch(vdd, trips, rises=False)), True)

    # Power-up only, so the output never switches on a falling supply
    rise_time = grid(0.9e-3, 601)
    rise_vdd = 2.4 + SLEW * rise_time
    write_raw(folder / "rising_only.raw", names,
              (rise_time, rise_vdd, switch(rise_vdd, RISE_TRIP)), True)

    # Output released while VDD is still flat, ahead of the triangle
    lead_time = grid(1.9e-3, 1271)
    lead_vdd, lead_apex = triangle(lead_time, start=0.1e-3)
    lead_trips = np.where(lead_time < lead_apex, FALL_TRIP, RISE_TRIP)
    release = 0.5 * (1 + tanh((lead_time - 20e-6) / 2e-6))
    write_raw(folder / "startup.raw", names,
              (lead_time, lead_vdd, release * switch(lead_vdd, lead_trips)), True)

    # Two glitches after the falling trip
    fall = (HIGH - FALL_TRIP) / SLEW
    rise = apex + (RISE_TRIP - 2.4) / SLEW
    edges = [(fall, -1), (fall + 40e-6, 1), (fall + 80e-6, -1), (rise, 1)]
    write_raw(folder / "chatter.raw", names, (time, vdd, pulse(time, edges)), True)

    # Cut short after the header promised the full record
    short = slice(0, len(time) - 40)
    columns = (time[short], vdd[short], switch(vdd, trips)[short])
    write_raw(folder / "truncated_binary.raw", names, columns, True, points=len(time))
    write_raw(folder / "truncated_ascii.raw", names, columns, False, points=len(time))

    # One header line mangled
    good = (folder / "ramp_ascii.raw").read_text()
    (folder / "garbled.raw").write_text(good.replace("No. Points:", "No. Pionts", 1))


# NGSPICE OUTPUT

def run_ngspice(folder):
    if shutil.which("ngspice") is None:
        sys.exit("make_cases: ngspice is not on PATH")
    for stem in ("rc_binary", "rc_ascii"):
        raw = Path(folder) / f"{stem}.raw"
        raw.unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp", "-r", raw.name],
                                cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or not raw.exists():
            sys.exit(f"make_cases: ngspice failed on {stem}.sp\n{result.stdout}{result.stderr}")


if __name__ == "__main__":
    write_synthetic(CASES)
    run_ngspice(CASES)
