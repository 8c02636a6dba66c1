"""Trim one mismatch sample at 27 C, then its falling trip at -40 and 125 C; or summarise a run of such samples.

With the argument 5v, SEL5 is high and the sample is trimmed to 4.30 V. It also gives its 5 V trip at
27 C at the centre code and at the code that trims it to 2.70 V.
"""

import re
import sys
from pathlib import Path

import numpy as np

from bench import TARGET, TARGET_5V, fail, report
from trim import STEP_5V, TRIM_TEMP, WINDOW_5V, header_at, measure_fall, search

TEMPERATURES = (-40, 125)
FIGURES = ("vfall_27c", "vfall_m40c", "vfall_125c")
# With SEL5 high each sample also gives its 5 V trip at 27 C at the centre code and at the
# code that trims it to 2.70 V.
FIGURES_5V = FIGURES + ("vfall_centre", "vfall_at_2v7_code")
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


def sample(sel5=False):
    # One search at 27 C serves both temperatures. Every deck of a sample includes the same
    # seeded header, with only its .temp line changed, so all of them see one mismatch draw.
    window = WINDOW_5V if sel5 else ""
    if sel5:
        # The 2.70 V search comes first and the 5 V search starts from its code, so the 5 V
        # trip at the code that trims 2.70 V is one of the 5 V search's runs.
        code_2v7, _ = search()
        code, falls = search(TARGET_5V, STEP_5V, window, start=code_2v7)
        centre = falls[0] if 0 in falls else measure_fall(0, header_at(TRIM_TEMP), "centre_5v", window=window)
        report(code_2v7=code_2v7, vfall_at_2v7_code=falls[code_2v7], vfall_centre=centre)
    else:
        code, falls = search()
    trips = {temp: measure_fall(code, header_at(temp), f"measure_{temp:g}", window=window) for temp in TEMPERATURES}
    report(code=code, vfall_27c=falls[code], vfall_m40c=trips[-40], vfall_125c=trips[125])


def figures(log):
    return {name: float(value) for name, value in VALUE.findall(log.read_text())}


def summary(folder, bench="mismatch", target=TARGET):
    """Mean, sigma and the sample furthest from the target at each temperature, from each sample's command.log."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        fail(f"no sample logs under {folder}/spec/{bench}")
    samples = {int(log.parent.name.rsplit("_", 1)[1]): figures(log) for log in logs}
    names = FIGURES_5V if bench == "mismatch_5v" else FIGURES

    lines = [f"trimmed falling trip over {len(samples)} mismatch samples, trimmed to {target:.2f} V at 27 C, run {folder}"]
    lines.append(f"{'sample':>6} {'code':>5} " + " ".join(f"{name:>17}" for name in names))
    for number, values in samples.items():
        lines.append(f"{number:>6} {values.get('code', float('nan')):>5.0f} "
                     + " ".join(f"{values.get(name, float('nan')):>17.5f}" for name in names))

    missing = 0
    for name in names:
        values = np.array([samples[number].get(name, np.nan) for number in samples])
        numbers = list(samples)
        measured = ~np.isnan(values)
        missing = max(missing, int((~measured).sum()))
        if not measured.any():
            lines.append(f"{name}: no sample measured")
            continue
        deviation = np.where(measured, np.abs(values - target), -np.inf)
        worst = int(np.argmax(deviation))
        lines.append(f"{name}: mean {values[measured].mean():.5f} V, sigma {values[measured].std(ddof=1) * 1e3:.2f} mV, "
                     f"worst sample {numbers[worst]} at {values[worst]:.5f} V ({(values[worst] - target) * 1e3:+.1f} mV), "
                     f"{int(measured.sum())} of {len(values)} measured")
    if bench == "mismatch_5v":
        # The share of the centre code's error about 4.30 V that the 2.70 V code leaves, as rms.
        errors = {name: np.array([samples[number].get(name, np.nan) for number in samples]) - target
                  for name in ("vfall_centre", "vfall_at_2v7_code")}
        both = ~np.isnan(errors["vfall_centre"]) & ~np.isnan(errors["vfall_at_2v7_code"])
        if both.any():
            rms = {name: float(np.sqrt(np.mean(error[both] ** 2))) for name, error in errors.items()}
            lines.append(f"5 V trip at 27 C, rms error about {target:.2f} V: {rms['vfall_centre'] * 1e3:.1f} mV at the centre code, "
                         f"{rms['vfall_at_2v7_code'] * 1e3:.1f} mV at the code that trims 2.70 V "
                         f"({rms['vfall_at_2v7_code'] / rms['vfall_centre'] * 100:.0f}% of the centre code's)")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    return text, missing


if __name__ == "__main__":
    arguments = sys.argv[1:]
    sel5 = arguments[:1] == ["5v"]
    arguments = arguments[1:] if sel5 else arguments
    if not arguments:
        sample(sel5)
    elif len(arguments) == 2:
        bench, target = ("mismatch_5v", TARGET_5V) if sel5 else ("mismatch", TARGET)
        text, missing = summary(arguments[0], bench, target)
        Path(arguments[1]).write_text(text)
        if missing:
            fail(f"{missing} samples gave no figure")
    else:
        fail("usage: mismatch.py [5v] [RUN_FOLDER RECORD]")
