#!/usr/bin/env python3
# Writes the model curves of `make model-report` into doc/: model_trip.png and model_trimmed.png
# for the 2.70 V threshold, model_trip_5v.png and model_trimmed_5v.png for SEL5 high. The trimmed
# curves are drawn for the model from block runs as ngspice gives them (dashed) and with the
# card's xhigh_po coefficient restored (solid).
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from baotrip.model import DESIGN_TRIP, load  # noqa: E402

RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "model_report" / "spec" / "report"
OUT = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc"
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPS = np.linspace(-40, 125, 34)

# THRESHOLDS BY SEL5
# target and trimmed limit (2% of it) in V, file suffix, label
THRESHOLDS = {sel5: (DESIGN_TRIP[sel5], 0.02 * DESIGN_TRIP[sel5], suffix, label)
              for sel5, suffix, label in ((0, "", ""), (1, "_5v", ", SEL5 high"))}


def models(card=False):
    name = "model_parameters_card.json" if card else "model_parameters.json"
    return {corner: load(RUN / corner / name) for corner in CORNERS}


def trip_against_code(model, sel5=0):
    _, _, suffix, label = THRESHOLDS[sel5]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, 32))
    for code, colour in zip(range(-16, 16), colours):
        axis.plot(TEMPS, [model.trip(temp, code, sel5=sel5) for temp in TEMPS], color=colour, linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling trip (V)")
    axis.set_title(f"Model at tt{label}, codes -16 (bottom) to +15 (top)")
    figure.tight_layout()
    figure.savefig(OUT / f"model_trip{suffix}.png")
    plt.close(figure)


def trimmed(found, card_found, sel5=0):
    target, limit, suffix, label = THRESHOLDS[sel5]
    margin = limit * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    lines = []
    for colour, corner in zip(("C0", "C1", "C2"), CORNERS):
        for model, style, kind in ((found[corner], "--", "ngspice"), (card_found[corner], "-", "card")):
            code = min(range(-16, 16), key=lambda candidate: abs(model.trip(27.0, candidate, sel5=sel5) - target))
            trips = np.array([model.trip(temp, code, sel5=sel5) for temp in TEMPS])
            axis.plot(TEMPS, (trips - target) * 1e3, style, color=colour, label=f"{corner}, {kind}, code {code:+d}")
            lines.append(f"{corner}{label}, {kind}: code {code:+d}, {trips.min():.4f} to {trips.max():.4f} V, "
                         f"box {(trips.max() - trips.min()) / (target * 165) * 1e6:.1f} ppm/C")
    axis.axhspan(-margin, margin, color="grey", alpha=0.12, label=f"+/-{margin:.0f} mV")
    axis.set_ylim(-margin - 6, margin + 6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(f"falling trip - {target:.2f} V (mV)")
    axis.set_title(f"Model after one trim at 27 C{label}")
    axis.legend(fontsize=7, loc="lower center", ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / f"model_trimmed{suffix}.png")
    plt.close(figure)
    return lines


def code_ratios(model, sel5=0):
    """Trip at each code over the trip at code 0, tt and 27 C, for the trim procedure."""
    centre = model.trip(27.0, 0, sel5=sel5)
    return [f"{code:+d} {model.trip(27.0, code, sel5=sel5) / centre:.4f}" for code in range(-16, 16)]


if __name__ == "__main__":
    found, card_found = models(), models(card=True)
    for sel5 in THRESHOLDS:
        trip_against_code(found["tt"], sel5)
        print("\n".join(trimmed(found, card_found, sel5)))
        print(f"trip ratio to code 0 at tt, 27 C{THRESHOLDS[sel5][3]}: " + ", ".join(code_ratios(found["tt"], sel5)))
