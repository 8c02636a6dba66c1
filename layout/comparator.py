from shapes import *  # noqa: F401,F403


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
    hv_cover(cell, 0, 0, width, height)

    # PORTS
    for name, x in (("VDD", x_vdd), ("A", x_a), ("VBN", x_vbn), ("B", x_b), ("VBP", x_vbp), ("BELOW", x_below)):
        pin(cell, MET3, x - 0.2, 0, x + 0.2, 1.0, name)
    pin(cell, MET1, centre - 1.0, 0, centre + 1.0, ring, "VSS")
    return cell


if __name__ == "__main__":
    write(draw_comparator)
