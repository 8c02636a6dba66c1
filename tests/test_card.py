import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import card  # noqa: E402

NETLIST = """\
.subckt part VDD VSS A
XR1 VDD n1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=100.0592  $ upper
X7 n1 A VSS sky130_fd_pr__res_xhigh_po_1p41 l=14.51
XM1 A n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 A VSS VSS sky130_fd_pr__res_high_po W=1.41 L=20
.ends part
"""


def body(text, device):
    line = next(line for line in text.splitlines() if line.startswith(device))
    length = float(card.LENGTH.findall(line)[0][1])
    return length - card.LENGTH_OFFSET


# CARD FACTOR
def test_factor_against_the_card():
    # The card's body at 2000 ohm/sq: 1 - 2.47e-3 (T - 25) + 2.7e-6 (T - 25)^2, against 27 C.
    reference = 1 - 2.47e-3 * 2 + 2.7e-6 * 4
    assert card.factor(-40, 2000) == pytest.approx((1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2) / reference, rel=1e-9)
    assert card.factor(125, 2000) == pytest.approx((1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2) / reference, rel=1e-9)
    assert card.factor(-40, 2000) == pytest.approx(1.178, abs=1e-3)
    assert card.factor(125, 2000) == pytest.approx(0.7839, abs=1e-3)
    assert card.factor(27, 2000) == 1


def test_factor_follows_the_sheet():
    # A higher sheet resistance has the steeper coefficient.
    assert card.factor(125, 2300) < card.factor(125, 2000) < card.factor(125, 1700)
    assert card.factor(-40, 2300) > card.factor(-40, 2000) > card.factor(-40, 1700)


# NETLIST
def test_bodies_scaled_and_nothing_else():
    text, count = card.scaled_netlist(NETLIST, 0.5)
    assert count == 2
    assert body(text, "XR1") == pytest.approx(50.0, rel=1e-6)
    assert body(text, "X7") == pytest.approx(0.5 * (14.51 - card.LENGTH_OFFSET), rel=1e-5)
    assert "W=1.41" in text and "$ upper" in text
    assert "XM1 A n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29" in text
    assert "XR2 A VSS VSS sky130_fd_pr__res_high_po W=1.41 L=20" in text


def test_scale_of_two_doubles_the_body():
    text, count = card.scaled_netlist(NETLIST, 2.0)
    assert body(text, "XR1") == pytest.approx(200.0, rel=1e-6)
    assert body(text, "XR1") != pytest.approx(100.0, rel=0.1)


@pytest.mark.parametrize("netlist", [
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po W=1.41\n",
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po W=1.41 L=abc\n",
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po W=1.41 L=0.05\n",
    "XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n",
    "",
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(ValueError):
        card.scaled_netlist(netlist, 0.9)


# HEADER
def header(folder, files=1, temp=".temp 125\n", corner=".param corner_factor=1\n", line=None):
    parameters = folder / "parameters_res_high.spice"
    parameters.write_text(line or ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + "
                                  "process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n")
    return corner + f".include {parameters}\n" * files + temp


def test_header_read(tmp_path):
    text = header(tmp_path)
    assert card.sheet_resistance(text) == pytest.approx(2300.0)
    assert card.temperature(text) == 125.0
    assert card.sheet_resistance(header(tmp_path, corner=".param corner_factor=0\n")) == pytest.approx(2000.0)


@pytest.mark.parametrize("options", [
    {"files": 0}, {"files": 2}, {"corner": ""},
    {"line": ".param sw_sky130_fd_pr__res_high_po_rs = {319.8}\n"},
])
def test_garbled_header_fails(tmp_path, options):
    with pytest.raises(ValueError):
        card.sheet_resistance(header(tmp_path, **options))


@pytest.mark.parametrize("temp", ["", ".temp 27\n.temp 125\n"])
def test_header_without_one_temperature_fails(tmp_path, temp):
    with pytest.raises(ValueError):
        card.temperature(header(tmp_path, temp=temp))


# BODY COUNTS
def test_counts_by_subcircuit():
    text = NETLIST + ".subckt other A B\nX1 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=9\n.ends\n"
    assert card.body_counts(text) == {"part": 2, "other": 1}


def test_counts_match_the_schematic(tmp_path):
    (tmp_path / "part.spice").write_text(NETLIST)
    extracted = NETLIST.replace("XR1 VDD n1", "X0 VDD n1")
    assert card.check_counts(extracted, tmp_path) == 2


def test_merged_bodies_refused(tmp_path):
    (tmp_path / "part.spice").write_text(NETLIST)
    merged = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X7")) + "\n"
    with pytest.raises(ValueError, match="part holds 1 xhigh_po bodies against 2"):
        card.check_counts(merged, tmp_path)


def test_project_schematics_count_their_own_bodies():
    # Every drawn or schematic cell of the project passes against itself, and the divider and
    # the output stage hold bodies at all.
    for path in (ROOT / "spice").glob("baotrip*.spice"):
        card.check_counts(path.read_text(), ROOT / "spice")
    counts = card.body_counts((ROOT / "spice" / "baotrip_divider.spice").read_text())
    assert counts["baotrip_divider"] > 30
    assert card.body_counts((ROOT / "spice" / "baotrip_output.spice").read_text())["baotrip_output"] >= 5


def test_joined_dummies_not_counted():
    text = NETLIST.replace(".ends part", "X9 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=14.51\n.ends part")
    assert card.body_counts(text) == {"part": 2}
