from shapes import *  # noqa: F401,F403


# STRING
NARROW, WIDE = 1.41, 5.73
LINE = 0.3             # met3 line from a head down to its track
LINE_IN = 0.3          # line centre from the body edge
CHANNEL_TRACK = 0.4
CHANNEL_PITCH = 0.7

# Width, body length of each piece, and the nodes at its ends. A resistor of several pieces is
# folded into neighbouring segments of the row, with the same total length as the schematic.
RESISTORS = {
    "XRT4": (NARROW, [19.74], "VDD", "NT4"),
    "XRT3": (NARROW, [9.908], "NT4", "NT3"),
    "XRT2": (WIDE, [20.967], "NT3", "NT2"),
    "XRT1A": (NARROW, [9.208], "NT2", "NT1M"),
    "XRT1B": (NARROW, [6.737], "NT1M", "NT1"),
    "XRT0A": (NARROW, [7.973], "NT1", "NT0M"),
    "XRT0B": (NARROW, [6.737], "NT0M", "NT0"),
    "XRTH": (WIDE, [18.365], "NT0", "NTH"),
    "XRH5": (WIDE, [8.75], "NTH", "N5H"),
    "XR5T": (NARROW, [18.525] * 8, "N5H", "N5T"),
    "XRTF": (NARROW, [18.41] * 11 + [18.385], "N5T", "TAP1"),
    "XRUF": (WIDE, [23.28], "TAP1", "N5U"),
    "XRLF": (NARROW, [18.74] * 5 + [18.735], "TAP2", "N5L"),
    "XR5U": (WIDE, [22.75], "N5U", "NU4"),
    "XR5L": (NARROW, [14.125, 14.125, 14.13], "N5L", "NL4"),
    "XRU4": (WIDE, [9.578], "NU4", "NU3"),
    "XRU3A": (WIDE, [13.204], "NU3", "NU3M"),
    "XRU3B": (WIDE, [8.42], "NU3M", "NU2"),
    "XRU2A": (WIDE, [10.813], "NU2", "NU2M"),
    "XRU2B": (WIDE, [8.42], "NU2M", "NU1"),
    "XRU1A": (WIDE, [9.617], "NU1", "NU1M"),
    "XRU1B": (WIDE, [8.42], "NU1M", "NU0"),
    "XRU0A": (WIDE, [9.019], "NU0", "NU0M"),
    "XRU0B": (WIDE, [8.42], "NU0M", "NUH"),
    "XRUH": (WIDE, [8.43], "NUH", "TAP2"),
    "XRLH": (WIDE, [13.835], "NL4", "NLH"),
    "XRL4": (NARROW, [17.446], "NLH", "NL3"),
    "XRL3": (NARROW, [8.741], "NL3", "NL2"),
    "XRL2": (WIDE, [18.487], "NL2", "NL1"),
    "XRL1A": (WIDE, [23.259], "NL1", "NL1M"),
    "XRL1B": (WIDE, [14.094], "NL1M", "NL0"),
    "XRL0A": (WIDE, [18.679], "NL0", "NL0M"),
    "XRL0B": (WIDE, [14.094], "NL0M", "VSS"),
    "XR5S": (WIDE, [20.335], "TAP2", "N5S"),
}

# Rows from left to right, D for a dummy. The segments on TAP1 and TAP2 meet where the rows meet,
# above the tap select. The upper and lower shares of a code bit stand side by side where they
# have one width, and the equal 10 kohm segments of the two LSB pairs are in the middle of their
# group.
NARROW_ROW = ["D", "XR5T", "XRT4", "XRT3", "XRT1A", "XRT1B", "XRT0B", "XRT0A", "XRL4", "XRL3", "XR5L", "XRTF",
              "XRLF", "D"]
WIDE_ROW = ["D", "XRT2", "XRTH", "XRH5", "XRUF", "XR5S", "XRUH", "XRLH", "XR5U", "XRU4", "XRU3A", "XRU3B", "XRU2A",
            "XRU2B", "XRL2", "XRU1A", "XRU1B", "XRL1A", "XRL1B", "XRU0A", "XRU0B", "XRL0A", "XRL0B", "D"]
DUMMY = {NARROW: 19.74, WIDE: 23.28}

# SWITCHES AND DRIVERS
# Name, finger width, fingers, gate length, the two nets of the strips in turn, and the gate.
# Wide switches are split into fingers whose total stays within 0.03% of the schematic's width.
PMOS_SWITCHES = [
    ("XMT4", 10.04, 15, 0.5, "VDD", "NT4", "G4"),
    ("XMT3", 9.41, 8, 0.5, "NT4", "NT3", "G3"),
    ("XMT2", 10.0, 6, 0.5, "NT3", "NT2", "G2"),
    ("XMT1A", 8.0, 2, 0.5, "NT2", "NT1M", "G1"),
    ("XMT1B", 8.0, 2, 0.5, "NT1M", "NT1", "T1B"),
    ("XMT0A", 8.0, 2, 0.5, "NT1", "NT0M", "G0"),
    ("XMT0B", 8.0, 2, 0.5, "NT0M", "NT0", "T0B"),
    ("XMTH", 4.24, 1, 0.5, "NT0", "NTH", "GH"),
    ("XM5HG", 10.0, 1, 0.5, "NTH", "N5H", "GHD"),
    ("XM5T", 10.0, 4, 0.5, "NTH", "N5T", "S5"),
    ("XMS1P", 8.0, 1, 0.5, "TAP1", "TAP", "TMD"),
    ("XMS2P", 8.0, 1, 0.5, "N5S", "TAP", "TMB"),
]
PMOS_DRIVERS = [
    ("XMB0P", 4.0, 1, 0.5, "T0B", "VDD", "TRIM0"),
    ("XMG0P", 2.0, 1, 0.5, "G0", "VDD", "T0B"),
    ("XMB1P", 4.0, 1, 0.5, "T1B", "VDD", "TRIM1"),
    ("XMG1P", 2.0, 1, 0.5, "G1", "VDD", "T1B"),
    ("XMB2P", 4.0, 1, 0.5, "T2B", "VDD", "TRIM2"),
    ("XMG2P", 2.0, 1, 0.5, "G2", "VDD", "T2B"),
    ("XMB3P", 4.0, 1, 0.5, "T3B", "VDD", "TRIM3"),
    ("XMG3P", 2.0, 1, 0.5, "G3", "VDD", "T3B"),
    ("XMG4P", 4.0, 1, 0.5, "G4", "VDD", "TRIM4"),
    ("XMH1P", 1.0, 1, 2.0, "HB", "VDD", "HYST"),
    ("XMH2P", 1.0, 1, 4.0, "GH", "VDD", "HB"),
    ("XMH3P", 1.0, 1, 4.0, "GHD", "VDD", "GH"),
    ("XMM1P", 2.0, 1, 0.5, "TMB", "VDD", "TM"),
    ("XMM2P", 2.0, 1, 0.5, "TMD", "VDD", "TMB"),
    ("XMS5AP", 4.0, 1, 0.5, "S5B", "VDD", "SEL5"),
    ("XMS5BP", 2.0, 1, 0.5, "S5", "VDD", "S5B"),
]
NMOS = [
    ("XMS1N", 4.0, 1, 0.5, "TAP1", "TAP", "TMB"),
    ("XMS2N", 4.0, 1, 0.5, "N5S", "TAP", "TMD"),
    ("XM5S", 10.0, 2, 0.5, "TAP2", "N5S", "S5B"),
    ("XMUH", 0.54, 1, 0.5, "NUH", "TAP2", "GH"),
    ("XM5U", 10.0, 1, 0.5, "N5U", "NU4", "S5"),
    ("XMU4", 10.04, 15, 0.5, "NU4", "NU3", "G4"),
    ("XMU3A", 10.0, 4, 0.5, "NU3", "NU3M", "G3"),
    ("XMU3B", 10.0, 4, 0.5, "NU3M", "NU2", "T3B"),
    ("XMU2A", 10.0, 4, 0.5, "NU2", "NU2M", "G2"),
    ("XMU2B", 10.0, 4, 0.5, "NU2M", "NU1", "T2B"),
    ("XMU1A", 10.0, 4, 0.5, "NU1", "NU1M", "G1"),
    ("XMU1B", 10.0, 4, 0.5, "NU1M", "NU0", "T1B"),
    ("XMU0A", 10.0, 4, 0.5, "NU0", "NU0M", "G0"),
    ("XMU0B", 10.0, 4, 0.5, "NU0M", "NUH", "T0B"),
    ("XM5L", 10.0, 1, 0.5, "N5L", "NL4", "S5"),
    ("XMLH", 4.24, 1, 0.5, "NL4", "NLH", "GH"),
    ("XML4", 9.41, 8, 0.5, "NLH", "NL3", "G4"),
    ("XML3", 9.41, 4, 0.5, "NL3", "NL2", "G3"),
    ("XML2", 8.335, 3, 0.5, "NL2", "NL1", "G2"),
    ("XML1A", 8.0, 1, 0.5, "NL1", "NL1M", "G1"),
    ("XML1B", 8.0, 1, 0.5, "NL1M", "NL0", "T1B"),
    ("XML0A", 8.0, 1, 0.5, "NL0", "NL0M", "G0"),
    ("XML0B", 8.0, 1, 0.5, "NL0M", "VSS", "T0B"),
    ("XMB0N", 1.0, 1, 4.0, "T0B", "VSS", "TRIM0"),
    ("XMG0N", 1.0, 1, 0.5, "G0", "VSS", "T0B"),
    ("XMK0", 0.42, 1, 8.0, "TRIM0", "VSS", "T0B"),
    ("XMB1N", 1.0, 1, 4.0, "T1B", "VSS", "TRIM1"),
    ("XMG1N", 1.0, 1, 0.5, "G1", "VSS", "T1B"),
    ("XMK1", 0.42, 1, 8.0, "TRIM1", "VSS", "T1B"),
    ("XMB2N", 1.0, 1, 4.0, "T2B", "VSS", "TRIM2"),
    ("XMG2N", 1.0, 1, 0.5, "G2", "VSS", "T2B"),
    ("XMK2", 0.42, 1, 8.0, "TRIM2", "VSS", "T2B"),
    ("XMB3N", 1.0, 1, 4.0, "T3B", "VSS", "TRIM3"),
    ("XMG3N", 1.0, 1, 0.5, "G3", "VSS", "T3B"),
    ("XMK3", 0.42, 1, 8.0, "TRIM3", "VSS", "T3B"),
    ("XMG4N", 1.0, 1, 4.0, "G4", "VSS", "TRIM4"),
    ("XMK4", 0.42, 1, 8.0, "TRIM4", "VSS", "G4"),
    ("XMH1N", 1.0, 1, 2.0, "HB", "VSS", "HYST"),
    ("XMH2N", 1.0, 1, 8.0, "GH", "VSS", "HB"),
    ("XMH3N", 1.0, 1, 8.0, "GHD", "VSS", "GH"),
    ("XMM1N", 1.0, 1, 0.5, "TMB", "VSS", "TM"),
    ("XMM2N", 1.0, 1, 0.5, "TMD", "VSS", "TMB"),
    ("XMS5AN", 1.0, 1, 4.0, "S5B", "VSS", "SEL5"),
    ("XMS5BN", 1.0, 1, 0.5, "S5", "VSS", "S5B"),
    ("XMK5", 0.42, 1, 8.0, "SEL5", "VSS", "S5B"),
]
DEVICE_GAP = 1.0       # diffusion to diffusion, room for the gate riser of the left one
GATE_END = 0.3         # gate riser beyond the right end of its diffusion
INNER = 1.0            # ring to the first and last diffusion
BAND_BOTTOM = 0.75     # ring to the bottom of every diffusion
BAND_TOP = 0.8         # tallest diffusion to the ring

# Channel tracks from the bottom up. Nets whose spans along the channel are apart share a track.
TRACKS = [
    ["TRIM4", "NT3"], ["TRIM3", "NT2"], ["TRIM2", "NT0"], ["TRIM1", "NTH"], ["TRIM0", "N5H"], ["HYST", "NU4"],
    ["TM", "NU1"], ["SEL5", "NU1M"], ["HB", "NU0"], ["GHD"], ["GH"], ["TMB"], ["TMD"], ["S5B"], ["S5"], ["T3B"],
    ["T2B"], ["T1B"], ["T0B"], ["G4"], ["G3"], ["G2"], ["G1"], ["G0"], ["TAP", "NL1"], ["TAP1"], ["N5S"],
    ["TAP2"], ["VDD"], ["VSS"], ["NT4", "N5U"], ["NT1M", "NU3"], ["NT1", "NU3M"], ["NT0M", "NU2"],
    ["N5T", "NU2M"], ["N5L", "NL0"], ["NL4", "NL0M"], ["NLH", "NL1M"], ["NL3"], ["NL2"], ["NUH"], ["NU0M"],
]
SHARED_GAP = 1.0       # met2 between two nets on one track
RIGHT_PORTS = ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "HYST", "TM", "SEL5"]
LEFT_PORTS = ["TAP", "VDD", "VSS"]


def segments(row):
    """Slots of a row: width, body length, and the nodes at the bottom and top heads."""
    width = NARROW if row is NARROW_ROW else WIDE
    slots = []
    for name in row:
        if name == "D":
            slots.append((width, DUMMY[width], "VSS", "VSS", True))
            continue
        size, pieces, first, last = RESISTORS[name]
        assert size == width, name
        nodes = [first] + [f"{name}_{index}" for index in range(1, len(pieces))] + [last]
        # Links alternate between the top and the bottom ends, starting at the top.
        for index, length in enumerate(pieces):
            lower, upper = nodes[index], nodes[index + 1]
            if index % 2:
                lower, upper = upper, lower
            slots.append((width, length, lower, upper, False))
    return slots


def internal(node):
    return "_" in node


def place_devices(cell, kind, specs, x, y, ups, drops, supply):
    """A row of devices, left to right from x, each on its own diffusion with its gate riser at its right end."""
    rows = []
    for name, finger, count, length, first, second, gate in specs:
        strips = [first if index % 2 == 0 else second for index in range(count + 1)]
        short = length < 1.0
        row = mos(cell, kind, x, y, finger, [length] * count, strips, [""] * count if short else ["t"] * count)
        contact = row.contact_row("t")
        if short:
            for left, right in row.gates:
                centre = (left + right) / 2
                box(cell, NPC, left, contact - 0.185, right, contact + 0.185)
                box(cell, LICON, centre - 0.085, contact - 0.085, centre + 0.085, contact + 0.085)
        end = row.right + GATE_END
        # The li bar rises 0.08 above the contacts, which li.5 needs on one side as well as along it.
        box(cell, LI, sum(row.gates[0]) / 2 - 0.165, contact - 0.085, end + 0.145, contact + 0.165)
        via(cell, end, contact, LI, MET1)
        ups.append((gate, end, contact))
        for index, net in enumerate(strips):
            if net == supply:
                drops.append((row, index))
            else:
                ups.append((net, row.strips[index], row.top))
        rows.append(row)
        x = row.right + DEVICE_GAP
    return rows


def ring(cell, kind, x1, y1, x2, y2):
    """Tap ring with met1 on its bottom and sides; the top bar is li only, so risers cross it."""
    tap(cell, kind, x1, y1, x2, y1 + RING_WIDTH)
    tap(cell, kind, x1, y2 - RING_WIDTH, x2, y2, metal=False)
    tap(cell, kind, x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH)
    tap(cell, kind, x2 - RING_WIDTH, y1 + RING_WIDTH, x2, y2 - RING_WIDTH)


def draw_divider(layout):
    cell = layout.create_cell("baotrip_divider")
    ups, drops, downs = [], [], []

    # DEVICE BAND
    # The PMOS switches in one n-well with its n-tap ring, every NMOS in one substrate ring
    # beside it, and the PMOS drivers in a second n-well at the end, next to their NMOS halves.
    # Every signal strip and gate rises on met1 into the channel above, and supply strips drop
    # to the ring below.
    tallest = max(spec[1] for spec in PMOS_SWITCHES + PMOS_DRIVERS + NMOS)
    ring_bottom = WELL_OVER
    band_y = ring_bottom + RING_WIDTH + BAND_BOTTOM
    ring_top = band_y + tallest + BAND_TOP + RING_WIDTH
    side_top = ring_top - RING_WIDTH

    def region(kind, specs, left):
        rows = place_devices(cell, kind, specs, left + RING_WIDTH + INNER, band_y, ups, drops,
                             "VDD" if kind == "p" else "VSS")
        right = rows[-1].right + INNER + RING_WIDTH
        ring(cell, "n" if kind == "p" else "p", left, ring_bottom, right, ring_top)
        implant = PSDM if kind == "p" else NSDM
        box(cell, implant, rows[0].left - SELECT, band_y - SELECT, rows[-1].right + SELECT, band_y + tallest + SELECT)
        if kind == "p":
            box(cell, NWELL, left - WELL_OVER, ring_bottom - WELL_OVER, right + WELL_OVER, ring_top + WELL_OVER)
        else:
            box(cell, HVNTM, rows[0].left - HVNTM_OVER, band_y - HVNTM_OVER, rows[-1].right + HVNTM_OVER,
                band_y + tallest + HVNTM_OVER)
        # The supply reaches the channel from the left side bar of the ring.
        ups.append(("VDD" if kind == "p" else "VSS", left + RING_WIDTH / 2, side_top - 0.3))
        return right

    p_right = region("p", PMOS_SWITCHES, WELL_OVER)
    n_right = region("n", NMOS, p_right + WELL_OVER + PTAP_TO_WELL)
    band_right = region("p", PMOS_DRIVERS, n_right + PTAP_TO_WELL + WELL_OVER) + WELL_OVER
    for row, index in drops:
        riser(cell, row, index, ring_bottom + RING_WIDTH / 2)

    # RESISTOR ROWS
    # Every segment has a met3 line from its top head down its body, so all see the same metal
    # above them. Where the head is on a node the line runs on into the channel, as does a second
    # line from the bottom head. Pieces of a folded resistor are joined by met1 across their heads.
    rows = []
    x = 0.0
    for sequence in (NARROW_ROW, WIDE_ROW):
        slots = segments(sequence)
        width = slots[0][0]
        pitch = width + RES_SPACE
        first_x = x + TAP_WIDTH + RES_SPACE
        ring_right = first_x + len(slots) * pitch + TAP_WIDTH
        span = max(slot[1] for slot in slots) + 2 * HEAD
        for index, (_, _, lower, upper, dummy) in enumerate(slots):
            left = first_x + index * pitch
            if not dummy:
                if not internal(lower):
                    downs.append((lower, left + width - LINE_IN))
                if not internal(upper):
                    downs.append((upper, left + LINE_IN))
        downs.append(("VSS", ring_right - TAP_WIDTH / 2))
        rows.append((x, first_x, ring_right, span, slots))
        x = ring_right + 1.0

    # CHANNEL
    # Tracks reach the cell's edge where the net is a port.
    right_edge = max(band_right, rows[-1][2])
    channel_bottom = ring_top + WELL_OVER + 0.6
    track_y = {net: channel_bottom + CHANNEL_TRACK / 2 + index * CHANNEL_PITCH
               for index, nets in enumerate(TRACKS) for net in nets}
    resistor_bottom = channel_bottom + len(TRACKS) * CHANNEL_PITCH + 0.6
    reach = {}
    for net, x, _ in ups:
        reach.setdefault(net, []).append(x)
    for net, x in downs:
        reach.setdefault(net, []).append(x)
    missing = set(reach) ^ set(track_y)
    if missing:
        raise ValueError(f"channel nets differ from the track list: {sorted(missing)}")

    # TAP1 and TAP2 take one span, so both taps see the same wiring.
    taps = reach["TAP1"] + reach["TAP2"]
    spans = {}
    for net, xs in reach.items():
        xs = taps if net in ("TAP1", "TAP2") else xs
        x1, x2 = min(xs) - 0.2, max(xs) + 0.2
        if net in RIGHT_PORTS:
            x2 = right_edge
        if net in LEFT_PORTS:
            x1 = 0.0
        spans[net] = (x1, x2)
    for nets in TRACKS:
        ordered = sorted(nets, key=lambda net: spans[net][0])
        for one, two in zip(ordered, ordered[1:]):
            if spans[two][0] - spans[one][1] < SHARED_GAP:
                raise ValueError(f"{one} and {two} overlap on their shared track")
    for net, (x1, x2) in spans.items():
        y = track_y[net]
        box(cell, MET2, x1, y - CHANNEL_TRACK / 2, x2, y + CHANNEL_TRACK / 2)
        if net in RIGHT_PORTS:
            pin(cell, MET2, x2 - 1.0, y - CHANNEL_TRACK / 2, x2, y + CHANNEL_TRACK / 2, net)
        if net in LEFT_PORTS:
            pin(cell, MET2, x1, y - CHANNEL_TRACK / 2, x1 + 1.0, y + CHANNEL_TRACK / 2, net)
    for net, x, y in ups:
        column(cell, x, y, track_y[net])
        via(cell, x, track_y[net], MET1, MET2)

    # RESISTOR ROWS, DRAWN
    for x, first_x, ring_right, span, slots in rows:
        width = slots[0][0]
        pitch = width + RES_SPACE
        poly_bottom = resistor_bottom + TAP_WIDTH + RES_SPACE
        ring_top_y = poly_bottom + span + RES_SPACE + TAP_WIDTH
        ptap_ring(cell, x, resistor_bottom, ring_right, ring_top_y)
        box(cell, PSDM, x - 0.125, resistor_bottom - 0.125, ring_right + 0.125, ring_top_y + 0.125)
        xres_implant(cell, first_x, poly_bottom, ring_right - TAP_WIDTH - RES_SPACE, poly_bottom + span)
        heads = []
        for index, (_, length, lower, upper, dummy) in enumerate(slots):
            left = first_x + index * pitch
            bottom_head, top_head = xres(cell, left, poly_bottom, width, length, implant=False)
            heads.append((bottom_head, top_head))
            top_y = (top_head[1] + top_head[3]) / 2
            bottom_y = (bottom_head[1] + bottom_head[3]) / 2
            line_x = left + LINE_IN
            via(cell, line_x, top_y, MET1, MET3)
            end = resistor_bottom if dummy or internal(upper) else track_y[upper]
            box(cell, MET3, line_x - LINE / 2, end, line_x + LINE / 2, top_y)
            if not dummy and not internal(lower):
                line_x = left + width - LINE_IN
                via(cell, line_x, bottom_y, MET1, MET3)
                box(cell, MET3, line_x - LINE / 2, track_y[lower], line_x + LINE / 2, bottom_y)

        # Dummies to the ring, folded pieces joined across their heads.
        for slot, ring_x in ((0, x), (len(slots) - 1, ring_right)):
            for head in heads[slot]:
                box(cell, MET1, ring_x, head[1], (head[0] + head[2]) / 2, head[3])
        for index in range(len(slots) - 1):
            for end in (0, 1):
                node = slots[index][2 + end]
                if internal(node) and slots[index + 1][2 + end] == node:
                    one, two = heads[index][end], heads[index + 1][end]
                    box(cell, MET1, one[0], one[1], two[2], one[3])

        # The ring joins VSS from the foot of its right side.
        ring_x = ring_right - TAP_WIDTH / 2
        ring_y = resistor_bottom + TAP_WIDTH + 0.3
        via(cell, ring_x, ring_y, MET1, MET3)
        box(cell, MET3, ring_x - LINE / 2, track_y["VSS"], ring_x + LINE / 2, ring_y)
    for net, x in downs:
        via(cell, x, track_y[net], MET2, MET3)

    top = max(resistor_bottom + TAP_WIDTH + RES_SPACE + span + RES_SPACE + TAP_WIDTH
              for _, _, _, span, _ in rows)
    hv_cover(cell, 0, 0, right_edge, top)
    return cell


if __name__ == "__main__":
    write(draw_divider)
