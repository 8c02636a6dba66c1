"""Drawn core of baotrip: the delta-VBE stage, the bias cell and the comparator, in klayout.db."""

import math
import os
import sys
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


# STAGE
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7
SEGMENT = 14.51        # one xhigh_po segment; R1 is 34 of them and R2 is 5
STAGE_RES_WIDTH = 1.41
TRACK = 0.6            # met2 track width
TRACK_PITCH = 1.0
STUB = 0.8             # met1 riser from a head to its track


def stage_sequence():
    """Segment kinds from left to right: D dummy, A and B the two R1, R the R2."""
    # The row is mirror-symmetric about its middle R2 segment, so R1A, R1B and R2 share one
    # centroid. A and B alternate so that a gradient across the row cannot split the R1 pair,
    # and the other R2 segments sit every twelfth place to follow the same gradient.
    half = []
    kinds = iter("AB" * 17)
    for position in range(36):
        half.append("R" if position in (12, 24) else next(kinds))
    return ["D"] + half + ["R"] + half[::-1] + ["D"]


def draw_stage(layout):
    cell = layout.create_cell("baotrip_stage")
    pitch = STAGE_RES_WIDTH + RES_SPACE
    kinds = stage_sequence()

    # RESISTOR ROW
    # Four met2 tracks below the row and four above: one for each resistor's links, and one
    # for the terminals (TAP, B and A share the lower one, E8 takes the upper one).
    below = [TRACK_PITCH * index + 0.4 for index in range(4)]
    ring_bottom = below[-1] + TRACK / 2 + 0.6
    poly_bottom = ring_bottom + TAP_WIDTH + RES_SPACE
    span = SEGMENT + 2 * HEAD
    ring_top = poly_bottom + span + RES_SPACE + TAP_WIDTH
    above = [ring_top + 0.6 + TRACK / 2 + TRACK_PITCH * index for index in range(4)]
    track_y = {
        ("bottom", "terminal"): below[0], ("bottom", "R"): below[1],
        ("bottom", "B"): below[2], ("bottom", "A"): below[3],
        ("top", "A"): above[0], ("top", "B"): above[1], ("top", "R"): above[2], ("top", "terminal"): above[3],
    }

    first_x = TAP_WIDTH + RES_SPACE
    row_width = len(kinds) * pitch - RES_SPACE
    ring_right = first_x + row_width + RES_SPACE + TAP_WIDTH
    ptap_ring(cell, 0, ring_bottom, ring_right, ring_top)
    box(cell, PSDM, -0.125, ring_bottom - 0.125, ring_right + 0.125, ring_top + 0.125)
    xres_implant(cell, first_x, poly_bottom, first_x + row_width, poly_bottom + span)

    heads = []
    for slot in range(len(kinds)):
        x = first_x + slot * pitch
        heads.append(xres(cell, x, poly_bottom, STAGE_RES_WIDTH, SEGMENT, implant=False))

    # Dummy ends go straight to the ring's met1.
    for slot, ring_x in ((0, 0), (len(kinds) - 1, ring_right)):
        for head in heads[slot]:
            box(cell, MET1, ring_x, head[1], (head[0] + head[2]) / 2, head[3])

    def centre(slot):
        return first_x + slot * pitch + STAGE_RES_WIDTH / 2

    def riser(slot, end, track):
        """met1 from a head to a track, with the via onto the track."""
        head = heads[slot][0 if end == "bottom" else 1]
        x = centre(slot)
        y = track_y[(end, track)]
        box(cell, MET1, x - STUB / 2, head[1] if end == "top" else head[3], x + STUB / 2, y)
        via_stack(cell, x - STUB / 2, y - TRACK / 2, x + STUB / 2, y + TRACK / 2, MET1, MET2)

    def track(end, name, x1, x2):
        y = track_y[(end, name)]
        return box(cell, MET2, x1, y - TRACK / 2, x2, y + TRACK / 2)

    # SERIES LINKS
    # Each resistor is chained in x order with links on alternate ends, so the links of one
    # resistor never overlap on its own track.
    ends = {}
    for kind in "ABR":
        slots = [slot for slot, other in enumerate(kinds) if other == kind]
        for index in range(len(slots) - 1):
            end = "top" if index % 2 == 0 else "bottom"
            for slot in slots[index:index + 2]:
                riser(slot, end, kind)
            track(end, kind, centre(slots[index]) - STUB / 2, centre(slots[index + 1]) + STUB / 2)
        ends[kind] = slots[0], slots[-1]
    first_a, last_a = ends["A"]
    first_b, last_b = ends["B"]
    first_r, last_r = ends["R"]

    # TERMINALS
    for slot in (first_a, first_b, last_a, last_b, first_r):
        riser(slot, "bottom", "terminal")
    riser(last_r, "top", "terminal")
    tap = track("bottom", "terminal", 0, centre(first_b) + STUB / 2)
    b_track = track("bottom", "terminal", centre(first_r) - STUB / 2, centre(last_b) + STUB / 2)

    # PNP ARRAY
    # Q1 sits in the middle of a 3 x 3 core with the eight Q8 units around it, so both
    # devices share one centroid, and a ring of 16 dummies gives every active unit the
    # same neighbours. The collector rings are the array's substrate taps.
    pnp = kit_cell(layout, PNP)
    array_x = ring_right + 0.6
    array_y = below[0] + TRACK / 2 + 0.6
    roles = {}
    for column in range(5):
        for row in range(5):
            inner = 1 <= column <= 3 and 1 <= row <= 3
            roles[column, row] = "Q1" if (column, row) == (2, 2) else ("Q8" if inner else "dummy")
            place(cell, pnp, array_x + column * PNP_SIZE, array_y + row * PNP_SIZE)

    def unit(column, row, u1, v1, u2, v2):
        """A box in the coordinates of one array unit."""
        x = array_x + column * PNP_SIZE
        y = array_y + row * PNP_SIZE
        return x + u1, y + v1, x + u2, y + v2

    # Abutted units leave 0.26 um between collector taps, under the tap spacing rule, so
    # the gaps are filled and the collectors become one tap grid.
    size = 5 * PNP_SIZE
    for index in range(1, 5):
        middle = index * PNP_SIZE
        ptap(cell, array_x + middle - 0.3, array_y + 0.13, array_x + middle + 0.3, array_y + size - 0.13, licons=False)
        ptap(cell, array_x + 0.13, array_y + middle - 0.3, array_x + size - 0.13, array_y + middle + 0.3, licons=False)

    # Bases to collectors on both sides of every unit.
    for (column, row) in roles:
        box(cell, LI, *unit(column, row, 0.3, 3.0, 1.2, 3.7))
        box(cell, LI, *unit(column, row, 5.5, 3.0, 6.4, 3.7))

    # Dummy emitters to the outer collector ring.
    for (column, row), role in roles.items():
        if role != "dummy":
            continue
        if row == 0:
            strap = (2.85, 0.13, 3.85, 0.625)
            box(cell, MET1, *unit(column, row, 2.85, 0.13, 3.85, 1.9))
        elif row == 4:
            strap = (2.85, 6.075, 3.85, 6.57)
            box(cell, MET1, *unit(column, row, 2.85, 4.8, 3.85, 6.57))
        elif column == 0:
            # the left ring carries its own mcons for VSS
            box(cell, MET1, *unit(column, row, 0.13, 2.85, 1.9, 3.85))
            continue
        else:
            strap = (6.075, 2.85, 6.57, 3.85)
            box(cell, MET1, *unit(column, row, 4.8, 2.85, 6.57, 3.85))
        contacts(cell, *unit(column, row, *strap))

    # E8 is a met2 ring through the eight Q8 emitters.
    pad = (1.825 + 0.2, 1.825 + 0.2, 4.875 - 0.2, 4.875 - 0.2)
    for (column, row), role in roles.items():
        if role == "Q8":
            via_stack(cell, *unit(column, row, *pad), MET1, MET2)
    for index in (1, 3):
        box(cell, MET2, *unit(1, index, 2.6, 2.6, 2 * PNP_SIZE + 4.1, 4.1))
        box(cell, MET2, *unit(index, 1, 2.6, 2.6, 4.1, 2 * PNP_SIZE + 4.1))

    # E8 from the top of R2 over the dummy row to the ring.
    e8_y = track_y[("top", "terminal")]
    track("top", "terminal", centre(last_r) - STUB / 2, unit(1, 3, 0, 0, 4.1, 0)[2])
    box(cell, MET2, *unit(1, 3, 2.6, 2.6, 4.1, e8_y + TRACK / 2 - array_y - 3 * PNP_SIZE))

    # A leaves Q1 on met1 in the channel between columns 2 and 3, below the met2 ring.
    channel = (PNP_SIZE - 0.5, PNP_SIZE + 0.5)
    box(cell, MET1, *unit(2, 2, 4.0, 2.85, channel[1], 3.85))
    a_bottom = below[0] - TRACK / 2
    box(cell, MET1, *unit(2, 2, channel[0], a_bottom - array_y - 2 * PNP_SIZE, channel[1], 3.85))
    a_x = unit(2, 2, channel[0], 0, channel[1], 0)
    via_stack(cell, a_x[0], a_bottom, a_x[2], a_bottom + TRACK, MET1, MET2)
    a_track = track("bottom", "terminal", centre(last_a) - STUB / 2, a_x[2])

    # VSS joins the row's ring to the array's left collector ring.
    left_ring = unit(0, 0, 0.13, 0.13, 0.625, size - 0.13)
    contacts(cell, *left_ring)
    box(cell, MET1, ring_right - TAP_WIDTH, ring_bottom + 1.0, left_ring[2], ring_bottom + 3.0)

    # PORTS
    pin(cell, MET2, tap[0], tap[1], tap[0] + 1.0, tap[3], "TAP")
    middle = (b_track[0] + b_track[2]) / 2
    pin(cell, MET2, middle - 0.5, b_track[1], middle + 0.5, b_track[3], "B")
    pin(cell, MET2, a_track[2] - 1.0, a_track[1], a_track[2], a_track[3], "A")
    pin(cell, MET1, 0, ring_bottom + 1.0, TAP_WIDTH, ring_bottom + 3.0, "VSS")
    return cell


# COMPARATOR
def draw_comparator(layout):
    cell = layout.create_cell("baotrip_comparator")
    ring = RING_WIDTH
    margin = 2 * ring + PTAP_TO_WELL + WELL_OVER + TAP_SPACE

    tail_width, tail_length = 2.0, 10.0
    tail_pitch = tail_length + SOURCE_DRAIN
    tail_island = tail_length + 2 * SOURCE_DRAIN
    tail_row = 8 * tail_pitch + SOURCE_DRAIN
    tail_span = 2 * (tail_island + ISLAND_GAP) + tail_row
    width = 2 * margin + tail_span
    centre = width / 2

    pair_width, pair_length = 7.5, 15.0
    pair_left = centre - (6 * (pair_length + SOURCE_DRAIN) + SOURCE_DRAIN) / 2
    pair_strips = [pair_left + SOURCE_DRAIN / 2 + index * (pair_length + SOURCE_DRAIN) for index in range(7)]
    pair_gates = [pair_left + SOURCE_DRAIN + pair_length / 2 + index * (pair_length + SOURCE_DRAIN) for index in range(6)]
    tail_left = margin + tail_island + ISLAND_GAP
    tail_gates = [tail_left + SOURCE_DRAIN + tail_length / 2 + index * tail_pitch for index in range(8)]

    # TRUNKS
    # Vertical met3 carries every net between the groups, so met2 stays for short runs across rows.
    x_vdd, x_clampg = 3.5, 5.0
    x_a, x_b = pair_gates[1], pair_gates[3]
    x_mirror, x_first = pair_strips[2], pair_strips[4]
    x_tail, x_vbp = tail_gates[1], tail_gates[7]
    x_below = width - 4.0

    # SMALL NMOS
    # Tops line up, so every gate is contacted on one row and the sources on VSS drop to the ring.
    top = ring + 0.6 + 4.0
    xmn6 = mos(cell, "n", x_vdd - SOURCE_DRAIN / 2, top - 1.0, 1.0, [5.0], ["VDD", "first"])
    xmn5 = mos(cell, "n", xmn6.right + 0.8, top - 1.0, 1.0, [5.0], ["clampg", "clampm"])
    xmn4 = mos(cell, "n", xmn5.right + 0.8, top - 1.7, 1.7, [5.0], ["clampm", "VSS"])
    xmn3 = mos(cell, "n", xmn4.right + 0.8, top - 0.85, 0.85, [5.0], ["BELOW", "enable"])
    xmn7 = mos(cell, "n", xmn3.right + 0.8, top - 4.0, 4.0, [1.0], ["enable", "VSS"])
    xmh = mos(cell, "n", xmn7.right + 0.8, top - 1.0, 1.0, [1.0, 9.0], ["first", None, "VSS"], ["t", "t"])
    small = [xmn6, xmn5, xmn4, xmn3, xmn7, xmh]
    lowest = min(row.bottom for row in small)
    box(cell, NSDM, xmn6.left - SELECT, lowest - SELECT, xmh.right + SELECT, top + SELECT)
    box(cell, HVNTM, xmn6.left - HVNTM_OVER, lowest - HVNTM_OVER, xmh.right + HVNTM_OVER, top + HVNTM_OVER)

    gate_row = top + GATE_ROW
    track_first, track_below, track_mirror = top + 1.0, top + 1.5, top + 2.0
    box(cell, LI, xmn6.gates[0][0] + 0.12, gate_row - 0.085, xmn5.gates[0][1] - 0.12, gate_row + 0.085)
    strap(cell, xmn5, 0, "t")
    via(cell, x_clampg, gate_row, LI, MET3)
    strap(cell, xmn5, 1, "t")
    strap(cell, xmn4, 0, "t")
    box(cell, LI, xmn5.strips[1] - 0.085, gate_row - 0.085, xmn4.gates[0][1] - 0.12, gate_row + 0.085)
    box(cell, MET1, xmn3.strips[1], top - 0.35, xmn7.strips[0], top - 0.05)
    for row in (xmn4, xmn7, xmh):
        riser(cell, row, len(row.strips) - 1, ring / 2)
    riser(cell, xmn6, 0, track_first, MET3)
    riser(cell, xmn6, 1, track_first, MET2)
    riser(cell, xmh, 0, track_first, MET2)
    gate_riser(cell, xmn3, 0, track_first)
    riser(cell, xmn3, 0, track_below, MET2)
    gate_riser(cell, xmh, 0, track_below)
    gate_riser(cell, xmn7, 0, track_mirror)
    x_vbn = sum(xmh.gates[1]) / 2
    via(cell, x_vbn, gate_row, LI, MET3)
    bus(cell, track_first, xmn6.strips[1], x_first)
    bus(cell, track_below, xmn3.strips[0], x_below)
    bus(cell, track_mirror, sum(xmn7.gates[0]) / 2, x_mirror)
    for x, y in ((x_first, track_first), (x_below, track_below), (x_mirror, track_mirror)):
        via(cell, x, y, MET2, MET3)

    # NMOS MIRROR
    # XMN1 (A) and XMN2 (B) as two fingers each, crossed over two rows: AB above BA. The
    # rows share their source and their gate row, and VSS dummies end each row.
    mirror_width, mirror_length = 2.0, 20.0
    mirror_island = mirror_length + 2 * SOURCE_DRAIN
    mirror_row = 2 * mirror_length + 3 * SOURCE_DRAIN
    mirror_left = centre - (mirror_row / 2 + ISLAND_GAP + mirror_island)
    lower_y = top + 3.1
    upper_y = lower_y + mirror_width + 2 * GATE_ROW
    active = mirror_left + mirror_island + ISLAND_GAP
    lower = mos(cell, "n", active, lower_y, mirror_width, [mirror_length] * 2, ["first", "VSS", "mirror"], ["t", "t"])
    upper = mos(cell, "n", active, upper_y, mirror_width, [mirror_length] * 2, ["mirror", "VSS", "first"], ["b", "b"])
    islands = []
    for x in (mirror_left, lower.right + ISLAND_GAP):
        islands.append((island(cell, "n", x, lower_y, mirror_width, mirror_length, "b"),
                        island(cell, "n", x, upper_y, mirror_width, mirror_length, "t")))
    mirror_right = lower.right + ISLAND_GAP + mirror_island
    box(cell, NSDM, mirror_left - SELECT, lower_y - SELECT, mirror_right + SELECT, upper.top + SELECT)
    box(cell, HVNTM, mirror_left - HVNTM_OVER, lower_y - HVNTM_OVER, mirror_right + HVNTM_OVER, upper.top + HVNTM_OVER)

    shared_row = upper.contact_row("b")
    box(cell, LI, upper.strips[0] - 0.085, shared_row - 0.085, upper.strips[2] + 0.085, shared_row + 0.085)
    strap(cell, upper, 0, "b")
    strap(cell, lower, 2, "t")
    track_upper = upper.top + 0.95
    separator = upper.top + 1.95
    for below, above in islands:
        for index in (0, 1):
            x = below.strips[index]
            box(cell, MET1, x - 0.115, below.top, x + 0.115, above.bottom)
            riser(cell, above, index, separator + ring / 2)
    box(cell, MET1, lower.strips[1] - 0.115, lower.top, lower.strips[1] + 0.115, upper.bottom)
    riser(cell, upper, 1, separator + ring / 2)
    riser(cell, lower, 0, track_first, MET2)
    riser(cell, upper, 0, track_upper, MET2)
    riser(cell, upper, 2, track_upper, MET2)
    bus(cell, track_upper, upper.strips[0], x_mirror)
    bus(cell, track_upper, x_first, upper.strips[2])
    via(cell, x_mirror, track_upper, MET2, MET3)
    via(cell, x_first, track_upper, MET2, MET3)
    tap(cell, "p", ring, separator, width - ring, separator + ring)

    # INPUT PAIR
    # XMP2 (A) and XMP3 (B) in four fingers each, two rows crossed as AABB over BBAA around
    # shared tail sources. The rows end on a tail strip, so the dummies share it and sit on
    # TAIL, gate and body too. The pair has its own well on TAIL, as its body is tied there.
    tail_well = separator + ring + PTAP_TO_WELL
    tail_ring = tail_well + WELL_OVER
    lower_y = tail_ring + ring + 1.2
    upper_y = lower_y + pair_width + 2 * GATE_OVER + 0.21
    lower = mos(cell, "p", pair_left, lower_y, pair_width, [pair_length] * 6,
                ["tail", "tail", "mirror", "tail", "first", "tail", "tail"], ["b", "t", "t", "b", "b", "b"])
    upper = mos(cell, "p", pair_left, upper_y, pair_width, [pair_length] * 6,
                ["tail", "tail", "first", "tail", "mirror", "tail", "tail"], ["t", "t", "t", "b", "b", "t"])
    tail_ring_top = upper.top + 1.75 + ring
    guard_ring(cell, "n", pair_left - TAP_SPACE - ring, tail_ring, lower.right + TAP_SPACE + ring, tail_ring_top)
    box(cell, NWELL, pair_left - TAP_SPACE - ring - WELL_OVER, tail_well,
        lower.right + TAP_SPACE + ring + WELL_OVER, tail_ring_top + WELL_OVER)

    for row, side in ((lower, "b"), (upper, "t")):
        y = row.contact_row(side)
        for strip, gate in ((0, 0), (6, 5)):
            strap(cell, row, strip, side)
            x1, x2 = sorted((row.strips[strip], sum(row.gates[gate]) / 2))
            box(cell, LI, x1 - 0.085, y - 0.085, x2, y + 0.085)
        for index in (0, 1, 3, 5, 6):
            riser(cell, row, index, tail_ring + ring / 2 if side == "b" else tail_ring_top - ring / 2)
    a_row = upper.contact_row("t")
    box(cell, LI, upper.gates[1][0] + 0.12, a_row - 0.085, upper.gates[2][1] - 0.12, a_row + 0.085)
    via(cell, x_a, a_row, LI, MET3)
    a_row = lower.contact_row("b")
    box(cell, LI, lower.gates[1][0] + 0.12, a_row - 0.085, lower.gates[4][1] - 0.12, a_row + 0.085)
    via(cell, x_a, a_row, LI, MET3)
    box(cell, LI, lower.gates[1][0] + 0.12, lower.contact_row("t") - 0.085,
        lower.gates[4][1] - 0.12, upper.contact_row("b") + 0.085)
    via(cell, x_b, (lower.top + upper.bottom) / 2, LI, MET3)
    for index in (0, 1, 3, 5, 6):
        x = lower.strips[index]
        box(cell, MET1, x - 0.115, lower.top, x + 0.115, upper.bottom)

    # The drains cross over in the top channel: first goes right to its trunk, mirror left.
    track_first_pair, track_mirror_pair = upper.top + 0.75, upper.top + 1.3
    riser(cell, upper, 2, track_first_pair, MET2)
    riser(cell, upper, 4, track_mirror_pair, MET2)
    bus(cell, track_first_pair, x_mirror, x_first)
    bus(cell, track_mirror_pair, x_mirror, x_first)
    via(cell, x_first, track_first_pair, MET2, MET3)
    via(cell, x_mirror, track_mirror_pair, MET2, MET3)
    drop = lower.bottom - 0.75
    riser(cell, lower, 2, drop, MET3)
    riser(cell, lower, 4, drop, MET3)
    trunk(cell, x_first, track_first, track_first_pair)
    trunk(cell, x_mirror, track_mirror, track_mirror_pair)
    trunk(cell, x_a, 0, upper.contact_row("t"))
    trunk(cell, x_b, 0, (lower.top + upper.bottom) / 2)

    # VDD WELL
    separator = tail_ring_top + WELL_OVER + 0.9
    tap(cell, "p", ring, separator, width - ring, separator + ring)
    vdd_well = separator + ring + 0.9
    vdd_ring = vdd_well + WELL_OVER
    rows_y = vdd_ring + ring + 0.6

    # TAIL ARRAY
    # 24 units of VBP: tail T (17), second-stage load O (6) and clamp reference C (1), in three
    # rows of eight. O sits once in each row on a line through the centre. C and one T must stand
    # alone on a drain strip, so the middle row starts and ends with a drain and takes them.
    # The dummies sit on their own diffusion, so no drain is shared with a dummy gate.
    patterns = {
        "bottom": ["VDD", "tail", "VDD", "tail", "VDD", "tail", "VDD", "BELOW", "VDD"],
        "middle": ["clampg", "VDD", "tail", "VDD", "BELOW", "VDD", "tail", "VDD", "tail"],
        "top": ["VDD", "BELOW", "VDD", "tail", "VDD", "tail", "VDD", "tail", "VDD"],
    }
    rows, ends = {}, {}
    y = rows_y
    for name, gap in (("bottom", 0.0), ("middle", 2.35), ("top", 1.2)):
        y += gap
        row = rows[name] = mos(cell, "p", tail_left, y, tail_width, [tail_length] * 8, patterns[name], ["t"] * 8)
        ends[name] = [island(cell, "p", x, y, tail_width, tail_length, "t")
                      for x in (margin, row.right + ISLAND_GAP)]
        box(cell, PSDM, margin - SELECT, y - SELECT, width - margin + SELECT, y + tail_width + SELECT)
        gate_row = row.contact_row("t")
        box(cell, LI, row.gates[0][0] + 0.12, gate_row - 0.085, row.gates[7][1] - 0.12, gate_row + 0.085)
        via(cell, x_vbp, gate_row, LI, MET3)
        y += tail_width
    low, mid, high = rows["bottom"], rows["middle"], rows["top"]

    vdd_bar = mid.top + 0.85
    box(cell, MET1, margin - TAP_SPACE - ring, vdd_bar - 0.15, width - margin + TAP_SPACE + ring, vdd_bar + 0.15)
    tracks = {"tail": low.top + 0.85, "BELOW": low.top + 1.35, "clampg": low.top + 1.85}
    for index, net in enumerate(patterns["bottom"]):
        if net == "VDD":
            riser(cell, low, index, vdd_ring + ring / 2)
        else:
            riser(cell, low, index, tracks[net], MET2)
    for index, net in enumerate(patterns["middle"]):
        if net == "VDD":
            riser(cell, mid, index, vdd_bar)
        else:
            riser(cell, mid, index, tracks[net], MET2)
    for row in ends["bottom"]:
        riser(cell, row, 0, vdd_ring + ring / 2)
        riser(cell, row, 1, vdd_ring + ring / 2)
    for row in ends["middle"] + ends["top"]:
        riser(cell, row, 0, vdd_bar)
        riser(cell, row, 1, vdd_bar)
    top_tracks = {"tail": high.top + 0.85, "BELOW": high.top + 1.35}
    for index, net in enumerate(patterns["top"]):
        if net == "VDD":
            riser(cell, high, index, vdd_bar)
        else:
            riser(cell, high, index, top_tracks[net], MET2)

    # LEAKER
    # Sixteen gates in series, four to a row, turned at the row ends. Neighbouring rows share
    # their gate poly and contact rows, all on VSS.
    leaker_length = 20.0
    leaker_left = centre - (4 * (leaker_length + SOURCE_DRAIN) + SOURCE_DRAIN) / 2
    nets = [["BELOW", "leak4"], ["leak8", "leak4"], ["leak8", "leak12"], ["VDD", "leak12"]]
    sides = ["t", "bt", "bt", "b"]
    leaker = []
    y = high.top + 2.0
    for (start, end), side in zip(nets, sides):
        leaker.append(mos(cell, "p", leaker_left, y, 0.42, [leaker_length] * 4,
                          [start, None, None, None, end], [side] * 4))
        y += 0.42 + 2 * GATE_ROW
    box(cell, PSDM, leaker[0].left - SELECT, leaker[0].bottom - SELECT, leaker[0].right + SELECT, leaker[3].top + SELECT)
    for lower_row, upper_row, index in ((leaker[0], leaker[1], 4), (leaker[1], leaker[2], 0), (leaker[2], leaker[3], 4)):
        x = lower_row.strips[index]
        box(cell, MET1, x - 0.115, lower_row.bottom, x + 0.115, upper_row.top)
    x_vss = leaker[0].right + 0.6
    for row in leaker[:3]:
        gate_row = row.contact_row("t")
        box(cell, LI, row.gates[0][0] + 0.12, gate_row - 0.085, x_vss + 0.085, gate_row + 0.085)
    box(cell, LI, x_vss - 0.085, leaker[0].contact_row("t"), x_vss + 0.085, leaker[2].contact_row("t"))
    via(cell, x_vss, leaker[1].contact_row("t"), LI, MET3)
    riser(cell, leaker[0], 0, top_tracks["BELOW"], MET2)
    vdd_ring_top = leaker[3].top + 0.6 + ring
    riser(cell, leaker[3], 0, vdd_ring_top - ring / 2)

    guard_ring(cell, "n", margin - TAP_SPACE - ring, vdd_ring, width - margin + TAP_SPACE + ring, vdd_ring_top)
    box(cell, NWELL, margin - TAP_SPACE - ring - WELL_OVER, vdd_well,
        width - margin + TAP_SPACE + ring + WELL_OVER, vdd_ring_top + WELL_OVER)

    # BUSES OF THE VDD WELL
    bus(cell, tracks["tail"], low.strips[1], mid.strips[8])
    bus(cell, tracks["BELOW"], mid.strips[4], x_below)
    bus(cell, tracks["clampg"], x_clampg, mid.strips[0])
    bus(cell, top_tracks["tail"], x_tail, high.strips[7])
    bus(cell, top_tracks["BELOW"], leaker[0].strips[0], x_below)
    for x, y in ((x_tail, tracks["tail"]), (x_below, tracks["BELOW"]), (x_clampg, tracks["clampg"]),
                 (x_tail, top_tracks["tail"]), (x_below, top_tracks["BELOW"])):
        via(cell, x, y, MET2, MET3)

    # OUTER RING AND TRUNKS
    height = vdd_ring_top + WELL_OVER + PTAP_TO_WELL + ring
    guard_ring(cell, "p", 0, 0, width, height)
    via(cell, x_tail, tail_ring_top - ring / 2, MET1, MET3)
    via(cell, x_vdd, vdd_ring + ring / 2, MET1, MET3)
    via(cell, x_vss, height - ring / 2, MET1, MET3)
    trunk(cell, x_tail, tail_ring_top - ring / 2, top_tracks["tail"])
    trunk(cell, x_vdd, 0, vdd_ring + ring / 2)
    trunk(cell, x_clampg, top + GATE_ROW, tracks["clampg"])
    trunk(cell, x_below, 0, top_tracks["BELOW"])
    trunk(cell, x_vbp, 0, high.contact_row("t"))
    trunk(cell, x_vss, leaker[1].contact_row("t"), height - ring / 2)
    trunk(cell, x_vbn, 0, top + GATE_ROW)
    box(cell, HVI, 0, 0, width, height)

    # PORTS
    for name, x in (("VDD", x_vdd), ("A", x_a), ("VBN", x_vbn), ("B", x_b), ("VBP", x_vbp), ("BELOW", x_below)):
        pin(cell, MET3, x - 0.2, 0, x + 0.2, 1.0, name)
    pin(cell, MET1, centre - 1.0, 0, centre + 1.0, ring, "VSS")
    return cell


# BIAS CELL
N_WIDTH, N_LENGTH = 8.0, 4.0       # half units, two to a W=16 unit of the loop
P_WIDTH, P_LENGTH = 2.0, 10.0
BIAS_RES_WIDTH = 0.69
RES_SEGMENT = 19.59                # 12 segments make the 235.08 um of each resistor
RES_PITCH = BIAS_RES_WIDTH + RES_SPACE
RES_TRACK = 0.5
RES_RISER = 0.5
VBP_CAP = (29.0, 35.8)             # XC4, W along x and L along y
VBP_CAP_GAP = 1.2                  # resistor poly to capm


def bias_sequence():
    """Resistor segments from left to right: D dummy, A a segment of R1, B one of R2."""
    # ABBA repeated is mirror-symmetric, so R1 and R2 share one centroid.
    return ["D"] + list("ABBA" * 6) + ["D"]


def draw_bias(layout):
    cell = layout.create_cell("baotrip_bias")
    ring = RING_WIDTH

    # NMOS PAIR
    # XMN1 (A) and XMN2 (B) as twenty W=8 halves in two rows of ten. Each row holds one A half
    # with B halves around it, and the upper row is the lower one mirrored, so A and B share
    # the centroid of the array. Strips of the same net then line up across the channel
    # between the rows.
    lower_pieces = [
        ("dummy", None),
        ("B", ["degen", "VBP", "degen", "VBP", "degen"]),
        ("A", ["VSS", "VBN"]),
        ("B", ["VBP", "degen", "VBP", "degen", "VBP", "degen"]),
        ("dummy", None),
    ]
    upper_pieces = [(kind, strips and strips[::-1]) for kind, strips in lower_pieces[::-1]]
    n_left = ring + 0.9
    lower_y = ring + 1.2
    upper_y = lower_y + N_WIDTH + 2.0
    bus_y = {"degen": lower_y + N_WIDTH + 0.6, "VBP": lower_y + N_WIDTH + 1.3}

    rows = {}
    for name, y, side, pieces in (("lower", lower_y, "b", lower_pieces), ("upper", upper_y, "t", upper_pieces)):
        rows[name] = []
        x = n_left
        for kind, strips in pieces:
            if strips is None:
                row = island(cell, "n", x, y, N_WIDTH, N_LENGTH, side)
                strips = ["VSS", "VSS"]
            else:
                gates = len(strips) - 1
                row = mos(cell, "n", x, y, N_WIDTH, [N_LENGTH] * gates, strips, [side] * gates)
            rows[name].append((kind, row, strips))
            x = row.right + ISLAND_GAP
    n_right = x - ISLAND_GAP
    n_top = upper_y + N_WIDTH
    box(cell, NSDM, n_left - SELECT, lower_y - SELECT, n_right + SELECT, n_top + SELECT)
    box(cell, HVNTM, n_left - HVNTM_OVER, lower_y - HVNTM_OVER, n_right + HVNTM_OVER, n_top + HVNTM_OVER)

    # Gates of each row on one li line, tied to the A drain beside it.
    for name, side in (("lower", "b"), ("upper", "t")):
        active = [(kind, row, strips) for kind, row, strips in rows[name] if kind != "dummy"]
        first, last = active[0][1], active[-1][1]
        y = first.contact_row(side)
        box(cell, LI, first.gates[0][0] + 0.12, y - 0.085, last.gates[-1][1] - 0.12, y + 0.085)
        for kind, row, strips in active:
            if kind == "A":
                strap(cell, row, strips.index("VBN"), side)

    # VSS leaves each row outwards, to the ring below or the tap bar above. The other strips
    # meet in the channel, straight across where both rows have one of that net.
    tap_bar = (n_top + GATE_OVER + 0.6, n_top + GATE_OVER + 1.1)
    crossing = {}
    for name in ("lower", "upper"):
        for kind, row, strips in rows[name]:
            for x, net in zip(row.strips, strips):
                if net != "VSS":
                    crossing.setdefault((round(x, 3), net), []).append(name)
                elif name == "lower":
                    column(cell, x, ring / 2, row.bottom)
                else:
                    column(cell, x, row.top, tap_bar[0] + 0.1)
    for (x, net), names in crossing.items():
        if len(names) == 2:
            column(cell, x, lower_y + N_WIDTH, upper_y)
        elif names == ["lower"]:
            column(cell, x, lower_y + N_WIDTH, bus_y[net] + 0.16)
        else:
            column(cell, x, bus_y[net] - 0.16, upper_y)
        if net in bus_y:
            via(cell, x, bus_y[net], MET1, MET2)
    vbn_x = next(x for x, net in crossing if net == "VBN")
    strip_xs = [x for x, net in crossing if net in bus_y]

    # RESISTORS
    # R1 (A) and R2 (B) as twelve segments each, ABBA in one row. Links alternate between the
    # ends. A link between neighbours is a met1 bar across their heads, and the links that
    # jump a pair run on one met2 track at each end.
    kinds = bias_sequence()
    gap_degen = n_right + 1.1
    gap_sdegen = n_right + 2.3
    res_left = n_right + 4.0
    track_sdegen = ring + 0.75
    track_degen = track_sdegen + 0.8
    track_low = track_degen + 0.8
    poly_bottom = track_low + RES_TRACK / 2 + 0.6
    span = RES_SEGMENT + 2 * HEAD
    poly_top = poly_bottom + span
    track_high = poly_top + 0.6 + RES_TRACK / 2
    row_width = len(kinds) * RES_PITCH - RES_SPACE
    res_right = res_left + row_width
    xres_implant(cell, res_left, poly_bottom, res_right, poly_top)
    heads = [xres(cell, res_left + slot * RES_PITCH, poly_bottom, BIAS_RES_WIDTH, RES_SEGMENT, implant=False)
             for slot in range(len(kinds))]

    def centre(slot):
        return res_left + slot * RES_PITCH + BIAS_RES_WIDTH / 2

    def head_riser(slot, end, y):
        head = heads[slot][0 if end == "bottom" else 1]
        x = centre(slot)
        box(cell, MET1, x - RES_RISER / 2, head[1] if end == "top" else head[3], x + RES_RISER / 2, y)

    def head_via(slot, y):
        x = centre(slot)
        via_stack(cell, x - RES_RISER / 2, y - RES_TRACK / 2, x + RES_RISER / 2, y + RES_TRACK / 2, MET1, MET2)

    ends = {}
    for kind in "AB":
        slots = [slot for slot, other in enumerate(kinds) if other == kind]
        for index in range(len(slots) - 1):
            end = "top" if index % 2 == 0 else "bottom"
            first, second = slots[index], slots[index + 1]
            head_one = heads[first][0 if end == "bottom" else 1]
            if second == first + 1:
                box(cell, MET1, head_one[0], head_one[1], heads[second][0 if end == "bottom" else 1][2], head_one[3])
                continue
            y = track_high if end == "top" else track_low
            for slot in (first, second):
                head_riser(slot, end, y + (RES_TRACK / 2 if end == "top" else -RES_TRACK / 2))
                head_via(slot, y)
            box(cell, MET2, centre(first) - RES_RISER / 2, y - RES_TRACK / 2, centre(second) + RES_RISER / 2, y + RES_TRACK / 2)
        ends[kind] = slots[0], slots[-1]

    # Ends on VSS drop to the ring, and the dummies are shorted along their own body.
    for slot in (ends["A"][1], ends["B"][1], 0, len(kinds) - 1):
        head_riser(slot, "bottom", ring / 2)
    for slot in (0, len(kinds) - 1):
        low, high = heads[slot]
        box(cell, MET1, low[0], low[1], low[2], high[3])

    # R1 starts on degen and R2 on sdegen, both at the bottom.
    for slot, y in ((ends["A"][0], track_degen), (ends["B"][0], track_sdegen)):
        head_riser(slot, "bottom", y - RES_TRACK / 2)
        head_via(slot, y)
    box(cell, MET2, gap_degen - 0.25, track_degen - RES_TRACK / 2, centre(ends["A"][0]) + RES_RISER / 2,
        track_degen + RES_TRACK / 2)
    box(cell, MET2, gap_sdegen - 0.25, track_sdegen - RES_TRACK / 2, centre(ends["B"][0]) + RES_RISER / 2,
        track_sdegen + RES_TRACK / 2)

    # degen runs up the gap on met2 to the channel of the pair.
    bus(cell, bus_y["degen"], min(strip_xs), gap_degen + 0.16)
    bus(cell, bus_y["VBP"], min(strip_xs), max(strip_xs))
    box(cell, MET2, gap_degen - 0.16, track_degen, gap_degen + 0.16, bus_y["degen"])

    # TAP BAR
    tap(cell, "p", ring, tap_bar[0], n_right + 0.5, tap_bar[1])

    # SMALL NMOS
    # Bottoms line up above the tap bar, every gate is contacted on top, and the buses of
    # the band run above the tallest of them.
    small_y = tap_bar[1] + 0.6
    xmn6 = mos(cell, "n", n_left + 28.3, small_y, 2.0, [0.5], ["VSS", "BIASOK"], [""])
    xmn45 = mos(cell, "n", xmn6.right + 0.8, small_y, 0.5, [4.0, 10.0], ["start", "VSS", "VBP"], ["t", "t"])
    xmn7 = mos(cell, "n", xmn45.right + 0.65, small_y, 4.0, [1.0], ["VSS", "replica"], ["t"])
    xmn3 = mos(cell, "n", xmn7.right + 0.6, small_y, 4.0, [1.0] * 3, ["sense", "sdegen", "sense", "sdegen"],
               ["t"] * 3)
    small_top = max(row.top for row in (xmn6, xmn45, xmn7, xmn3))
    box(cell, NSDM, xmn6.left - SELECT, small_y - SELECT, xmn3.right + SELECT, small_top + SELECT)
    box(cell, HVNTM, xmn6.left - HVNTM_OVER, small_y - HVNTM_OVER, xmn3.right + HVNTM_OVER,
        small_top + HVNTM_OVER)

    replica_y = small_top + GATE_OVER + 0.65
    sdegen_y = replica_y + 0.6
    biasok_y = sdegen_y + 1.4
    sense_y = biasok_y + 0.6
    start_y = sense_y + 0.6

    for row, index in ((xmn6, 0), (xmn45, 1), (xmn7, 0)):
        column(cell, row.strips[index], tap_bar[1] - 0.1, row.bottom)
    start_gate_x, start_gate_y = short_gate(cell, xmn6, 0, "t", -0.15)
    column(cell, start_gate_x, start_gate_y, start_y)
    via(cell, start_gate_x, start_y, MET1, MET2)
    riser(cell, xmn6, 1, biasok_y, MET2)
    riser(cell, xmn45, 0, start_y, MET2)
    for index, net_y in ((0, sense_y), (1, start_y)):
        x = sum(xmn45.gates[index]) / 2
        y = xmn45.contact_row("t")
        via(cell, x, y, LI, MET1)
        column(cell, x, y, net_y)
        via(cell, x, net_y, MET1, MET2)

    # Gates of XMN7 and XMN3 on one li line, XMN7 as the diode.
    y = xmn7.contact_row("t")
    box(cell, LI, xmn7.gates[0][0] + 0.12, y - 0.085, xmn3.gates[-1][1] - 0.12, y + 0.085)
    strap(cell, xmn7, 1, "t")
    riser(cell, xmn7, 1, replica_y, MET2)
    for index in (0, 2):
        riser(cell, xmn3, index, sense_y, MET2)
    for index in (1, 3):
        riser(cell, xmn3, index, sdegen_y, MET2)
    bus(cell, sdegen_y, xmn3.strips[1], gap_sdegen + 0.2)
    box(cell, MET3, gap_sdegen - 0.2, track_sdegen - 0.3, gap_sdegen + 0.2, sdegen_y + 0.3)
    via(cell, gap_sdegen, track_sdegen, MET2, MET3)
    via(cell, gap_sdegen, sdegen_y, MET2, MET3)

    # PMOS ROW
    # The four VBP units side by side with XMP1 and XMP2 in the middle: XMP3 and XMP1 share a
    # source, XMP2 and XMP7 share the next, and a dummy on VDD ends the row at each side.
    well_bottom = start_y + 0.16 + 0.6
    well_left = ring + PTAP_TO_WELL
    nring_bottom = well_bottom + WELL_OVER
    p_y = nring_bottom + ring + GATE_OVER + 0.35
    p_left = well_left + WELL_OVER + ring + TAP_SPACE
    left_island = island(cell, "p", p_left, p_y, P_WIDTH, P_LENGTH, "t")
    pair_left = mos(cell, "p", left_island.right + ISLAND_GAP, p_y, P_WIDTH, [P_LENGTH] * 2,
                    ["sense", "VDD", "VBN"], ["t", "t"])
    pair_right = mos(cell, "p", pair_left.right + ISLAND_GAP, p_y, P_WIDTH, [P_LENGTH] * 2,
                     ["VBP", "VDD", "replica"], ["t", "t"])
    right_island = island(cell, "p", pair_right.right + ISLAND_GAP, p_y, P_WIDTH, P_LENGTH, "t")
    box(cell, PSDM, p_left - SELECT, p_y - SELECT, right_island.right + SELECT, p_y + P_WIDTH + SELECT)
    y = pair_left.contact_row("t")
    box(cell, LI, pair_left.gates[0][0] + 0.12, y - 0.085, pair_right.gates[-1][1] - 0.12, y + 0.085)
    strap(cell, pair_right, 0, "t")

    # XMP4 and XMP6 at the end of the row, contacted from below so their gates meet the buses.
    low_y = p_y + 0.5
    xmp4 = mos(cell, "p", right_island.right + 0.8, low_y, 2.0, [0.5], ["start", "VDD"], [""])
    xmp6 = mos(cell, "p", xmp4.right + 0.8, low_y, 0.5, [2.0], ["BIASOK", "VDD"], ["b"])
    box(cell, PSDM, xmp4.left - SELECT, low_y - SELECT, xmp6.right + SELECT, low_y + 2.0 + SELECT)

    vdd_bottom = max(pair_left.poly_edge("t"), xmp4.poly_edge("t")) + 0.5
    vdd_bar = (vdd_bottom, vdd_bottom + 0.6)
    well_right = xmp6.right + TAP_SPACE + ring + WELL_OVER
    nring = (well_left + WELL_OVER, nring_bottom, well_right - WELL_OVER, vdd_bar[1])
    tap(cell, "n", nring[0], nring[1], nring[2], nring[1] + ring, metal=False)
    tap(cell, "n", nring[0], vdd_bar[0], nring[2], vdd_bar[1])
    tap(cell, "n", nring[0], nring[1] + ring, nring[0] + ring, vdd_bar[0])
    tap(cell, "n", nring[2] - ring, nring[1] + ring, nring[2], vdd_bar[0])
    well_top = vdd_bar[1] + WELL_OVER
    box(cell, NWELL, well_left, well_bottom, well_right, well_top)

    for row in (left_island, right_island):
        for index in (0, 1):
            riser(cell, row, index, vdd_bar[0] + 0.1)
    for row in (pair_left, pair_right):
        riser(cell, row, 1, vdd_bar[0] + 0.1)
    riser(cell, xmp4, 1, vdd_bar[0] + 0.1)
    riser(cell, xmp6, 1, vdd_bar[0] + 0.1)

    jog_y = (nring_bottom + ring + p_y) / 2
    vbp_x = xmn45.strips[2]
    riser(cell, pair_left, 0, sense_y, MET2)
    riser(cell, pair_left, 2, jog_y, MET2)
    riser(cell, pair_right, 0, jog_y, MET2)
    riser(cell, pair_right, 2, replica_y, MET2)
    bus(cell, jog_y, vbn_x, pair_left.strips[2])
    bus(cell, jog_y, pair_right.strips[0], vbp_x)
    bus(cell, replica_y, xmn7.strips[1], pair_right.strips[2])

    sense_gate_x, sense_gate_y = short_gate(cell, xmp4, 0, "b", 0.15)
    column(cell, sense_gate_x, sense_y, sense_gate_y)
    via(cell, sense_gate_x, sense_y, MET1, MET2)
    riser(cell, xmp4, 0, start_y, MET2)
    riser(cell, xmp6, 0, biasok_y, MET2)
    start_gate_end = sum(xmp6.gates[0]) / 2
    via(cell, start_gate_end, xmp6.contact_row("b"), LI, MET1)
    column(cell, start_gate_end, start_y, xmp6.contact_row("b"))
    via(cell, start_gate_end, start_y, MET1, MET2)

    # CAPACITORS
    # XC1 and XC3 share a bottom plate on VSS, tied down to the tap bar. The plate of XC2 is
    # start, and a finger of it climbs to the start bus. Top plates leave on met4 and come down
    # onto met3 only where that is clear of every capm.
    cap_y = tap_bar[1] + 0.6
    xc1_x = ring + 1.4
    xc3_x = xc1_x + 6.0 + 0.84
    plate, xc1_top = mim(cell, xc1_x, cap_y, 6.0, 6.0, plate=False)
    box(cell, MET3, plate[0], tap_bar[0], xc3_x + 4.0 + MIM_PLATE, plate[3])
    via_stack(cell, plate[0] + 0.3, tap_bar[0], xc3_x + 4.0, tap_bar[1], MET1, MET3)
    _, xc3_top = mim(cell, xc3_x, cap_y, 4.0, 4.0, plate=False)
    xc2_x = xc3_x + 4.0 + MIM_CLEAR + MIM_PLATE
    xc2_plate, xc2_top = mim(cell, xc2_x, cap_y, 4.0, 4.0)
    finger = (xc2_plate[2] - 0.6, xc2_plate[3], xc2_plate[2], start_y + 0.3)
    box(cell, MET3, *finger)
    via(cell, finger[0] + 0.3, start_y, MET2, MET3)

    sense_island = (xc1_x + 3.0, sense_y)
    box(cell, MET4, xc1_top[0], xc1_top[1], xc1_top[2], sense_y + 0.3)
    box(cell, MET3, sense_island[0] - 0.3, sense_y - 0.3, sense_island[0] + 0.3, sense_y + 0.3)
    via(cell, sense_island[0], sense_y, MET3, MET4)
    via(cell, sense_island[0], sense_y, MET2, MET3)

    biasok_x = xc3_x + 2.0
    box(cell, MET4, xc3_top[0], xc3_top[1], xc3_top[2], biasok_y + 0.3)
    via(cell, biasok_x, biasok_y, MET3, MET4)
    via(cell, biasok_x, biasok_y, MET2, MET3)

    # BUSES OF THE BAND
    bus(cell, biasok_y, biasok_x, xmp6.strips[0])
    bus(cell, sense_y, sense_island[0], sense_gate_x)
    bus(cell, start_y, finger[0], start_gate_end)

    # VBP CAPACITOR
    # XC4 stands on bare field beside the resistor row and takes the cell's whole height. Its
    # bottom plate reaches the end of the VDD bar on met3, and its top plate runs on met4 to
    # the VBP trunk.
    height = well_top + PTAP_TO_WELL + ring
    xc4_width, xc4_length = VBP_CAP
    xc4_x = res_right + VBP_CAP_GAP
    xc4_y = (height - xc4_length) / 2
    if xc4_y < ring + 0.5:
        raise ValueError(f"XC4 is {xc4_length} um long, more than the bias cell's height allows")
    xc4_plate, xc4_top = mim(cell, xc4_x, xc4_y, xc4_width, xc4_length)
    vdd_end = nring[2] - 0.7
    via_stack(cell, vdd_end, vdd_bar[0], vdd_end + 0.6, vdd_bar[1], MET1, MET3)
    box(cell, MET3, vdd_end, vdd_bar[0], xc4_plate[0] + 1.0, vdd_bar[1])
    vbp_cap_y = (jog_y + height) / 2
    via(cell, vbp_x, vbp_cap_y, MET3, MET4)
    box(cell, MET4, vbp_x - 0.3, vbp_cap_y - 0.3, xc4_top[0] + 1.0, vbp_cap_y + 0.3)

    # OUTER RING, TRUNKS AND PORTS
    width = xc4_x + xc4_width + 0.5 + ring
    guard_ring(cell, "p", 0, 0, width, height)
    via(cell, vbn_x, n_top + 0.45, MET1, MET3)
    column(cell, vbn_x, n_top, n_top + 0.45)
    trunk(cell, vbn_x, n_top + 0.25, height)
    via(cell, vbn_x, jog_y, MET2, MET3)
    via(cell, vbp_x, bus_y["VBP"], MET2, MET3)
    via(cell, vbp_x, xmn45.top + 0.45, MET1, MET3)
    column(cell, vbp_x, xmn45.top, xmn45.top + 0.45)
    trunk(cell, vbp_x, bus_y["VBP"] - 0.2, height)
    via(cell, vbp_x, jog_y, MET2, MET3)
    trunk(cell, biasok_x, biasok_y - 0.3, height)

    vdd_x = xc2_x + 2.0
    box(cell, MET4, xc2_top[0], xc2_top[1], xc2_top[2], vdd_bar[1])
    via_stack(cell, vdd_x - 0.3, vdd_bar[0], vdd_x + 0.3, vdd_bar[1], MET1, MET4)
    box(cell, HVI, 0, 0, width, height)

    for name, x in (("VBN", vbn_x), ("VBP", vbp_x), ("BIASOK", biasok_x)):
        pin(cell, MET3, x - 0.2, height - 1.0, x + 0.2, height, name)
    pin(cell, MET3, vdd_x - 0.3, vdd_bar[0], vdd_x + 0.3, height, "VDD")
    pin(cell, MET1, width / 2 - 1.0, 0, width / 2 + 1.0, ring, "VSS")
    return cell


# BLOCKS
BLOCKS = {"baotrip_stage": draw_stage, "baotrip_bias": draw_bias, "baotrip_comparator": draw_comparator}


def write(name):
    layout = db.Layout()
    layout.dbu = 0.001
    kit_cell.cache = {}
    top = BLOCKS[name](layout)
    GDS_FOLDER.mkdir(parents=True, exist_ok=True)
    path = GDS_FOLDER / f"{name}.gds"
    layout.write(str(path))
    bounds = top.dbbox()
    print(f"{name}: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.area():.0f} um2 -> {path}")


if __name__ == "__main__":
    names = sys.argv[1:] or list(BLOCKS)
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        sys.exit(f"error: no drawing for {', '.join(unknown)}")
    for name in names:
        write(name)
