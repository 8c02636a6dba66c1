from shapes import *  # noqa: F401,F403


# OUTPUT STAGE
FILTER_WIDTH = 1.41
FILTER_SEGMENT = 30.735    # seven segments make the 215.14 um of each filter resistor
FILTER_SEGMENTS = 35
FILTER_CAP = 31.0          # XCdg, square
GAP = 0.35                 # diffusion to diffusion between devices of a row
ROW_TAP_SPACE = 0.6        # n diffusion to a substrate tap
GATE_CLEAR = 0.835         # diffusion to the tap bar on a gate contact side
CHANNEL_PITCH = 0.5        # met2 tracks of the channel, as wide as a via
BAR_NETS = {"BELOWH", "SPM", "SNM"}
PORTS = ["SEL5", "VBP", "TAP", "BELOW", "BIASOK", "TM", "RST", "RSTD", "RESETN", "TRIP"]

# Devices from left to right: name, width, strip nets, gate lengths, gate nets and the shift of
# each gate's contact along the row, away from a strip that drops past it. Every gate is
# contacted below the row, every signal strip drops to its track in the channel, strips on
# BAR_NETS are joined above the row, and the rails rise to the tap bar on top.
PMOS = [
    ("XMhip", 1.0, ["VDD", "SEL5B"], [0.5], ["SEL5"], [-0.15]),
    ("XMhe_hu", 1.0, ["VDD", None, "HOLD"], [0.5, 8.0], ["SEL5B", "VBP"], [0, 0]),
    ("XMinh", 4.0, ["VDD", "BELOWH"], [0.5], ["HOLD"], [0]),
    ("XMinp", 1.0, ["BELOWH", "BELOWB"], [1.0], ["BELOW"], [0]),
    ("XMsp2", 1.0, ["SCH", "SPM"], [0.5], ["DG"], [0.15]),
    ("XMsp3_sp1", 1.0, ["VSS", "SPM", "VDD"], [0.5, 0.5], ["SCH", "DG"], [0.15, 0]),
    ("XMrp", 1.0, ["VDD", "REL"], [0.5], ["SCH"], [-0.15]),
    ("XMgp", 2.0, ["VDD", "RST", "VDD"], [0.5, 0.5], ["REL", "BIASOK"], [-0.15, 0.15]),
    ("XMbp", 1.0, ["VDD", "BELOWD"], [0.5], ["BELOWB"], [-0.15]),
    ("XMtp", 2.0, ["VDD", "TRIPB", "VDD"], [0.5, 0.5], ["BELOWD", "TM"], [-0.15, 0.15]),
    ("XMop", 4.0, ["VDD", "TRIP", "VDD"], [0.5, 0.5], ["TRIPB", "TRIPB"], [-0.15, 0.15]),
]
NMOS = [
    ("XMhin", 1.0, ["VSS", "SEL5B"], [0.5], ["SEL5"], [-0.15]),
    ("XMhc", 1.0, ["VSS", "HOLD"], [0.5], ["SEL5B"], [-0.15]),
    ("XMht", 4.0, ["HOLD", "VSS", "HOLD"], [2.0, 2.0], ["TAP", "TAP"], [0, 0]),
    ("XMinn_inl", 1.0, ["VSS", "BELOWB", "VSS"], [1.0, 0.5], ["BELOW", "HOLD"], [0, 0.15]),
    ("XMsn", 1.0, ["VSS", "SNM", "SCH"], [0.5, 0.5], ["DG", "DG"], [0, -0.15]),
    ("XMsn3", 1.0, ["SNM", "VDD"], [0.5], ["SCH"], [-0.15]),
    ("XMrn", 1.0, ["VSS", "REL"], [0.5], ["SCH"], [-0.15]),
    ("XMgn", 2.0, ["RST", None, "VSS"], [0.5, 0.5], ["REL", "BIASOK"], [0.15, 0]),
    ("XMbn", 1.0, ["VSS", "BELOWD"], [0.5], ["BELOWB"], [-0.15]),
    ("XMtn", 2.0, ["TRIPB", None, "VSS"], [0.5, 0.5], ["BELOWD", "TM"], [0.15, 0]),
    ("XMon", 2.0, ["VSS", "TRIP", "VSS"], [0.5, 0.5], ["TRIPB", "TRIPB"], [-0.15, 0.15]),
]
# XModn as three W=2 fingers on RST and XModd as five on RSTD, sharing the RESETN drains
DRIVER = ("XModn_odd", 2.0, ["VSS", "RESETN"] * 4 + ["VSS"], [0.5] * 8, ["RST"] * 3 + ["RSTD"] * 5,
          [-0.15, 0, 0, 0.15, 0, 0, 0, 0])

# Channel tracks from the bottom. DG and BELOWB come up from the filter, so they take the
# two lowest tracks and no device column has to cross their risers. Nets in one entry share a
# track, end to end along the row.
TRACKS = ["DG", "BELOWB", ("VSS", "TAP"), "VDD", "SEL5B", ("HOLD", "RSTD"), ("SCH", "RESETN"), "REL",
          "BELOWD", "TRIPB", "SEL5", "VBP", "BELOW", "BIASOK", "TM", "RST", "TRIP"]


def gate_contact(cell, row, index, shift, via_needed):
    """A gate contacted below the row; returns the foot of its column or None."""
    left, right = row.gates[index]
    if right - left >= 1.0:
        centre = (left + right) / 2
        y = row.contact_row("b")
        if via_needed:
            via(cell, centre, y, LI, MET1)
            return centre, y
        return None
    if via_needed:
        return short_gate(cell, row, index, "b", shift)
    centre = (left + right) / 2
    y = row.contact_row("b")
    box(cell, NPC, left, y - 0.185, right, y + 0.185)
    box(cell, LICON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
    box(cell, LI, centre - 0.165, y - 0.085, centre + 0.165, y + 0.085)
    return None


def device_row(cell, kind, x, y, devices):
    """Devices side by side with their bottoms on y; returns the rows and the channel feet."""
    rail = "VDD" if kind == "p" else "VSS"
    rows, feet, rises = {}, [], []
    for name, width, strips, lengths, gates, shifts in devices:
        sides = ["b" if length >= 1.0 else "" for length in lengths]
        row = mos(cell, kind, x, y, width, lengths, strips, sides)
        rows[name] = row
        for strip_x, net in zip(row.strips, strips):
            if net == rail:
                rises.append(strip_x)
            elif net is not None and net not in BAR_NETS:
                feet.append((net, strip_x, row.bottom))

        # Gates of one net on one device share an li line and one column.
        seen = {}
        for index, (net, shift) in enumerate(zip(gates, shifts)):
            foot = gate_contact(cell, row, index, shift, net not in seen)
            if net in seen:
                contact_y = row.contact_row("b")
                first = sum(row.gates[seen[net]]) / 2
                box(cell, LI, first, contact_y - 0.085, sum(row.gates[index]) / 2, contact_y + 0.085)
            else:
                seen[net] = index
                feet.append((net, foot[0], foot[1]))
        x = row.right + GAP
    return rows, feet, rises


def draw_output(layout):
    cell = layout.create_cell("baotrip_output")
    ring = RING_WIDTH

    # FILTER RESISTOR
    # The five resistors are one serpentine of 35 segments, BELOWB at the top of the first and
    # DG at the bottom of the last. Neighbours are linked by met1 across their heads.
    pitch = FILTER_WIDTH + RES_SPACE
    first_x = ring + RES_SPACE
    poly_bottom = ring + RES_SPACE
    span = FILTER_SEGMENT + 2 * HEAD
    poly_top = poly_bottom + span
    res_right = first_x + FILTER_SEGMENTS * pitch - RES_SPACE
    xres_implant(cell, first_x, poly_bottom, res_right, poly_top)
    heads = [xres(cell, first_x + slot * pitch, poly_bottom, FILTER_WIDTH, FILTER_SEGMENT, implant=False)
             for slot in range(FILTER_SEGMENTS)]
    for slot in range(FILTER_SEGMENTS - 1):
        end = 0 if slot % 2 == 0 else 1
        one, other = heads[slot][end], heads[slot + 1][end]
        box(cell, MET1, one[0], one[1], other[2], one[3])

    def res_centre(slot):
        return first_x + slot * pitch + FILTER_WIDTH / 2

    # CHANNEL
    track_y = {}
    for index, nets in enumerate(TRACKS):
        for net in (nets,) if isinstance(nets, str) else nets:
            track_y[net] = poly_top + 0.4 + index * CHANNEL_PITCH
    feet = []

    # DEVICE ROW
    # PMOS in one n-well with its own ring, NMOS beside it on substrate, and the open-drain
    # pair in a substrate ring of its own at the right end.
    well_left = ring + PTAP_TO_WELL
    nring_bottom = max(track_y.values()) + 0.5
    row_y = nring_bottom + ring + GATE_CLEAR
    p_left = well_left + WELL_OVER + ring + TAP_SPACE
    p_rows, p_feet, p_rises = device_row(cell, "p", p_left, row_y, PMOS)
    feet += p_feet
    p_right = max(row.right for row in p_rows.values())
    p_top = max(row.top for row in p_rows.values())
    box(cell, PSDM, p_left - SELECT, row_y - SELECT, p_right + SELECT, p_top + SELECT)

    nring = (well_left + WELL_OVER, nring_bottom, p_right + TAP_SPACE + ring, p_top + GATE_CLEAR + ring)
    tap(cell, "n", nring[0], nring[1], nring[2], nring[1] + ring, metal=False)
    tap(cell, "n", nring[0], nring[3] - ring, nring[2], nring[3])
    tap(cell, "n", nring[0], nring[1] + ring, nring[0] + ring, nring[3] - ring)
    tap(cell, "n", nring[2] - ring, nring[1] + ring, nring[2], nring[3] - ring)
    well = (well_left, nring[1] - WELL_OVER, nring[2] + WELL_OVER, nring[3] + WELL_OVER)
    box(cell, NWELL, *well)
    for x in p_rises:
        column(cell, x, row_y, nring[3] - ring / 2)

    # VDD reaches XMsn3 from the ring's right side.
    vdd_x = nring[2] - ring / 2
    feet.append(("VDD", vdd_x, nring[1] + ring))

    height = well[3] + PTAP_TO_WELL + ring
    bar_x = well[2] + PTAP_TO_WELL
    # A substrate bar stands between the well and the NMOS, and VSS reaches XMsp3 from it.
    tap(cell, "p", bar_x, row_y - 0.6, bar_x + ring, height - ring)
    feet.append(("VSS", bar_x + ring / 2, row_y - 0.6))

    n_left = bar_x + ring + ROW_TAP_SPACE
    n_rows, n_feet, n_rises = device_row(cell, "n", n_left, row_y, NMOS)
    feet += n_feet
    n_right = max(row.right for row in n_rows.values())
    n_top = max(row.top for row in n_rows.values())
    box(cell, NSDM, n_left - SELECT, row_y - SELECT, n_right + SELECT, n_top + SELECT)
    box(cell, HVNTM, n_left - HVNTM_OVER, row_y - HVNTM_OVER, n_right + HVNTM_OVER, n_top + HVNTM_OVER)
    for x in n_rises:
        column(cell, x, row_y, height - ring / 2)

    # LINKS ABOVE THE ROWS
    # BELOWH joins neighbours within the shorter one. SPM and SNM pass over a strip that
    # drops to the channel, so they run above the W=1 devices.
    one, other = p_rows["XMinh"].strips[1], p_rows["XMinp"].strips[0]
    box(cell, MET1, one - 0.115, row_y + 0.3, other + 0.115, row_y + 0.7)
    for (first, first_index), (second, second_index) in (
            ((p_rows["XMsp2"], 1), (p_rows["XMsp3_sp1"], 1)),
            ((n_rows["XMsn"], 1), (n_rows["XMsn3"], 0))):
        one, other = first.strips[first_index], second.strips[second_index]
        column(cell, one, row_y, row_y + 1.6)
        column(cell, other, row_y, row_y + 1.6)
        box(cell, MET1, one - 0.115, row_y + 1.3, other + 0.115, row_y + 1.6)

    # OPEN-DRAIN DRIVER
    driver_ring_left = n_right + ROW_TAP_SPACE
    driver_left = driver_ring_left + ring + ROW_TAP_SPACE
    driver_rows, driver_feet, driver_rises = device_row(cell, "n", driver_left, row_y, [DRIVER])
    feet += driver_feet
    driver = driver_rows[DRIVER[0]]
    driver_ring = (driver_ring_left, row_y - GATE_CLEAR - ring, driver.right + ROW_TAP_SPACE + ring,
                   driver.top + ROW_TAP_SPACE + ring)
    tap(cell, "p", driver_ring[0], driver_ring[1], driver_ring[2], driver_ring[1] + ring, metal=False)
    tap(cell, "p", driver_ring[0], driver_ring[3] - ring, driver_ring[2], driver_ring[3])
    tap(cell, "p", driver_ring[0], driver_ring[1] + ring, driver_ring[0] + ring, driver_ring[3] - ring)
    tap(cell, "p", driver_ring[2] - ring, driver_ring[1] + ring, driver_ring[2], driver_ring[3] - ring)
    for x in driver_rises:
        column(cell, x, driver.top, driver_ring[3] - ring / 2)
    for x in (driver_ring[0] + 1.0, driver_ring[2] - 1.0):
        column(cell, x, driver_ring[3] - ring / 2, height - ring / 2)

    width = max(res_right + RES_SPACE, driver_ring[2] + 0.9) + ring

    # FILTER ENDS
    # BELOWB rises from the first head on met1. DG leaves the last head on met2 over its own
    # segment, and the capacitor's top plate comes down above the capacitor onto the same
    # track. A foot at None arrives on met2.
    top_head = heads[0][1]
    feet.append(("BELOWB", res_centre(0), top_head[3]))
    bottom_head = heads[-1][0]
    x = res_centre(FILTER_SEGMENTS - 1)
    via_stack(cell, x - 0.3, bottom_head[1] + 0.2, x + 0.3, bottom_head[3] - 0.2, MET1, MET2)
    box(cell, MET2, x - 0.2, bottom_head[1] + 0.2, x + 0.2, track_y["DG"])
    feet.append(("DG", x, None))

    # FILTER CAPACITOR
    # XCdg sits over the resistor on its VSS plate, tied down to the bottom ring.
    cap_x, cap_y = ring + 0.2, ring + 0.5
    plate, top_plate = mim_centred(cell, cap_x, cap_y, FILTER_CAP, FILTER_CAP)
    via_stack(cell, plate[0] + 2.0, 0, plate[0] + 6.0, 0.6, MET1, MET3)
    box(cell, MET3, plate[0] + 2.0, 0, plate[0] + 6.0, plate[1] + 0.6)
    island = (10.0, cap_y + FILTER_CAP + MIM_CLEAR + 0.5)
    box(cell, MET4, island[0] - 0.3, top_plate[3] - 1.0, island[0] + 0.3, island[1] + 0.3)
    via_stack(cell, island[0] - 0.3, island[1] - 0.3, island[0] + 0.3, island[1] + 0.3, MET2, MET4)
    box(cell, MET2, island[0] - 0.2, island[1], island[0] + 0.2, track_y["DG"])
    feet.append(("DG", island[0], None))

    # TRACKS
    spans = {}
    for net, x, y in feet:
        track = track_y[net]
        if y is not None:
            column(cell, x, track, y)
            via(cell, x, track, MET1, MET2)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        y = track_y[net]
        right = width if net in PORTS else high + 0.16
        box(cell, MET2, low - 0.16, y - 0.16, right, y + 0.16)

    # OUTER RING
    # One p+ implant covers the ring and the resistor's own, which stand too close to part.
    guard_ring(cell, "p", 0, 0, width, height)
    box(cell, PSDM, -SELECT, -SELECT, width + SELECT, poly_top + IMPLANT)
    hv_cover(cell, 0, 0, width, height)

    # PORTS
    for net in PORTS:
        y = track_y[net]
        pin(cell, MET2, width - 1.0, y - 0.16, width, y + 0.16, net)
    middle = (nring[0] + nring[2]) / 2
    pin(cell, MET1, middle - 1.0, nring[3] - ring, middle + 1.0, nring[3], "VDD")
    pin(cell, MET1, width / 2 - 1.0, 0, width / 2 + 1.0, ring, "VSS")
    return cell


if __name__ == "__main__":
    write(draw_output)
