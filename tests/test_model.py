import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from baotrip.model import SLOPE, Model, ModelError, delta_vbe_ideal, load  # noqa: E402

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
