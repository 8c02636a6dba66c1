#!/usr/bin/env python3
# Writes the PNG plots in doc/ from the raw files and table of the last `signoff run`.
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from baotrip.raw import read_raw  # noqa: E402
from bench import below_trip  # noqa: E402

RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "baotrip" / "spec"
OUT = ROOT / "doc"


def system():
    raw = read_raw(RUN / "system" / "tt" / "system.raw")
    time = raw["time"] * 1e3
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time, raw["v(vdd)"], label="VDD")
    axis.plot(time, raw["v(xdut.below)"], label="BELOW", linewidth=0.8)
    axis.plot(time, raw["v(resetn)"], label="RESETN", linestyle="--")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_title("Whole detector at tt, centre code (extracted core)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "system_tt.png")


def trim_codes():
    codes = list(range(-16, 16))
    falls = [below_trip(read_raw(RUN / "trim_range" / "tt" / f"trim_range_{code}.raw")) for code in codes]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(codes, falls, marker=".")
    axis.axhline(2.70, color="grey", linewidth=0.6)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("falling trip (V)")
    axis.set_title("Falling trip against code at tt (extracted core)")
    figure.tight_layout()
    figure.savefig(OUT / "trim_codes.png")


def trimmed():
    found = {}
    with open(RUN / "values.csv") as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "trimmed_threshold":
                corner, temp = row["where"].split(" temp=")
                found.setdefault(corner, []).append((float(temp), float(row["value"])))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, points in sorted(found.items()):
        points.sort()
        axis.plot([temp for temp, _ in points], [volts for _, volts in points], marker="o", label=corner)
    for bar in (2.646, 2.754):
        axis.axhline(bar, color="red", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling trip (V)")
    axis.set_title("Falling trip after trim at 27 C (extracted core)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "trimmed_trip.png")


def printed(path):
    """The name = number lines of a command bench's log."""
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def drift_curves():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for colour, corner in zip(("C0", "C1", "C2"), ("tt", "slow_cold", "fast_hot")):
        for bench, style, label in (("drift", "-", "simulated"), ("drift_card", "--", "card coefficient restored")):
            figures = printed(RUN / bench / corner / "command.log")
            points = sorted((-float(name[7:-1]) if name.startswith("vfall_m") else float(name[6:-1]), volts)
                            for name, volts in figures.items() if name.startswith("vfall_"))
            axis.plot([temp for temp, _ in points], [volts for _, volts in points], style, color=colour,
                      marker=".", label=f"{corner}, {label}")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling trip (V)")
    axis.set_title("Trip after trim at 27 C, simulated and card-restored (extracted core)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "drift_card.png")


def delay():
    # The same detector at tt without and with the power-on delay: a power-up, then a
    # brown-out below the falling trip and the restart.
    runs = ((RUN / "system" / "tt" / "system.raw", "DLY low"),
            (RUN / "restart_dip" / "tt" / "dip.raw", "DLY high"))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axis, (path, title) in zip(axes, runs):
        raw = read_raw(path)
        time = raw["time"] * 1e3
        axis.plot(time, raw["v(vdd)"], label="VDD")
        axis.plot(time, raw["v(resetn)"], label="RESETN", linestyle="--")
        axis.set_xlabel("time (ms)")
        axis.set_title(f"{title}, tt (extracted core)", fontsize=9)
    axes[0].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "delay_tt.png")


if __name__ == "__main__":
    system()
    trim_codes()
    trimmed()
    drift_curves()
    delay()
