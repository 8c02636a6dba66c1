"""Drawn core of baotrip: the delta-VBE stage, the bias cell and the comparator, in klayout.db."""

import math
import os
import sys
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


# BLOCKS
BLOCKS = {}


# STAGE
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7
SEGMENT = 14.51        # one xhigh_po segment; R1 is 34 of them and R2 is 5
RES_WIDTH = 1.41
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
    pitch = RES_WIDTH + RES_SPACE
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
        heads.append(xres(cell, x, poly_bottom, RES_WIDTH, SEGMENT, implant=False))

    # Dummy ends go straight to the ring's met1.
    for slot, ring_x in ((0, 0), (len(kinds) - 1, ring_right)):
        for head in heads[slot]:
            box(cell, MET1, ring_x, head[1], (head[0] + head[2]) / 2, head[3])

    def centre(slot):
        return first_x + slot * pitch + RES_WIDTH / 2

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


BLOCKS["baotrip_stage"] = draw_stage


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
