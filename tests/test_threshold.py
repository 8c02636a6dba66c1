import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from baotrip.raw import Raw, RawError, read_raw  # noqa: E402
from baotrip.threshold import (ThresholdError, crossings, edge_count, edge_time, hold_time,  # noqa: E402
                               largest_step, peak, trip, worst)

FALL_TRIP = 2.7000
RISE_TRIP = 2.7500
APEX = 0.9e-3  # s, bottom of the synthetic triangle
TOLERANCE = 1e-4  # V


def made(time, **columns):
    names = ["time"] + list(columns)
    data = {"time": np.asarray(time, dtype=float)}
    data.update({name: np.asarray(values, dtype=float) for name, values in columns.items()})
    return Raw("made", "Transient Analysis", names, data, "made")


def edited(tmp_path, source, old, new, count=1):
    blob = (CASES / source).read_bytes().replace(old, new, count)
    path = tmp_path / source
    path.write_bytes(blob)
    return path


# SYNTHETIC RAMPS

@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("direction, edge, expected",
                         [("falling", "fall", FALL_TRIP), ("rising", "rise", RISE_TRIP)])
def test_ramp_reads_back_trip(kind, direction, edge, expected):
    raw = read_raw(CASES / f"ramp_{kind}.raw")
    assert trip(raw, "v(out)", 1.65, direction=direction, edge=edge) == pytest.approx(
        expected, abs=TOLERANCE)
    assert trip(raw, "v(out)", 1.65, direction=direction) == pytest.approx(
        expected, abs=TOLERANCE)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_scaled_ramp_reads_back_scaled(kind):
    raw = read_raw(CASES / f"ramp_x2_{kind}.raw")
    assert trip(raw, "v(out)", 3.3, edge="fall") == pytest.approx(2 * FALL_TRIP, abs=TOLERANCE)
    assert trip(raw, "v(out)", 3.3, direction="rising", edge="rise") == pytest.approx(
        2 * RISE_TRIP, abs=TOLERANCE)


def test_binary_and_ascii_agree():
    binary = read_raw(CASES / "ramp_binary.raw")
    ascii_ = read_raw(CASES / "ramp_ascii.raw")
    assert binary.variables == ascii_.variables == ["time", "v(vdd)", "v(out)"]
    assert binary.title == "synthetic ramp"
    assert binary.plotname == "Transient Analysis"
    for name in binary.variables:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-14, atol=0)


def test_flat_start_is_skipped():
    raw = read_raw(CASES / "startup.raw")
    assert edge_count(raw, "v(out)", 1.65, stop=0.1e-3) == 1
    assert trip(raw, "v(out)", 1.65, edge="fall") == pytest.approx(FALL_TRIP, abs=TOLERANCE)
    assert trip(raw, "v(out)", 1.65, direction="rising", edge="rise") == pytest.approx(
        RISE_TRIP, abs=TOLERANCE)


def test_chatter_counts_every_edge():
    raw = read_raw(CASES / "chatter.raw")
    assert edge_count(raw, "v(out)", 1.65) == 4
    assert edge_count(raw, "v(out)", 1.65, stop=APEX) == 3
    assert edge_count(raw, "v(out)", 1.65, start=APEX) == 1
    assert trip(raw, "v(out)", 1.65, edge="fall") == pytest.approx(FALL_TRIP, abs=TOLERANCE)
    assert edge_count(read_raw(CASES / "ramp_binary.raw"), "v(out)", 1.65, stop=APEX) == 1


# SWAPPED EDGES

@pytest.mark.parametrize("direction, edge, sense", [("falling", "fall", "rises"),
                                                    ("rising", "rise", "falls")])
def test_swapped_edge_sense_is_caught(direction, edge, sense):
    raw = read_raw(CASES / "swapped.raw")
    with pytest.raises(ThresholdError,
                       match=rf"{sense} through 1.65 while v\(vdd\) is {direction}.*swapped"):
        trip(raw, "v(out)", 1.65, direction=direction, edge=edge)


def test_crossing_on_wrong_supply_direction_is_caught():
    raw = read_raw(CASES / "rising_only.raw")
    with pytest.raises(ThresholdError, match=r"only while v\(vdd\) is rising.*swapped"):
        trip(raw, "v(out)", 1.65)
    assert trip(raw, "v(out)", 1.65, direction="rising") == pytest.approx(
        RISE_TRIP, abs=TOLERANCE)


def test_direction_uses_a_neighbourhood():
    time = np.arange(11.0)
    supply = 3.0 - 0.1 * time
    supply[6] += 0.25  # one-sample bump upward right at the crossing
    output = np.where(time < 5.5, 3.3, 0.0)
    raw = made(time, **{"v(vdd)": supply, "v(out)": output})
    assert trip(raw, "v(out)", 1.65, edge="fall", window=3) == pytest.approx(
        0.5 * (supply[5] + supply[6]))
    with pytest.raises(ThresholdError, match="swapped"):
        trip(raw, "v(out)", 1.65, direction="rising", window=3)


def test_flat_supply_and_missing_output():
    time = np.arange(10.0)
    raw = made(time, **{"v(vdd)": np.full(10, 3.3), "v(out)": np.where(time < 5, 0, 3.3)})
    with pytest.raises(ThresholdError, match=r"v\(vdd\) is flat"):
        trip(raw, "v(out)", 1.65)
    with pytest.raises(ThresholdError, match=r"v\(reset\) is not in"):
        trip(raw, "v(reset)", 1.65)
    with pytest.raises(ThresholdError, match=r"never crosses 5"):
        trip(raw, "v(out)", 5.0)
    with pytest.raises(ThresholdError, match="direction must be"):
        trip(raw, "v(out)", 1.65, direction="down")


def test_crossings_interpolate_and_ignore_touches():
    assert crossings([0, 1, 2, 3], [0, 2, 0, 2], 1) == [(0.5, 1), (1.5, -1), (2.5, 1)]
    assert crossings([0, 1, 2], [0, 1, 0], 1) == []
    assert crossings([0, 1, 2, 3], [0, 1, 1, 2], 1) == [(1.5, 1)]
    assert crossings([0, 1], [1, 1], 1) == []


# WORST-CASE PICKS

def test_largest_step_either_order():
    steps = [0.0, 14e-3, 20e-3, 41e-3]
    assert largest_step(steps) == pytest.approx(21e-3)
    assert largest_step(steps[::-1]) == pytest.approx(21e-3)
    with pytest.raises(ThresholdError, match="two values"):
        largest_step([1.0])


@pytest.mark.parametrize("values, low, high, expected", [
    ([2.66, 2.75], 2.646, 2.754, 2.75),
    ([2.70, 2.65], 2.646, 2.754, 2.65),
    ([2.0, 3.0], 2.5, None, 2.0),
    ([2.0, 3.0], None, 2.5, 3.0),
    ([-0.5, 0.5], -1.0, 1.0, 0.5),
])
def test_worst_either_order(values, low, high, expected):
    assert worst(values, low, high) == expected
    assert worst(values[::-1], low, high) == expected


def test_worst_needs_a_limit():
    with pytest.raises(ThresholdError, match="limit"):
        worst([1.0, 2.0])


@pytest.mark.parametrize("signal", [[0.1, 0.25, 0.05, 0.9], [0.9, 0.05, 0.25, 0.1]])
def test_peak_either_order(signal):
    time = np.arange(4.0)
    supply = [1.6, 2.0, 2.4, 3.3] if signal[0] < 0.5 else [3.3, 2.4, 2.0, 1.6]
    raw = made(time, **{"v(vdd)": supply, "v(reset)": signal})
    assert peak(raw, "v(reset)", low=1.5, high=2.7) == 0.25
    assert peak(raw, "v(reset)") == 0.9
    with pytest.raises(ThresholdError, match="no sample"):
        peak(raw, "v(reset)", low=4.0)


def test_peak_time_window():
    raw = read_raw(CASES / "ramp_binary.raw")
    assert peak(raw, "v(out)", start=0.7e-3, stop=1.1e-3) < 1e-3
    assert peak(raw, "v(vdd)", high=2.5) == pytest.approx(2.5, abs=3e-3)


# BROKEN FILES

@pytest.mark.parametrize("name", ["truncated_binary.raw", "truncated_ascii.raw"])
def test_truncated_file_fails(name):
    with pytest.raises(RawError, match=r"truncated, header promises 1201 points .* holds 1161"):
        read_raw(CASES / name)


def test_missing_file_fails():
    with pytest.raises(RawError, match=r"nothere\.raw: cannot read"):
        read_raw(CASES / "nothere.raw")


def test_garbled_header_fails():
    with pytest.raises(RawError, match=r"garbled\.raw: unknown header line 6: 'No\. Pionts"):
        read_raw(CASES / "garbled.raw")


@pytest.mark.parametrize("old, new, message", [
    (b"Variables:\n\t0\ttime\ttime\n\t1\tv(vdd)\tvoltage\n\t2\tv(out)\tvoltage\n", b"",
     r"no 'Variables:' section"),
    (b"Binary:\n", b"", r"unknown header line"),
    (b"No. Points: 1201", b"No. Points: many", r"'No\. Points:' is not a count"),
    (b"No. Points: 1201\n", b"", r"no 'No\. Points:' line"),
    (b"No. Variables: 3\n", b"", r"no 'No\. Variables:' line"),
    (b"\t2\tv(out)\tvoltage\n", b"", r"bad variable line 2"),
    (b"No. Points: 1201", b"No. Points: -1", r"'No\. Points:' is not a count"),
    (b"Flags: real", b"Flags: reel", r"unsupported flags 'reel'"),
])
def test_damaged_binary_header_fails(tmp_path, old, new, message):
    with pytest.raises(RawError, match=message):
        read_raw(edited(tmp_path, "ramp_binary.raw", old, new))


def test_missing_data_section_fails(tmp_path):
    path = tmp_path / "header.raw"
    path.write_bytes((CASES / "ramp_binary.raw").read_bytes().split(b"Binary:")[0])
    with pytest.raises(RawError, match="no 'Binary:' or 'Values:' section"):
        read_raw(path)


def test_binary_body_must_match_header(tmp_path):
    blob = (CASES / "ramp_binary.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(blob + b"\0" * 24)
    (tmp_path / "partial.raw").write_bytes(blob[:-12])
    with pytest.raises(RawError, match="does not match the header"):
        read_raw(tmp_path / "long.raw")
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "partial.raw")


def test_short_first_plot_is_not_read_into_the_next(tmp_path):
    blob = (CASES / "ramp_binary.raw").read_bytes()
    path = tmp_path / "two.raw"
    path.write_bytes(blob[:-24 * 40] + blob)
    with pytest.raises(RawError, match="does not match the header"):
        read_raw(path)


def test_ascii_point_numbers_checked(tmp_path):
    path = edited(tmp_path, "ramp_ascii.raw", b"\n 7\t", b"\n 8\t")
    with pytest.raises(RawError, match="out of sequence"):
        read_raw(path)


def test_complex_plot(tmp_path):
    head = ("Title: ac\nDate: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(out)\tvoltage\n")
    values = np.array([[10, 0, 1, -0.5], [100, 0, 0.5, -1]], dtype="<f8")
    (tmp_path / "ac.raw").write_bytes((head + "Binary:\n").encode() + values.tobytes())
    body = " 0\t1e1,0\n\t1,-0.5\n\n 1\t1e2,0\n\t0.5,-1\n\n"
    (tmp_path / "ac_ascii.raw").write_text(head + "Values:\n" + body)
    for name in ("ac.raw", "ac_ascii.raw"):
        raw = read_raw(tmp_path / name)
        np.testing.assert_array_equal(raw["v(out)"], [1 - 0.5j, 0.5 - 1j])
        with pytest.raises(ThresholdError, match="complex"):
            trip(raw, "v(out)", 0.7, supply="frequency")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


# NGSPICE OUTPUT

def test_ngspice_binary_plots():
    operating = read_raw(CASES / "rc_binary.raw")
    assert operating.plotname == "Operating Point"
    assert operating.variables == ["v(in)", "v(mid)", "v(out)", "i(v1)"]
    assert operating["v(in)"][0] == pytest.approx(0.5)
    assert operating["v(mid)"][0] == pytest.approx(0.25)
    assert operating["i(v1)"][0] == pytest.approx(-0.25e-3)

    raw = read_raw(CASES / "rc_binary.raw", plot=1)
    assert raw.plotname == "Transient Analysis"
    assert raw.variables == ["time", "v(in)", "v(mid)", "v(out)", "i(v1)"]
    time = raw["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-3)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(raw["v(in)"], np.interp(time, [0, 1e-3, 2e-3], [0.5, 2.5, 2.5]),
                               atol=1e-9)
    np.testing.assert_allclose(raw["v(mid)"], raw["v(in)"] / 2, atol=1e-9)
    current = raw["v(mid)"] / 1e3 + (raw["v(in)"] - raw["v(out)"]) / 1e3
    np.testing.assert_allclose(raw["i(v1)"], -current, atol=1e-9)

    # RC lags the 2 V/ms ramp by 0.2 V, then settles for ten time constants
    assert np.interp(0.9e-3, time, raw["v(out)"]) == pytest.approx(2.1, abs=1e-3)
    assert raw["v(out)"][-1] == pytest.approx(2.5, abs=1e-4)

    with pytest.raises(RawError, match="holds 2 plots"):
        read_raw(CASES / "rc_binary.raw", plot=2)


def test_ngspice_ascii_matches_binary():
    ascii_ = read_raw(CASES / "rc_ascii.raw")
    binary = read_raw(CASES / "rc_binary.raw", plot=1)
    assert ascii_.variables == binary.variables
    for name in binary.variables:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-12, atol=1e-15)


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "baotrip.threshold", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_trip():
    result = run_cli(CASES / "ramp_binary.raw", "v(out)", 1.65, "--name", "vfall")
    assert result.returncode == 0
    assert result.stdout == "vfall = 2.70000\n"
    result = run_cli(CASES / "ramp_x2_ascii.raw", "v(out)", 3.3, "--direction", "rising",
                     "--edge", "rise")
    assert result.stdout == "vtrip = 5.50000\n"


@pytest.mark.parametrize("name, message", [("truncated_binary.raw", "truncated"),
                                           ("swapped.raw", "swapped"),
                                           ("nothere.raw", "cannot read")])
def test_cli_fails_on_bad_input(name, message):
    result = run_cli(CASES / name, "v(out)", 1.65, "--edge", "fall")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# RELATIVE LEVEL AND TIME WINDOW

def test_relative_level_follows_the_supply():
    time = np.linspace(0, 2e-3, 2001)
    vdd = np.where(time < 1e-3, 3.3 - 1e3 * time, 2.3 + 1e3 * (time - 1e-3))
    out = np.where(time < 1e-3, (vdd < 2.7) * vdd, (vdd < 2.75) * vdd)
    raw = made(time, **{"v(vdd)": vdd, "v(out)": out})
    assert trip(raw, "v(out)", 0.5, relative=True, edge="rise") == pytest.approx(2.7, abs=2e-3)
    assert trip(raw, "v(out)", 0.5, direction="rising", relative=True,
                edge="fall") == pytest.approx(2.75, abs=2e-3)
    assert trip(raw, "v(out)", 0.25, relative=True, edge="rise") == pytest.approx(2.7, abs=2e-3)


def test_time_window_picks_the_later_crossing():
    raw = read_raw(CASES / "ramp_binary.raw")
    with pytest.raises(ThresholdError, match="swapped"):
        trip(raw, "v(out)", 1.65, direction="falling", start=APEX)
    with pytest.raises(ThresholdError, match="between"):
        trip(raw, "v(out)", 1.65, start=APEX, stop=APEX + 1e-5)
    assert trip(raw, "v(out)", 1.65, stop=APEX) == pytest.approx(FALL_TRIP, abs=TOLERANCE)
    assert trip(raw, "v(out)", 1.65, direction="rising", start=APEX) == pytest.approx(RISE_TRIP, abs=TOLERANCE)


# GENERATOR

def test_synthetic_cases_regenerate_identically(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.write_synthetic(tmp_path / "first")
    make_cases.write_synthetic(tmp_path / "second")
    written = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert len(written) == 11
    for name in written:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


# EDGE TIMES AND HOLD

def pulse():
    # Low until 1 ms, high until 3 ms, low again, with 20 us edges centred on 1 and 3 ms.
    time = np.linspace(0, 4e-3, 4001)
    out = np.interp(time, [0, 0.99e-3, 1.01e-3, 2.99e-3, 3.01e-3, 4e-3], [0, 0, 3.3, 3.3, 0, 0])
    return made(time, **{"v(vdd)": np.full_like(time, 3.3), "v(out)": out})


def test_edge_time_known_answer_and_sense():
    raw = pulse()
    assert edge_time(raw, "v(out)", 1.65, "rise") == pytest.approx(1e-3, abs=1e-9)
    assert edge_time(raw, "v(out)", 1.65, "fall") == pytest.approx(3e-3, abs=1e-9)
    assert edge_time(raw, "v(out)", 0.5, "rise", relative=True) == pytest.approx(1e-3, abs=1e-9)
    with pytest.raises(ThresholdError, match="no rise"):
        edge_time(raw, "v(out)", 1.65, "rise", start=2e-3)
    with pytest.raises(ThresholdError, match="edge must be"):
        edge_time(raw, "v(out)", 1.65, "up")


def test_hold_time_reads_the_release_and_its_window():
    raw = pulse()
    # 0.3 V is reached 0.3 / 3.3 of the way up the edge.
    assert hold_time(raw, "v(out)", 0.3, 0.5e-3, 4e-3) == (pytest.approx(0.49e-3 + 0.02e-3 * 0.3 / 3.3, abs=1e-9), False)
    assert hold_time(raw, "v(out)", 0.3, 3.5e-3, 4e-3) == (pytest.approx(0.5e-3, abs=1e-8), True)
    assert hold_time(raw, "v(out)", 0.3, 2e-3, 4e-3) == (0.0, False)
    with pytest.raises(ThresholdError, match="outside"):
        hold_time(raw, "v(out)", 0.3, 3.5e-3, 5e-3)
    with pytest.raises(ThresholdError, match="not in"):
        hold_time(raw, "v(missing)", 0.3, 0.5e-3, 4e-3)
