import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from baotrip.raw import Raw  # noqa: E402

FREQUENCY = np.logspace(-1, 8, 181)
SEGMENT = "sky130_fd_pr__res_xhigh_po W=1.41 L=14.51"
SEGMENT_OHMS = 21481.4


# INTEGRAL

def test_white_density():
    density = np.full_like(FREQUENCY, 4e-12)
    assert noise.integral(FREQUENCY, density, 1.0, 84e3) == pytest.approx(4e-12 * (84e3 - 1), rel=1e-9)


def test_flicker_density():
    density = 3e-9 / FREQUENCY
    assert noise.integral(FREQUENCY, density, 1.0, 1e4) == pytest.approx(3e-9 * math.log(1e4), rel=1e-9)


def test_band_between_points():
    # Ends that fall between sweep points must neither drop nor double a slice.
    density = np.full_like(FREQUENCY, 1.0)
    assert noise.integral(FREQUENCY, density, 1.3, 7.7e4) == pytest.approx(7.7e4 - 1.3, rel=1e-9)
    assert noise.integral(FREQUENCY, density, 1.0, 2e4) < noise.integral(FREQUENCY, density, 1.0, 4e4)


def test_roll_off():
    # A single pole at 70 kHz has a noise bandwidth of pi/2 times its corner.
    frequency = np.logspace(-1, 10, 2201)
    density = 1 / (1 + (frequency / 70e3) ** 2)
    assert noise.integral(frequency, density, 0.1, 1e10) == pytest.approx(math.pi / 2 * 70e3, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.05, 1e5), (1.0, 2e8), (1e5, 1e5), (1e5, 1.0)],
                         ids=["below", "above", "empty", "reversed"])
def test_band_outside_sweep_refused(low, high):
    with pytest.raises(SystemExit):
        noise.integral(FREQUENCY, np.ones_like(FREQUENCY), low, high)


# COMPANIONS

def companion_lines(text, name):
    return [line.split() for line in text.splitlines() if line.split()[0].lower().startswith(name)]


def test_companion_pair():
    text = f"XR1 tap r1 VSS {SEGMENT} $ R1 segment\nXQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    result = noise.companions(text, {noise.key(SEGMENT): SEGMENT_OHMS})
    (resistor,) = companion_lines(result, "rxr1_noise")
    (source,) = companion_lines(result, "gxr1_noise")
    assert resistor[1:3] == ["tap", "r1"] and float(resistor[3]) == pytest.approx(SEGMENT_OHMS, rel=1e-7)
    assert source[1:5] == ["tap", "r1", "tap", "r1"]
    assert float(source[5]) + 1 / float(resistor[3]) == pytest.approx(0, abs=1e-12)
    assert "XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40" in result.splitlines()
    assert len(result.splitlines()) == 4


def test_fixed_width_variant_has_its_own_value():
    text = ("X5 net_1 B VSS sky130_fd_pr__res_xhigh_po_1p41 l=14.51\n"
            "X6 B e8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=19.59\n")
    values = {noise.key("sky130_fd_pr__res_xhigh_po_1p41 l=14.51"): 2e4,
              noise.key("sky130_fd_pr__res_xhigh_po_0p69 l=19.59"): 6e4}
    result = noise.companions(text, values)
    assert float(companion_lines(result, "rx5_noise")[0][3]) == 2e4
    assert float(companion_lines(result, "rx6_noise")[0][3]) == 6e4


def test_geometry_ignores_order_and_case():
    base = noise.key("sky130_fd_pr__res_xhigh_po w=1.41 l=14.51")
    assert noise.key("sky130_fd_pr__res_xhigh_po L=14.51 W=1.41") == base
    assert noise.key("sky130_fd_pr__res_xhigh_po w=1.41 l=14.52") != base
    assert noise.geometries(f"XR1 a b c {SEGMENT}\nXR2 b d c {SEGMENT}\n") == {noise.key(SEGMENT)}


def test_other_resistors_untouched():
    text = "XR1 a b VSS sky130_fd_pr__res_high_po W=1.41 L=14.51\nRload a 0 1.2e6\n"
    assert noise.companions(text, {}) == text


@pytest.mark.parametrize("text", [
    f"XR1 a b VSS {SEGMENT}\n+ mult=2\n",
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po W=1.41 L={length}\n",
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.52\n",
], ids=["continued", "expression", "not measured"])
def test_companion_refused(text):
    with pytest.raises(SystemExit):
        noise.companions(text, {noise.key(SEGMENT): SEGMENT_OHMS})


# SPECTRUM AND OPERATING POINT

def write_spectrum(path, output, referred, points=None):
    rows = list(zip(FREQUENCY, output, referred))
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 3", f"No. Points: {points or len(rows)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tnone", "\t2\tonoise_spectrum\tnone", "Values:"]
    for index, (frequency, out, inp) in enumerate(rows):
        lines += [f" {index}\t{frequency:.17g}", f"\t{inp:.17g}", f"\t{out:.17g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_read(tmp_path):
    output = 1e-10 / FREQUENCY + 1e-12
    referred = output / 100
    frequency, out, inp = noise.spectrum(write_spectrum(tmp_path / "good.raw", output, referred), "good")
    assert np.allclose(frequency, FREQUENCY) and np.allclose(out, output) and np.allclose(inp, referred)


@pytest.mark.parametrize("where, what", [(0, -1e-15), (90, float("nan")), (180, 0.0)],
                         ids=["negative", "nan", "zero"])
def test_spectrum_refused(tmp_path, where, what):
    output = np.full_like(FREQUENCY, 1e-12)
    output[where] = what
    with pytest.raises(SystemExit):
        noise.spectrum(write_spectrum(tmp_path / "bad.raw", output, output / 100), "bad")


def test_truncated_spectrum_refused(tmp_path):
    output = np.full_like(FREQUENCY, 1e-12)
    with pytest.raises(SystemExit):
        noise.spectrum(write_spectrum(tmp_path / "short.raw", output, output, points=200), "short")


def operating(**nodes):
    return Raw("test", "Operating Point", [f"v({name})" for name in nodes],
               {f"v({name})": np.array([voltage]) for name, voltage in nodes.items()})


def test_operating_point_within_supply():
    raw = operating(vdd=2.7, tap=1.03, below=0.16)
    assert noise.checked(raw, 2.7, "good") is raw


@pytest.mark.parametrize("voltage", [-1.4e9, 3.5, -0.6], ids=["far below", "above", "below"])
def test_false_solution_refused(voltage):
    with pytest.raises(SystemExit):
        noise.checked(operating(vdd=2.7, tap=1.03, node=voltage), 2.7, "bad")
