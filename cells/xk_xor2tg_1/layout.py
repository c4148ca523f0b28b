"""xk_xor2tg_1 layout"""

from xorkit.layout import CellBuilder, CheckedMetal2, PlaceGrid, gap, main, stack_finger_widths

NAME = "xk_xor2tg_1"

# fingers left to right as (device, gate, gate contact side) between diffusion nets
NMOS = [("N1", "A", "up"), ("N2", "B", "down"), ("N3", "AN", "up")]
NMOS_DIFFUSIONS = ["VSS", "AN", "X|X", "B"]
PMOS = [("P1", "A", "up"), ("P2", "B", "up"), ("P3", "A", "up")]
PMOS_DIFFUSIONS = ["VDD", "AN|A", "X", "B"]

# places of columns and fingers in walk order
NMOS_PLACES = [0, 1, 2, 3, 4, 6, 7, 8]
PMOS_PLACES = [0, 1, 2, 4, 5, 6, 7, 8]

# Metal2 lanes over the VDD rail
LANES = {0: "A", 2: "AN", 6: "X", 8: "B"}


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, via, m2 = rules.metal1, rules.via1, rules.metal2
    snap = rules.snap
    strip, reach = cell.strip_width, cell.via_reach
    half = m1.width / 2
    rail_half = rules.rail.width / 2
    metal2 = CheckedMetal2(cell)

    # plans
    options = {}
    for kind, stack, diffusions in (("nmos", NMOS, NMOS_DIFFUSIONS), ("pmos", PMOS, PMOS_DIFFUSIONS)):
        widths = stack_finger_widths(NAME, kind, stack, diffusions, [d for d, _, _ in NMOS + PMOS])
        options[kind] = {"widths": widths, "pads": [p for _, _, p in stack], "devices": [d for d, _, _ in stack]}
    # The B bar under the NMOS stack runs beside the VSS rail for over 1 um, so it keeps M1.e.
    pad_metal_reach = rules.gate.contact_activ_space + rules.contact.size + m1.endcap
    options["nmos"]["bottom"] = snap(rail_half + m1.wide_space + pad_metal_reach)
    options["nmos"]["clear"] = ["down"]
    lane_pitch = max(2 * metal2.half + m2.space, via.size + via.space)
    grid = PlaceGrid(cell, {"nmos": (NMOS, NMOS_DIFFUSIONS, NMOS_PLACES), "pmos": (PMOS, PMOS_DIFFUSIONS, PMOS_PLACES)},
                     options, lane_pitch)
    nmos, pmos = grid.stacks["nmos"], grid.stacks["pmos"]
    n_places, p_places = grid.places["nmos"], grid.places["pmos"]
    x, column, pad = grid.x, grid.column, grid.pad

    def apart(a, b, what):
        if gap(a, b) < m1.space - 1e-6:
            raise ValueError(f"{NAME}: {what} come {gap(a, b):.3f} um apart, under M1.b")

    vias = {place: [] for place in LANES}

    # supplies
    cell.source_ties(nmos, pmos)

    # A from N1 to its lane
    n1 = pad(nmos, n_places, 1, "A")
    a_jog = (round(x(0) - strip / 2, 4), n1[1], n1[2], round(n1[1] + 2 * reach, 4))
    cell.metal1(*a_jog)
    vias[0].append(round(n1[1] + reach, 4))

    # AN track over the NMOS stack
    n3 = pad(nmos, n_places, 7, "AN")
    an_track = snap(max(n1[3], a_jog[3]) + m1.space)
    an_track = (an_track, round(an_track + strip, 4))
    if an_track[1] > frame.row - rail_half - m1.wide_space + 1e-9:
        raise ValueError(f"{NAME}: the AN track meets the VDD rail")
    cell.metal1(x(2) - reach, an_track[0], x(7) + half, an_track[1])
    cell.vertical(x(7), n3[1], an_track[1])
    vias[2].append(round((an_track[0] + an_track[1]) / 2, 4))

    # NMOS column landings
    for place in (2, 6, 8):
        centre, _, top = column(nmos, n_places, place, LANES[place])
        cell.landing(centre, round(top - reach, 4))
        vias[place].append(round(top - reach, 4))

    # X across the NMOS break
    # The bar is as tall as the landing on the N3 drain, which leaves no notch under M1.b.
    _, _, x_top = column(nmos, n_places, 6, "X")
    cell.metal1(x(4), round(x_top - 2 * reach, 4), x(6), x_top)

    # B bar under the NMOS stack
    n2 = pad(nmos, n_places, 3, "B")
    _, b_bottom, _ = column(nmos, n_places, 8, "B")
    b_bar = (n2[0], n2[1], round(x(8) + half, 4), n2[3])
    cell.metal1(*b_bar)
    cell.vertical(x(8), n2[1], round(b_bottom + m1.width, 4))
    for place in (2, 4, 6):
        _, bottom, _ = nmos.column(n_places[place][1])
        if bottom - b_bar[3] < m1.space - 1e-6:
            raise ValueError(f"{NAME}: the NMOS column at place {place} comes within M1.b of the B bar")

    # X pin on the N2 drain
    _, x_low, x_high = column(nmos, n_places, 4, "X")
    x_pin = (round(x(4) - strip / 2, 4), x_low, round(x(4) + strip / 2, 4), x_high)
    cell.metal1(*x_pin)

    # PMOS column landings
    for place in (2, 6, 8):
        centre, bottom, _ = column(pmos, p_places, place, LANES[place])
        cell.landing(centre, round(bottom + reach, 4))
        vias[place].append(round(bottom + reach, 4))

    # B from P2 to its lane
    p1 = pad(pmos, p_places, 1, "A")
    p2 = pad(pmos, p_places, 5, "B")
    p3 = pad(pmos, p_places, 7, "A")
    pad_y = round((p2[1] + p2[3]) / 2, 4)
    b_via = round(p3[0] - m1.space - strip / 2, 4)
    b_pad = (p2[0], round(pad_y - reach, 4), round(b_via + strip / 2, 4), round(pad_y + reach, 4))
    if (b_pad[2] - b_pad[0]) * (b_pad[3] - b_pad[1]) < m1.min_area - 1e-9:
        raise ValueError(f"{NAME}: P2's gate contact Metal1 is under M1.d")
    cell.metal1(*b_pad)
    metal2.cut(b_via, pad_y)
    metal2.box("B", b_via - metal2.reach, pad_y - metal2.half, x(8) + metal2.half, pad_y + metal2.half)

    # A track over the PMOS stack
    a_track = snap(max(p1[3], b_pad[3]) + m1.space)
    a_track = (a_track, round(a_track + strip, 4))
    if a_track[1] > frame.height - rail_half - m1.wide_space + 1e-9:
        raise ValueError(f"{NAME}: the A track meets the upper VSS rail")
    cell.metal1(x(0) - reach, a_track[0], x(7) + half, a_track[1])
    cell.vertical(x(1), p1[1], a_track[1])
    cell.vertical(x(7), p3[1], a_track[1])
    vias[0].append(round((a_track[0] + a_track[1]) / 2, 4))

    # A pin on the P2 source
    _, a_low, _ = column(pmos, p_places, 4, "A")
    a_pin = (round(p2[0] - m1.space - strip, 4), a_low, round(p2[0] - m1.space, 4), a_track[1])
    if a_pin[2] < x(4) - half + 1e-9:
        raise ValueError(f"{NAME}: the A riser leaves the P2 source column")
    an_landing = (x(2) - strip / 2, a_low, x(2) + strip / 2, round(a_low + 2 * reach, 4))
    apart(a_pin, an_landing, "the A riser and the AN landing")
    apart(a_pin, b_pad, "the A riser and P2's gate contact")
    cell.metal1(*a_pin)

    # lanes
    tops = {8: pad_y + metal2.half}
    for place, net in LANES.items():
        metal2.strap(net, x(place), vias[place], top=tops.get(place))
    metal2.verify()

    # pins
    cell.pin("A", *a_pin)
    cell.pin("B", *b_bar)
    cell.pin("X", *x_pin)
    return cell


if __name__ == "__main__":
    main(build)
