#!/usr/bin/env python3
# Writes doc/model_trip.png and doc/model_trimmed.png from the parameters of `make model-report`.
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from baotrip.model import load  # noqa: E402

RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "model_report" / "spec" / "report"
OUT = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "fast_hot")
TARGET = 2.70
TEMPS = np.linspace(-40, 125, 34)


def models():
    return {corner: load(RUN / corner / "model_parameters.json") for corner in CORNERS}


def trip_against_code(model):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, 32))
    for code, colour in zip(range(-16, 16), colours):
        axis.plot(TEMPS, [model.trip(temp, code) for temp in TEMPS], color=colour, linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling trip (V)")
    axis.set_title("Model at tt, every code from -16 (bottom) to +15 (top)")
    figure.tight_layout()
    figure.savefig(OUT / "model_trip.png")


def trimmed(found):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    lines = []
    for corner, model in found.items():
        code = min(range(-16, 16), key=lambda candidate: abs(model.trip(27.0, candidate) - TARGET))
        trips = np.array([model.trip(temp, code) for temp in TEMPS])
        axis.plot(TEMPS, (trips - TARGET) * 1e3, label=f"{corner}, code {code:+d}")
        lines.append(f"{corner}: code {code:+d}, {trips.min():.4f} to {trips.max():.4f} V, "
                     f"box {(trips.max() - trips.min()) / (TARGET * 165) * 1e6:.1f} ppm/C")
    axis.axhspan(-54, 54, color="grey", alpha=0.12, label="+/-54 mV")
    axis.set_ylim(-60, 60)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling trip - 2.70 V (mV)")
    axis.set_title("Model after one trim at 27 C")
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(OUT / "model_trimmed.png")
    return lines


def code_ratios(model):
    """Trip at each code over the trip at code 0, tt and 27 C, for the trim procedure."""
    centre = model.trip(27.0, 0)
    return [f"{code:+d} {model.trip(27.0, code) / centre:.4f}" for code in range(-16, 16)]


if __name__ == "__main__":
    found = models()
    trip_against_code(found["tt"])
    print("\n".join(trimmed(found)))
    print("trip ratio to code 0 at tt, 27 C: " + ", ".join(code_ratios(found["tt"])))
