import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from baotrip.model import SLOPE, Model, ModelError, Timer, delta_vbe_ideal, load  # noqa: E402

# A stage with round numbers: K = (500k + 2 * 200k) / 90k = 10, so the balance at the tap is
# V_BE + 10 dV_BE. The divider ratio is flat in VDD, so the trip is the tap voltage over 0.45.
VBE = 0.65
DELTA_VBE = 0.055
RATIO = 0.45


def parameters(offset=0.0, delay=0.0, ratio_slope=0.0):
    vdd = [2.0, 3.5]
    return {
        "corner": "made",
        "stage": [{"temp": temp, "vbe": VBE, "delta_vbe": DELTA_VBE, "current": 0.5e-6,
                   "r1": 500e3, "r2": 90e3} for temp in (-40, 125)],
        "comparator": [{"temp": temp, "offset": offset} for temp in (-40, 125)],
        "ramp": [{"temp": temp, "delay": delay, "ratio": RATIO} for temp in (-40, 125)],
        "divider": [{"temp": temp, "code": code, "mode": 0, "rth": 200e3, "vdd": vdd,
                     "ratio": [RATIO + ratio_slope * (value - 2.7) for value in vdd]}
                    for temp in (-40, 125) for code in (-16, 0, 15)],
    }


def test_delta_vbe_at_300_kelvin():
    # (kT/q) ln 8 at 300 K is 25.852 mV times 2.0794
    assert delta_vbe_ideal(300 - 273.15) == pytest.approx(0.053757, abs=2e-6)


def test_balance_counts_the_thevenin_resistance_twice():
    model = Model(parameters())
    assert model.gain(27, 200e3) == pytest.approx(10.0)
    assert model.balance(27, 0) == pytest.approx(VBE + 10 * DELTA_VBE)
    assert model.trip(27, 0) == pytest.approx((VBE + 10 * DELTA_VBE) / RATIO, abs=1e-6)


def test_offset_adds_at_the_tap():
    base = Model(parameters()).trip(27, 0)
    shifted = Model(parameters(offset=0.01)).trip(27, 0)
    assert shifted - base == pytest.approx(0.01 / RATIO, abs=1e-6)


def test_ramp_delay_lowers_the_falling_trip():
    base = Model(parameters()).trip(27, 0)
    late = Model(parameters(delay=5e-6)).trip(27, 0)
    assert base - late == pytest.approx(5e-6 * SLOPE, abs=1e-6)


def test_ratio_is_solved_at_the_trip():
    # The flat-ratio trip lies below 2.7 V, where the sloped ratio is lower, so the trip rises.
    flat = Model(parameters()).trip(27, 0)
    sloped = Model(parameters(ratio_slope=0.0045)).trip(27, 0)
    expected = flat * RATIO / (RATIO + 0.0045 * (sloped - 2.7))
    assert sloped == pytest.approx(expected, abs=1e-6)
    assert sloped > flat


def test_temperature_outside_the_sweep_fails():
    with pytest.raises(ModelError, match="outside"):
        Model(parameters()).trip(150, 0)


@pytest.mark.parametrize("table, key", [("stage", "r2"), ("divider", "rth"), ("ramp", "delay")])
def test_missing_parameter_fails(table, key):
    broken = copy.deepcopy(parameters())
    del broken[table][0][key]
    with pytest.raises(ModelError, match=key):
        Model(broken)


def test_garbled_parameter_fails():
    broken = copy.deepcopy(parameters())
    broken["stage"][1]["vbe"] = "0.6x"
    with pytest.raises(ModelError, match="not a number"):
        Model(broken)
    broken["stage"][1]["vbe"] = math.nan
    with pytest.raises(ModelError, match="finite"):
        Model(broken)


def test_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters()))
    assert load(path).trip(27, 0) == pytest.approx((VBE + 10 * DELTA_VBE) / RATIO, abs=1e-6)
    with pytest.raises(ModelError, match="cannot read"):
        load(tmp_path / "missing.json")
    path.write_text(json.dumps(parameters())[:-40])
    with pytest.raises(ModelError, match="not a parameter file"):
        load(path)


# 5 V THRESHOLD
# The same stage with k = 0.28 from 3.6 to 5.0 V, so the 5 V trip is the tap voltage over 0.28.
# Its sweep does not reach 2.70 V, where the 2.70 V mode's search starts.
RATIO_5V = 0.28


def five_volt(offset=0.0, delay=0.0):
    base = parameters()
    return {
        "stage": [{**row, "sel5": 1} for row in base["stage"]],
        "comparator": [{"temp": temp, "sel5": 1, "offset": offset} for temp in (-40, 125)],
        "ramp": [{"temp": temp, "sel5": 1, "delay": delay, "ratio": RATIO_5V} for temp in (-40, 125)],
        "divider": [{"temp": temp, "code": code, "mode": 0, "sel5": 1, "rth": 200e3, "vdd": [3.6, 5.0],
                     "ratio": [RATIO_5V, RATIO_5V]} for temp in (-40, 125) for code in (-16, 0, 15)],
    }


def both_thresholds(**changes):
    table = parameters()
    for name, rows in five_volt(**changes).items():
        table[name] += rows
    return table


def test_five_volt_known_answer():
    model = Model(both_thresholds())
    assert model.trip(27, 0, sel5=1) == pytest.approx((VBE + 10 * DELTA_VBE) / RATIO_5V, abs=1e-6)
    assert model.trip(27, 0) == pytest.approx((VBE + 10 * DELTA_VBE) / RATIO, abs=1e-6)
    assert model.terms(27, 15, sel5=1)["ratio"] == pytest.approx(RATIO_5V)


def test_five_volt_front_end_is_kept_apart():
    # 10 mV of offset and 5 us of delay in the 5 V rows move the 5 V trip alone.
    base = Model(both_thresholds())
    shifted = Model(both_thresholds(offset=0.01, delay=5e-6))
    moved = shifted.trip(27, 0, sel5=1) - base.trip(27, 0, sel5=1)
    assert moved == pytest.approx(0.01 / RATIO_5V - 5e-6 * SLOPE, abs=1e-6)
    assert shifted.trip(27, 0) == pytest.approx(base.trip(27, 0), abs=1e-9)


def test_table_without_five_volt_rows_fails():
    model = Model(parameters())
    with pytest.raises(ModelError, match="SEL5 1"):
        model.trip(27, 0, sel5=1)


@pytest.mark.parametrize("missing", ["stage", "comparator", "ramp", "divider"])
def test_five_volt_trip_needs_every_table(missing):
    table = parameters()
    for name, rows in five_volt().items():
        if name != missing:
            table[name] += rows
    model = Model(table)
    assert model.trip(27, 0) == pytest.approx((VBE + 10 * DELTA_VBE) / RATIO, abs=1e-6)
    with pytest.raises(ModelError, match=f"no {missing} parameters"):
        model.trip(27, 0, sel5=1)


def test_sel5_is_0_or_1():
    broken = both_thresholds()
    broken["ramp"][-1]["sel5"] = 2
    with pytest.raises(ModelError, match="neither 0 nor 1"):
        Model(broken)
    with pytest.raises(ModelError, match="neither 0 nor 1"):
        Model(both_thresholds()).trip(27, 0, sel5=2)


def test_five_volt_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(both_thresholds()))
    assert load(path).trip(-40, -16, sel5=1) == pytest.approx((VBE + 10 * DELTA_VBE) / RATIO_5V, abs=1e-6)


# TIMER
# Round numbers: 0.3 V on 2.5 Mohm is 120 nA, and 300 V/s on 20 pF is 6 nA, so M = 20 and
# M R_T C_T = 20 * 2.5 Mohm * 20 pF = 1 ms, plus 10 us for the comparator.

def timer(**changes):
    values = {"r_threshold": 2.5e6, "c_timing": 20e-12, "v_threshold": 0.3, "slope": 300.0,
              "comparator_delay": 10e-6}
    values.update(changes)
    return values


def test_timer_known_answer():
    model = Timer(timer())
    assert model.i_threshold == pytest.approx(120e-9)
    assert model.i_charge == pytest.approx(6e-9)
    assert model.ratio == pytest.approx(20.0)
    assert model.delay() == pytest.approx(1.01e-3)


@pytest.mark.parametrize("key, value, expected", [("v_threshold", 0.6, 2.01e-3), ("slope", 600.0, 0.51e-3),
                                                  ("comparator_delay", 20e-6, 1.02e-3)])
def test_timer_catches_a_factor_of_two(key, value, expected):
    assert Timer(timer(**{key: value})).delay() == pytest.approx(expected)


def test_timer_delay_is_independent_of_r_and_c_split():
    # R_T and C_T enter M too, so only V_R over the slope counts: t = V_R / (dV_C/dt) + t_cmp.
    assert Timer(timer(r_threshold=5e6, c_timing=10e-12)).delay() == pytest.approx(1.01e-3)


@pytest.mark.parametrize("key, value, message", [("slope", "fast", "not a number"), ("r_threshold", math.nan, "finite"),
                                                 ("c_timing", 0.0, "not positive"), ("v_threshold", -0.3, "not positive")])
def test_timer_garbled_parameter_fails(key, value, message):
    with pytest.raises(ModelError, match=message):
        Timer(timer(**{key: value}))


def test_timer_missing_parameter_fails():
    broken = timer()
    del broken["comparator_delay"]
    with pytest.raises(ModelError, match="comparator_delay"):
        Timer(broken)
    with pytest.raises(ModelError, match="not a table"):
        Timer([0.3, 300.0])
