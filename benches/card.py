"""The xhigh_po body's temperature coefficient from the kit's model card, restored by body length.

ngspice simulates the xhigh_po body as a behavioural resistor and drops the card's tc1 and
tc2, so the body reads the same at every temperature. The body resistance goes as the
effective length (l less 0.0592 um) over the width, so scaling that length by the card's
factor at the run's temperature, relative to the trim temperature, puts the coefficient back.
"""

import os
import re
from pathlib import Path

from bench import FOLDER, ROOT, fail

LENGTH_OFFSET = 0.0592   # um, drawn less effective length of the body
TC2 = 2.7e-6             # 1/K2, body
TNOM = 25.0              # C, the card's reference
REFERENCE = 27.0         # C, trim temperature

DEVICE = re.compile(r"sky130_fd_pr__res_xhigh_po\w*", re.I)
LENGTH = re.compile(r"(?<![\w.])(l\s*=\s*)([^\s$;]+)", re.I)
SHEET = re.compile(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([-\d.eE+]+)\s*\+\s*corner_factor\s*\*\s*([-\d.eE+]+)\s*\}")
CORNER_FACTOR = re.compile(r"(?m)^\.param\s+corner_factor\s*=\s*([-\d.eE+]+)")
RESISTOR_PARAMETERS = re.compile(r"(?m)^\.include\s+(\S*parameters_res_\w+\.spice)\s*$")
TEMPERATURE = re.compile(r"(?m)^\.temp\s+(\S+)")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def body_tc1(sheet):
    """The card's first-order body coefficient, which depends on the sheet resistance."""
    return -1.47e-3 - 5e-7 * sheet


def factor(temp, sheet, reference=REFERENCE):
    """Body resistance at temp against that at the reference temperature, by the card."""
    def card(at):
        delta = at - TNOM
        return 1 + body_tc1(sheet) * delta + TC2 * delta * delta

    return card(temp) / card(reference)


def sheet_resistance(header):
    """The corner's xhigh_po sheet resistance, from the parameter file that the header includes."""
    files = RESISTOR_PARAMETERS.findall(header)
    corner = CORNER_FACTOR.findall(header)
    if len(files) != 1 or len(corner) != 1:
        raise ValueError("the header must include one resistor parameter file and set corner_factor once")
    found = SHEET.findall(Path(files[0]).read_text())
    if len(found) != 1:
        raise ValueError(f"no single xhigh_po sheet resistance in {files[0]}")
    base, spread = (float(value) for value in found[0])
    return base + float(corner[0]) * spread


def temperature(header):
    found = TEMPERATURE.findall(header)
    if len(found) != 1:
        raise ValueError("the header has no single .temp line")
    return float(found[0])


def scaled_netlist(text, scale):
    """The netlist with every xhigh_po body length scaled, and the number of devices scaled."""
    count = 0
    lines = []
    for line in text.splitlines():
        if line.lstrip()[:1] in ("x", "X") and DEVICE.search(line):
            matches = LENGTH.findall(line)
            if len(matches) != 1:
                raise ValueError(f"no single length on an xhigh_po line: {line.strip()}")
            try:
                length = float(matches[0][1])
            except ValueError:
                raise ValueError(f"length is not a number on an xhigh_po line: {line.strip()}") from None
            if length <= LENGTH_OFFSET:
                raise ValueError(f"length is not above the body offset: {line.strip()}")
            new = LENGTH_OFFSET + scale * (length - LENGTH_OFFSET)
            line = LENGTH.sub(lambda match: f"{match.group(1)}{new:.9g}", line)
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("the netlist holds no xhigh_po device")
    return "\n".join(lines) + "\n", count


def body_counts(text):
    """xhigh_po bodies in each subcircuit of a netlist, less the dummies whose ends are joined."""
    counts, current = {}, None
    for line in text.splitlines():
        opened = SUBCIRCUIT.match(line)
        if opened:
            current = opened.group(1).lower()
            counts[current] = 0
        elif ENDS.match(line):
            current = None
        elif current and line.lstrip()[:1] in ("x", "X") and DEVICE.search(line):
            nodes = line.split()[1:3]
            counts[current] += nodes[0].lower() != nodes[1].lower()
    return counts


def check_counts(text, folder=ROOT / "spice"):
    """Refuse a netlist whose cells hold other numbers of xhigh_po bodies than their schematics.

    An extracted cell whose bodies were merged or split would be scaled by another sum of
    lengths, so its card-restored figures would not be those of the schematic's design."""
    total = 0
    for cell, count in body_counts(text).items():
        schematic = folder / f"{cell}.spice"
        if not schematic.exists():
            continue
        expected = body_counts(schematic.read_text()).get(cell, 0)
        if count != expected:
            raise ValueError(f"{cell} holds {count} xhigh_po bodies against {expected} in {schematic.name}")
        total += count
    return total


def restored(name, header_path=None):
    """Write the run's netlist with the card's coefficient restored for the header's corner and temperature.

    The header is the run's own unless another is given, as in run_deck."""
    try:
        header = Path(header_path or os.environ["SIGNOFF_HEADER"]).read_text()
        scale = factor(temperature(header), sheet_resistance(header))
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        active = check_counts(netlist)
        text, count = scaled_netlist(netlist, scale)
    except (KeyError, OSError, ValueError) as error:
        fail(f"card coefficient not restored: {error}")
    path = FOLDER / f"{name}.spice"
    path.write_text(text)
    print(f"# card coefficient restored: {count} xhigh_po bodies scaled by {scale:.5f}, "
          f"{active} of them between two nets, as many as in the schematics")
    return str(path)
