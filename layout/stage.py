from shapes import *  # noqa: F401,F403


# STAGE
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7
SEGMENT = 14.51        # one xhigh_po segment; R1 is 34 of them and R2 is 5
STAGE_RES_WIDTH = 1.41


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


if __name__ == "__main__":
    write(draw_stage)
