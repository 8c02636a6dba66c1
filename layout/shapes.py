import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS_FOLDER = ROOT / "build" / "gds"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
GRID = 0.005

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)
RPM = (86, 20)
URPM = (79, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
PIN_PURPOSE = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABEL_PURPOSE = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# CUTS
# size, spacing, and the enclosure that the lower and upper layers need on every side
# (the larger of each rule's two enclosures, so a square cut is legal in any direction)
CUTS = {
    LICON: (0.17, 0.17, 0.08, 0.08),
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.065),
    VIA3: (0.20, 0.20, 0.09, 0.065),
}
STACK = [(LI, MCON, MET1), (MET1, VIA, MET2), (MET2, VIA2, MET3), (MET3, VIA3, MET4)]
METALS = [LI, MET1, MET2, MET3, MET4]


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, spec):
    return cell.layout().layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    """A rectangle in um, corners in any order, snapped to the manufacturing grid."""
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    cell.shapes(layer(cell, spec)).insert(db.DBox(left, bottom, right, top))
    return left, bottom, right, top


def cuts(cell, cut, x1, y1, x2, y2):
    """As many cuts as fit inside the given area, centred; returns how many were placed."""
    size, space = CUTS[cut][:2]
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    columns = max(int(math.floor((right - left + space) / (size + space) + 1e-9)), 0)
    rows = max(int(math.floor((top - bottom + space) / (size + space) + 1e-9)), 0)
    start_x = snap((left + right - (columns * size + (columns - 1) * space)) / 2)
    start_y = snap((bottom + top - (rows * size + (rows - 1) * space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * (size + space)
            y = start_y + row * (size + space)
            box(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x1, y1, x2, y2, bottom=LI, top=MET1):
    """Metal from bottom to top over one area, with every cut between them filled in."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for spec in levels:
        box(cell, spec, x1, y1, x2, y2)
    for lower, cut, upper in STACK:
        if lower in levels and upper in levels:
            margin = max(CUTS[cut][2], CUTS[cut][3])
            if not cuts(cell, cut, min(x1, x2) + margin, min(y1, y2) + margin,
                        max(x1, x2) - margin, max(y1, y2) - margin):
                raise ValueError(f"no room for a {cut} cut in {x1}, {y1}, {x2}, {y2}")


def pin(cell, spec, x1, y1, x2, y2, name):
    """A port: drawing, pin purpose and a label on one metal, in the top cell."""
    box(cell, spec, x1, y1, x2, y2)
    box(cell, PIN_PURPOSE[spec], x1, y1, x2, y2)
    text = db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    cell.shapes(layer(cell, LABEL_PURPOSE[spec])).insert(text)


def kit_cell(layout, name):
    """A fixed cell of the kit, read from the kit's GDS at run time and copied into this layout."""
    if name not in kit_cell.cache:
        library = db.Layout()
        library.read(str(KIT_GDS))
        source = library.cell(name)
        if source is None:
            raise LookupError(f"{name} is not in {KIT_GDS}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        kit_cell.cache[name] = target.cell_index()
    return layout.cell(kit_cell.cache[name])


kit_cell.cache = {}


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))


# DEVICES
HEAD = 2.08            # poly beyond the xhigh_po body at each end, as the kit's generator draws it
SLOT = (0.19, 2.0)     # licon slot of a poly resistor head
SLOT_SPACE = 0.52
RES_SPACE = 0.48       # xhigh_po poly to poly, and poly to a substrate tap
IMPLANT = 0.2          # URPM and PSDM beyond the resistor poly
TAP_WIDTH = 0.41       # one licon with 0.12 of tap on each side


def contacts(cell, x1, y1, x2, y2):
    """mcons and met1 over li that is already drawn, such as a kit cell's ring."""
    box(cell, MET1, x1, y1, x2, y2)
    margin = CUTS[MCON][3]
    if not cuts(cell, MCON, min(x1, x2) + margin, min(y1, y2) + margin,
                max(x1, x2) - margin, max(y1, y2) - margin):
        raise ValueError(f"no room for an mcon in {x1}, {y1}, {x2}, {y2}")


def ptap(cell, x1, y1, x2, y2, metal=False, licons=True):
    """Substrate tap with its p+ implant and li, strapped to met1 if asked."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(cell, LI, x1, y1, x2, y2)
    if licons:
        cuts(cell, LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    if metal:
        contacts(cell, x1, y1, x2, y2)


def ptap_ring(cell, x1, y1, x2, y2, width=TAP_WIDTH, metal_sides=("left", "right")):
    """Guard ring of substrate tap whose outer edge is the given box; returns the inner box."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    # Corners belong to the bottom and top bars, so no licon of a side bar comes near them.
    sides = {
        "bottom": (x1, y1, x2, y1 + width, True),
        "top": (x1, y2 - width, x2, y2, True),
        "left": (x1, y1 + width, x1 + width, y2 - width, False),
        "right": (x2 - width, y1 + width, x2, y2 - width, False),
    }
    for name, (left, bottom, right, top, full) in sides.items():
        ptap(cell, left, bottom, right, top, licons=False)
        if full:
            cuts(cell, LICON, left + 0.12, bottom + 0.12, right - 0.12, top - 0.12)
        else:
            cuts(cell, LICON, left + 0.12, bottom + 0.05, right - 0.12, top - 0.05)
        if name in metal_sides:
            contacts(cell, left, bottom, right, top)
    return x1 + width, y1 + width, x2 - width, y2 - width


def xres_implant(cell, x1, y1, x2, y2):
    """URPM and PSDM over xhigh_po poly that spans the given box; neighbours share one cover."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    grow_x = max(IMPLANT, (1.27 - (x2 - x1)) / 2)
    grow_y = max(IMPLANT, (1.27 - (y2 - y1)) / 2)
    for spec in (URPM, PSDM):
        box(cell, spec, x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)


def xres(cell, x, y, width, length, horizontal=False, implant=True):
    """res_xhigh_po of one kit width whose poly starts at (x, y); returns the two met1 terminals.

    The body runs up from y, or right from x when horizontal. Terminals come back as
    (x1, y1, x2, y2) boxes, the one at (x, y) first.
    """
    span = length + 2 * HEAD

    def rect(spec, u1, v1, u2, v2):
        # u across the body, v along it
        if horizontal:
            return box(cell, spec, x + v1, y + u1, x + v2, y + u2)
        return box(cell, spec, x + u1, y + v1, x + u2, y + v2)

    poly = rect(POLY, 0, 0, width, span)
    rect(NPC, -0.095, -0.095, width + 0.095, span + 0.095)
    rect(POLY_RES, 0, HEAD, width, HEAD + length)
    if implant:
        xres_implant(cell, *poly)

    slots = max(int((width - 0.16 + SLOT_SPACE) / (SLOT[0] + SLOT_SPACE) + 1e-9), 1)
    first = (width - slots * SLOT[0] - (slots - 1) * SLOT_SPACE) / 2
    metal_width = max(width - 0.1, 0.14)
    terminals = []
    for start, sign in ((0, 1), (span, -1)):
        inner = start + sign * (HEAD + 0.08)
        rect(LI, 0, start, width, inner)
        slot_end = start + sign * (HEAD - SLOT[1])
        for index in range(slots):
            u = first + index * (SLOT[0] + SLOT_SPACE)
            rect(LICON, u, slot_end, u + SLOT[0], start + sign * HEAD)
        metal = rect(MET1, (width - metal_width) / 2, start + sign * 0.03,
                     (width + metal_width) / 2, start + sign * (HEAD + 0.055))
        # A narrow head keeps only the 0.03 um side enclosure of met1 around its mcons.
        across = max(0.03, min(CUTS[MCON][3], (metal_width - CUTS[MCON][0]) / 2))
        margin_x, margin_y = (CUTS[MCON][3], across) if horizontal else (across, CUTS[MCON][3])
        cuts(cell, MCON, metal[0] + margin_x, metal[1] + margin_y, metal[2] - margin_x, metal[3] - margin_y)
        terminals.append(metal)
    return terminals[0], terminals[1]


# MOS AND TAPS
SOURCE_DRAIN = 0.29    # one licon with 0.06 to the gate on each side
GATE_OVER = 0.485      # poly beyond the diffusion, room for a row of gate contacts
GATE_ROW = 0.32        # centre of that row, 0.235 from the diffusion as HV pdiff needs
SELECT = 0.125         # nsdm or psdm around diffusion and tap
HVNTM_OVER = 0.185
HVI_OVER = 0.18        # HVI beyond every diffusion and tap (diff/tap.22)
RING_WIDTH = 0.29       # one licon with 0.06 of tap on each side
WELL_OVER = 0.33       # n-well beyond HV p+ diffusion and n-tap
ISLAND_GAP = 0.35      # dummy island to the row it ends
TAP_SPACE = 0.4        # diffusion to a tap
PTAP_TO_WELL = 0.5     # keeps a substrate tap 0.76 from the n-taps inside the well


@dataclass
class Row:
    left: float
    right: float
    bottom: float
    top: float
    strips: list           # x centre of each source or drain strip
    gates: list            # (x1, x2) of each gate

    def contact_row(self, side):
        return self.bottom - GATE_ROW if side == "b" else self.top + GATE_ROW

    def poly_edge(self, side):
        return self.bottom - GATE_OVER if side == "b" else self.top + GATE_OVER


def mos(cell, kind, x, y, width, lengths, strips, sides=None):
    """Gates side by side on one diffusion whose lower left corner is (x, y), gate length along x.

    strips names the net of each source or drain strip, None for an inner node of a stack that
    gets no contact. sides gives, for each gate, the sides ('b', 't') with a row of poly contacts.
    """
    sides = sides or ["t"] * len(lengths)
    centres, gates = [], []
    position = x
    for length in lengths:
        centres.append(position + SOURCE_DRAIN / 2)
        position += SOURCE_DRAIN
        gates.append((position, position + length))
        position += length
    centres.append(position + SOURCE_DRAIN / 2)
    row = Row(x, position + SOURCE_DRAIN, y, y + width, centres, gates)

    box(cell, DIFF, row.left, row.bottom, row.right, row.top)
    box(cell, PSDM if kind == "p" else NSDM, row.left - SELECT, row.bottom - SELECT,
        row.right + SELECT, row.top + SELECT)
    if kind == "n":
        box(cell, HVNTM, row.left - HVNTM_OVER, row.bottom - HVNTM_OVER,
            row.right + HVNTM_OVER, row.top + HVNTM_OVER)

    # GATES
    for (left, right), contacted in zip(gates, sides):
        box(cell, POLY, left, row.poly_edge("b"), right, row.poly_edge("t"))
        for side in contacted:
            centre = row.contact_row(side)
            box(cell, NPC, left, centre - 0.185, right, centre + 0.185)
            box(cell, LI, left + 0.12, centre - 0.085, right - 0.12, centre + 0.085)
            cuts(cell, LICON, left + 0.2, centre - 0.085, right - 0.2, centre + 0.085)

    # SOURCES AND DRAINS
    for centre, net in zip(centres, strips):
        if net is None:
            continue
        box(cell, LI, centre - 0.085, row.bottom - 0.02, centre + 0.085, row.top + 0.02)
        cuts(cell, LICON, centre - 0.085, row.bottom + 0.06, centre + 0.085, row.top - 0.06)
        box(cell, MET1, centre - 0.115, row.bottom, centre + 0.115, row.top)
        cuts(cell, MCON, centre - 0.085, row.bottom + 0.06, centre + 0.085, row.top - 0.06)
    return row


def tap(cell, kind, x1, y1, x2, y2, metal=True):
    """A bar of n-tap (kind 'n', inside an n-well) or substrate tap ('p'), with li and met1 along it."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, NSDM if kind == "n" else PSDM, x1 - SELECT, y1 - SELECT, x2 + SELECT, y2 + SELECT)
    box(cell, LI, x1, y1, x2, y2)
    along, across = (0.15, 0.06) if x2 - x1 > y2 - y1 else (0.06, 0.15)
    cuts(cell, LICON, x1 + along, y1 + across, x2 - along, y2 - across)
    if metal:
        box(cell, MET1, x1, y1, x2, y2)
        cuts(cell, MCON, x1 + along, y1 + across, x2 - along, y2 - across)


def guard_ring(cell, kind, x1, y1, x2, y2, width=RING_WIDTH, metal=True):
    """Tap ring whose outer edge is the given box; returns the inner box."""
    tap(cell, kind, x1, y1, x2, y1 + width, metal)
    tap(cell, kind, x1, y2 - width, x2, y2, metal)
    # The side bars stop at the corners, so their end contacts keep clear of the top and bottom rows.
    tap(cell, kind, x1, y1 + width, x1 + width, y2 - width, metal)
    tap(cell, kind, x2 - width, y1 + width, x2, y2 - width, metal)
    return x1 + width, y1 + width, x2 - width, y2 - width


def via(cell, x, y, bottom, top):
    """A square stack of cuts and metal centred on (x, y), from bottom to top."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    size = 0.0
    for lower, cut, upper in STACK:
        if lower in levels and upper in levels:
            size = max(size, CUTS[cut][0] + 2 * max(CUTS[cut][2], CUTS[cut][3]))
    via_stack(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, top)


def island(cell, kind, x, y, width, length, side):
    """A dummy gate on its own diffusion, gate and both strips tied together in li."""
    row = mos(cell, kind, x, y, width, [length], ["dummy", "dummy"], [side])
    for index in (0, 1):
        strap(cell, row, index, side)
    centre = row.contact_row(side)
    box(cell, LI, row.strips[0] - 0.085, centre - 0.085, row.strips[1] + 0.085, centre + 0.085)
    return row


def strap(cell, row, index, side):
    """li from a strip to the gate contact row on one side, to tie a gate to that strip."""
    x = row.strips[index]
    end = row.contact_row(side) + (0.085 if side == "t" else -0.085)
    box(cell, LI, x - 0.085, row.top if side == "t" else row.bottom, x + 0.085, end)


def riser(cell, row, index, y, top=None):
    """met1 from a strip to the height y, with a via up to top there."""
    x = row.strips[index]
    box(cell, MET1, x - 0.115, row.top if y > row.top else row.bottom, x + 0.115, y)
    if top:
        via(cell, x, y, MET1, top)


def gate_riser(cell, row, index, y, top=MET2):
    """A gate brought from its top contact row to met1 and up to the height y."""
    x = sum(row.gates[index]) / 2
    start = row.contact_row("t")
    via(cell, x, start, LI, MET1)
    box(cell, MET1, x - 0.115, start, x + 0.115, y)
    via(cell, x, y, MET1, top)


def bus(cell, y, x1, x2):
    box(cell, MET2, x1, y - 0.16, x2, y + 0.16)


def trunk(cell, x, y1, y2):
    box(cell, MET3, x - 0.2, y1, x + 0.2, y2)


# MIM CAPACITOR
MIM_PLATE = 0.2        # met3 beyond capm, as the kit's generator draws it
MIM_TOP = 0.195        # capm beyond the met4 top plate
MIM_CUT_EDGE = 0.3     # first via3 from the capm edge
MIM_CUT_PITCH = 0.4
MIM_CLEAR = 1.4        # unrelated met3 to capm, over Magic's 1.34


def mim(cell, x, y, width, length, plate=True):
    """cap_mim_m3_1 whose capm has its lower left corner at (x, y); returns the met3 and met4 plates."""
    box(cell, CAPM, x, y, x + width, y + length)
    bottom = (x - MIM_PLATE, y - MIM_PLATE, x + width + MIM_PLATE, y + length + MIM_PLATE)
    if plate:
        box(cell, MET3, *bottom)
    top = box(cell, MET4, x + MIM_TOP, y + MIM_TOP, x + width - MIM_TOP, y + length - MIM_TOP)
    columns = int(round((width - 2 * MIM_CUT_EDGE - 0.2) / MIM_CUT_PITCH)) + 1
    rows = int(round((length - 2 * MIM_CUT_EDGE - 0.2) / MIM_CUT_PITCH)) + 1
    for column in range(columns):
        for row in range(rows):
            left = x + MIM_CUT_EDGE + column * MIM_CUT_PITCH
            bottom_y = y + MIM_CUT_EDGE + row * MIM_CUT_PITCH
            box(cell, VIA3, left, bottom_y, left + 0.2, bottom_y + 0.2)
    return bottom, top


def mim_centred(cell, x, y, width, length, plate=True):
    """cap_mim_m3_1 as mim draws it, with as many via3 as fit, centred on the capm.

    mim rounds its count of cuts, which for a 31 um side puts the last row past the top plate.
    """
    box(cell, CAPM, x, y, x + width, y + length)
    bottom = (x - MIM_PLATE, y - MIM_PLATE, x + width + MIM_PLATE, y + length + MIM_PLATE)
    if plate:
        box(cell, MET3, *bottom)
    top = box(cell, MET4, x + MIM_TOP, y + MIM_TOP, x + width - MIM_TOP, y + length - MIM_TOP)
    columns = int(math.floor((width - 2 * MIM_CUT_EDGE - 0.2) / MIM_CUT_PITCH + 1e-9)) + 1
    rows = int(math.floor((length - 2 * MIM_CUT_EDGE - 0.2) / MIM_CUT_PITCH + 1e-9)) + 1
    start_x = snap(x + (width - (columns - 1) * MIM_CUT_PITCH - 0.2) / 2)
    start_y = snap(y + (length - (rows - 1) * MIM_CUT_PITCH - 0.2) / 2)
    for column in range(columns):
        for row in range(rows):
            left = start_x + column * MIM_CUT_PITCH
            bottom_y = start_y + row * MIM_CUT_PITCH
            box(cell, VIA3, left, bottom_y, left + 0.2, bottom_y + 0.2)
    return bottom, top


# SHORT GATES
def short_gate(cell, row, index, side, shift):
    """Contact for a gate too short for mos's row of licons, with li to met1 beside it.

    The met1 pad sits a little further out than the contact, and moves by shift along the
    row, away from a strip whose met1 passes by.
    """
    left, right = row.gates[index]
    centre = (left + right) / 2
    y = row.contact_row(side)
    pad_y = y + (0.1 if side == "t" else -0.1)
    box(cell, NPC, left, y - 0.185, right, y + 0.185)
    box(cell, LICON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
    box(cell, LI, centre - 0.165, y - 0.085, centre + 0.165, y + 0.085)
    box(cell, LI, min(centre, centre + shift) - 0.085, min(y, pad_y) - 0.085,
        max(centre, centre + shift) + 0.085, max(y, pad_y) + 0.085)
    via(cell, centre + shift, pad_y, LI, MET1)
    return centre + shift, pad_y


def column(cell, x, y1, y2):
    box(cell, MET1, x - 0.115, y1, x + 0.115, y2)


def hv_cover(cell, x1, y1, x2, y2):
    """HVI over a whole block whose outermost diffusion and tap lie on or inside the given box."""
    box(cell, HVI, x1 - HVI_OVER, y1 - HVI_OVER, x2 + HVI_OVER, y2 + HVI_OVER)


# WIRING
TRACK = 0.6            # met2 track width
TRACK_PITCH = 1.0
STUB = 0.8             # met1 riser from a head to its track


# OUTPUT
def write(draw):
    """Draw one block into a fresh layout and write it to build/gds/<cell>.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    kit_cell.cache = {}
    top = draw(layout)
    GDS_FOLDER.mkdir(parents=True, exist_ok=True)
    path = GDS_FOLDER / f"{top.name}.gds"
    layout.write(str(path))
    bounds = top.dbbox()
    print(f"{top.name}: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.area():.0f} um2 -> {path}")
