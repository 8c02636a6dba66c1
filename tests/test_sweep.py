"""The sweep of bench.py: pins of each segment, its supply and pin sources, and the windows it reads."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bench  # noqa: E402


@pytest.mark.parametrize("code, word", [(0, 0), (1, 1), (15, 15), (-1, 31), (-16, 16), (-8, 24)])
def test_pins_carry_the_twos_complement_code(code, word):
    pins = bench.Segment(3.0, 2.5, code=code).pins()
    assert sum(pins[f"trim{bit}"] << bit for bit in range(5)) == word
    assert pins["tm"] == 0


def swept(monkeypatch, segments, high):
    decks, windows = [], []
    monkeypatch.setattr(bench, "simulate", lambda name, body, header, **options: decks.append(body) or "raw")
    monkeypatch.setattr(bench, "below_trip", lambda raw, start, stop, window: windows.append((start, stop)) or start)
    bench.sweep("case", segments, high)
    return decks[0], windows


def pwl(deck, source):
    values = [float(word) for word in re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", deck, re.M)[1].split()]
    return list(zip(values[::2], values[1::2]))


def test_each_segment_ramps_at_one_volt_a_millisecond_from_its_top(monkeypatch):
    segments = [bench.Segment(3.0, 2.5, code=0), bench.Segment(3.2, 2.7, code=7, mode=1)]
    deck, windows = swept(monkeypatch, segments, 3.3)
    times, levels = zip(*pwl(deck, "Vsupply"))
    assert len(windows) == 2
    for (start, stop), segment in zip(windows, segments):
        assert np.interp(start, times, levels) == pytest.approx(segment.top, abs=1e-6)
        assert np.interp(stop, times, levels) == pytest.approx(segment.low, abs=1e-6)
        assert (segment.top - segment.low) / (stop - start) == pytest.approx(1e3)
    # The second segment's pins change on the plateau, before its fall.
    change = max(when for when, level in pwl(deck, "Vktm") if level == 0)
    assert windows[0][1] < change < windows[1][0]
    assert [level for when, level in pwl(deck, "Vktrim0")] == [0, 0, 1]
    assert f"ramping={windows[1][0]:.9g}" in deck


def test_a_segment_above_the_plateau_is_refused(monkeypatch):
    with pytest.raises(SystemExit):
        swept(monkeypatch, [bench.Segment(3.4, 2.5)], 3.3)
