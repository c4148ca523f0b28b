"""xk_xorxnor2_kn17_1 layout"""

import math

from xorkit.layout import CellBuilder, CheckedMetal2, PlaceGrid, main, stack_finger_widths

NAME = "xk_xorxnor2_kn17_1"

# fingers left to right between diffusion nets
NMOS = [("N4", "XN", "up"), ("N1", "A", "up"), ("N2", "B", "down"), ("N3", "A", "up")]
NMOS_DIFFUSIONS = ["X", "VSS", "AN|A", "XN", "B"]
PMOS = [("P4", "XN", "up"), ("P2", "B", "up"), ("P1", "A", "up"), ("P1", "A", "up"), ("P2", "B", "up"),
        ("P3", "AN", "up")]
PMOS_DIFFUSIONS = ["X", "VDD|XN", "AN", "VDD", "AN", "XN", "B"]

# places of columns and fingers in walk order
NMOS_PLACES = [0, 1, 2, 4, 6, 10, 11, 12, 13, 14]
PMOS_PLACES = [0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]

# Metal2 lanes over the VDD rail
LANES = {0: "X", 4: "XN", 6: "AN", 8: "A", 12: "XN", 14: "B"}


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, via, m2 = rules.metal1, rules.via1, rules.metal2
    snap = rules.snap
    strip, reach = cell.strip_width, cell.via_reach
    half = m1.width / 2
    metal2 = CheckedMetal2(cell)

    def ceil(value):
        return round(math.ceil(round(value / rules.grid, 6)) * rules.grid, 4)

    # plans
    options = {}
    for kind, stack, diffusions in (("nmos", NMOS, NMOS_DIFFUSIONS), ("pmos", PMOS, PMOS_DIFFUSIONS)):
        widths = stack_finger_widths(NAME, kind, stack, diffusions, [d for d, _, _ in NMOS + PMOS])
        options[kind] = {"widths": widths, "pads": [p for _, _, p in stack], "devices": [d for d, _, _ in stack]}
    lane_pitch = max(2 * metal2.half + m2.space, via.size + via.space)
    grid = PlaceGrid(cell, {"nmos": (NMOS, NMOS_DIFFUSIONS, NMOS_PLACES), "pmos": (PMOS, PMOS_DIFFUSIONS, PMOS_PLACES)},
                     options, lane_pitch)
    nmos, pmos = grid.stacks["nmos"], grid.stacks["pmos"]
    n_places, p_places = grid.places["nmos"], grid.places["pmos"]
    x, column, pad = grid.x, grid.column, grid.pad

    def across(x0, y):
        """Metal1 under a Via1 with its end caps left and right."""
        cell.metal1(x0 - reach, y - strip / 2, x0 + reach, y + strip / 2)

    # supplies
    cell.source_ties(nmos, pmos)

    # NMOS levels
    n_pad_top = max(nmos.pad(i)[3] for i, (_, _, side) in enumerate(NMOS) if side == "up")
    a_track = (snap(n_pad_top + m1.space), 0.0)
    a_track = (a_track[0], round(a_track[0] + strip, 4))
    xn_track = (round(frame.ptap_leg_bottom - strip, 4), frame.ptap_leg_bottom)
    if xn_track[0] - a_track[1] < m1.space - 1e-9:
        raise ValueError(f"{NAME}: the NMOS tracks come within M1.b")
    a_y = round((a_track[0] + a_track[1]) / 2, 4)
    xn_y = round((xn_track[0] + xn_track[1]) / 2, 4)

    # PMOS levels
    p_pads = [pmos.pad(i) for i in range(len(PMOS))]
    p_pad_top = max(p[3] for p in p_pads)
    pad_y = round((p_pads[0][1] + p_pads[0][3]) / 2, 4)
    b_track = (snap(p_pad_top + m1.space), 0.0)
    b_track = (b_track[0], round(b_track[0] + m1.width, 4))
    an_y = ceil(pad_y + metal2.reach + m2.space + metal2.half)
    # A router's Via1 on the pin track keeps its Metal2 clear of the AN crossing.
    access = via.size / 2 + m2.endcap + m2.space
    pin_y = ceil(max(b_track[1] + m1.space + strip / 2, an_y + metal2.half + access + rules.grid))
    pin_track = (round(pin_y - strip / 2, 4), round(pin_y + strip / 2, 4))
    if pin_track[1] > frame.height - rules.rail.width / 2 - m1.wide_space + 1e-9:
        raise ValueError(f"{NAME}: the PMOS pin track meets the upper VSS rail")

    # lane landings
    n_vias = {p: [] for p in LANES}
    p_vias = {p: [] for p in LANES}
    for place, net in LANES.items():
        if n_places.get(place, (None, None, None))[::2] == ("column", net):
            centre, _, top = column(nmos, n_places, place, net)
            cell.landing(centre, round(top - reach, 4))
            n_vias[place].append(round(top - reach, 4))
        if p_places.get(place, (None, None, None))[::2] == ("column", net):
            centre, bottom, _ = column(pmos, p_places, place, net)
            cell.landing(centre, round(bottom + reach, 4))
            p_vias[place].append(round(bottom + reach, 4))

    # A track and P1 bar
    n1 = pad(nmos, n_places, 4, "A")
    n3 = pad(nmos, n_places, 13, "A")
    a_pin = (x(4) - strip / 2, n1[1], x(4) + strip / 2, a_track[1])
    cell.metal1(*a_pin)
    cell.vertical(x(13), n3[1], a_track[1])
    # N2's gate contact lies under the stack, so the A column rises to the track.
    _, _, a_top = column(nmos, n_places, 10, "A")
    cell.vertical(x(10), a_top - m1.width, a_track[1])
    cell.metal1(x(4) - strip / 2, a_track[0], x(13) + half, a_track[1])
    n_vias[8].append(a_y)
    p1_left = pad(pmos, p_places, 7, "A")
    p1_right = pad(pmos, p_places, 9, "A")
    cell.metal1(p1_left[0], p1_left[1], p1_right[2], p1_right[3])
    p_vias[8].append(pad_y)

    # XN track and P4
    n4 = pad(nmos, n_places, 1, "XN")
    cell.vertical(x(1), n4[1], xn_track[1])
    cell.metal1(x(1) - half, xn_track[0], x(12) + reach, xn_track[1])
    n_vias[4].append(xn_y)
    n_vias[12].append(xn_y)
    p4 = pad(pmos, p_places, 1, "XN")
    across(x(1), pad_y)
    cell.vertical(x(1), p4[1], pin_track[1])
    metal2.cut(x(1), pad_y)
    metal2.box("XN", x(1) - metal2.reach, pad_y - metal2.half, x(4) + metal2.half, pad_y + metal2.half)

    # B under the NMOS stack
    n2 = pad(nmos, n_places, 11, "B")
    b_column = column(nmos, n_places, 14, "B")
    cell.metal1(n2[0], n2[1], x(14) + half, n2[3])
    cell.vertical(x(14), n2[1], b_column[1] + m1.width)

    # B over the PMOS stack
    for place in (5, 11):
        contact = pad(pmos, p_places, place, "B")
        cell.vertical(x(place), contact[1], b_track[1])
    p3 = pad(pmos, p_places, 13, "AN")
    p3_metal = (round(x(11) + half + m1.space, 4), p3[1], round(x(13) + reach, 4), p3[3])
    if (p3_metal[2] - p3_metal[0]) * (p3_metal[3] - p3_metal[1]) < m1.min_area - 1e-9:
        raise ValueError(f"{NAME}: P3's gate contact Metal1 is under M1.d")
    cell.metal1(*p3_metal)
    riser = (round(p3_metal[2] + m1.space, 4), round(p3_metal[2] + m1.space + m1.width, 4))
    p_b_column = column(pmos, p_places, 14, "B")
    cell.metal1(x(14) - half, p_b_column[2] - m1.width, riser[1], p_b_column[2])
    cell.metal1(riser[0], p_b_column[2] - m1.width, riser[1], pin_track[1])
    cell.metal1(x(5) - half, b_track[0], riser[1], b_track[1])

    # AN over the PMOS stack
    _, _, an_top = column(pmos, p_places, 10, "AN")
    an_column_y = round(an_top - reach, 4)
    cell.landing(x(10), an_column_y)
    metal2.strap("AN", x(10), [an_column_y], top=an_y + metal2.half)
    metal2.strap("AN", x(13), [pad_y], top=an_y + metal2.half)
    metal2.box("AN", x(6) - metal2.half, an_y - metal2.half, x(13) + metal2.half, an_y + metal2.half)

    # X pin beside the NMOS stack
    x_column = column(nmos, n_places, 0, "X")
    band = (round(rules.rail.width / 2 + m1.wide_space, 4), 0.0)
    band = (band[0], round(band[0] + strip, 4))
    x_pin = (frame.side_setback, band[0], x(0) + strip / 2, band[1])
    cell.vertical(x(0), band[0], x_column[1] + m1.width)

    # lanes
    tops = {4: pad_y + metal2.half, 6: an_y + metal2.half}
    for place, net in LANES.items():
        ys = n_vias[place] + p_vias[place]
        if not n_vias[place] or not (p_vias[place] or place in tops):
            raise ValueError(f"{NAME}: lane {place} of {net} lands in one stack only")
        metal2.strap(net, x(place), ys, top=tops.get(place))
    metal2.verify()

    # pins
    cell.pin("A", *a_pin)
    cell.pin("B", x(5) - half, pin_track[0], riser[1], pin_track[1])
    cell.pin("X", *x_pin)
    cell.pin("XN", frame.side_setback, pin_track[0], round(x(5) - half - m1.space, 4), pin_track[1])
    return cell


if __name__ == "__main__":
    main(build)
