from shapes import *  # noqa: F401,F403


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
    hv_cover(cell, 0, 0, width, height)

    for name, x in (("VBN", vbn_x), ("VBP", vbp_x), ("BIASOK", biasok_x)):
        pin(cell, MET3, x - 0.2, height - 1.0, x + 0.2, height, name)
    pin(cell, MET3, vdd_x - 0.3, vdd_bar[0], vdd_x + 0.3, height, "VDD")
    pin(cell, MET1, width / 2 - 1.0, 0, width / 2 + 1.0, ring, "VSS")
    return cell


if __name__ == "__main__":
    write(draw_bias)
