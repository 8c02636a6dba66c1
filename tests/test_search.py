import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import trim  # noqa: E402


def searched(monkeypatch, trip_of, *arguments, **options):
    runs = []
    monkeypatch.setattr(trim, "header_at", lambda temp: "header")
    monkeypatch.setattr(trim, "ramp_deck", lambda code, rise, window="": code)
    monkeypatch.setattr(trim, "simulate", lambda name, code, header, **options: runs.append(code) or code)
    monkeypatch.setattr(trim, "below_trip", trip_of)
    code, falls = trim.search(*arguments, **options)
    return code, runs


def linear(centre, step=0.0057):
    return lambda code: centre * (1 + step) ** code


@pytest.mark.parametrize("centre, expected", [(2.70, 0), (2.60, 7), (2.80, -6), (2.9, -13), (2.5, 14)])
def test_code_nearest_the_target(monkeypatch, centre, expected):
    trip_of = linear(centre)
    code, runs = searched(monkeypatch, trip_of)
    best = min(range(-16, 16), key=lambda candidate: abs(trip_of(candidate) - 2.70))
    assert code == best == expected
    assert len(runs) <= 5


def test_steps_larger_than_predicted(monkeypatch):
    # A step twice the predicted one makes the first guess overshoot, and the walk comes back.
    trip_of = linear(2.60, step=0.011)
    code, runs = searched(monkeypatch, trip_of)
    assert code == min(range(-16, 16), key=lambda candidate: abs(trip_of(candidate) - 2.70))


@pytest.mark.parametrize("centre, expected", [(2.2, 15), (3.3, -16)])
def test_range_ends(monkeypatch, centre, expected):
    code, _ = searched(monkeypatch, linear(centre))
    assert code == expected


def test_missing_trip_fails(monkeypatch):
    with pytest.raises(SystemExit):
        searched(monkeypatch, lambda code: float("nan") if code == 7 else linear(2.60)(code))


# 5 V THRESHOLD

@pytest.mark.parametrize("centre, start, expected", [(4.30, 0, 0), (4.15, 0, 5), (4.45, 3, -5), (4.15, -4, 5)])
def test_5v_code_nearest_the_target(monkeypatch, centre, start, expected):
    trip_of = linear(centre, step=0.0075)
    code, runs = searched(monkeypatch, trip_of, trim.TARGET_5V, trim.STEP_5V, trim.WINDOW_5V, start=start)
    best = min(range(-16, 16), key=lambda candidate: abs(trip_of(candidate) - 4.30))
    assert code == best == expected
    assert runs[0] == start
    assert len(runs) <= 5
