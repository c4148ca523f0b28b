"""xk_xorxnor2_kim19_1 layout"""

import math

from xorkit import ROOT
from xorkit.layout import CellBuilder, finger_count, main, schematic_devices
from xorkit.switch import read_netlist

NAME = "xk_xorxnor2_kim19_1"

# fingers and diffusions, left to right
# N2's gate contact is down, so that A crosses over the NMOS stack and B under it.
PMOS = [("P3", "F", "up"), ("P1", "A", "up"), ("P2", "B", "up"), ("P2", "B", "up"), ("P1", "A", "up"),
        ("P4", "X", "up")]
PMOS_DIFFUSIONS = ["X", "VDD", "MP", "F", "MP", "VDD", "XN"]
NMOS = [("N3", "F", "up"), ("N2", "B", "down"), ("N1", "A", "up"), ("N4", "X", "up")]
NMOS_DIFFUSIONS = ["X", "VSS|A", "F", "B|VSS", "XN"]
# NMOS terminals under PMOS ones
UNDER = [0, 1, 2, 4, 5, 6, 7, 8, 10, 11, 12]


def finger_widths(cell, kind, stack, diffusions):
    """Finger widths from the schematic, once each finger's nets agree with it and each device
    has the fewest fingers that its stack's window holds."""
    devices = schematic_devices(NAME)
    circuit = {d.name: d for d in read_netlist(ROOT / "cells" / NAME / f"{NAME}.spice", NAME).devices}
    for index, (name, gate, _) in enumerate(stack):
        device = circuit[name]
        sides = {diffusions[index].split("|")[-1], diffusions[index + 1].split("|")[0]}
        if device.gate != gate or sides != {device.drain, device.source}:
            raise ValueError(f"{NAME}: a finger of {name} joins {'/'.join(sorted(sides))} under {gate}, "
                             f"not {device.drain}/{device.source} under {device.gate}")
    room = cell.plan(kind, [g for _, g, _ in stack], diffusions, pads=[p for _, _, p in stack]).widths[0]
    for name in {name for name, _, _ in stack}:
        _, width, count = devices[name]
        drawn = sum(1 for other, _, _ in stack if other == name)
        fewest, _ = finger_count(round(width * count, 4), room, cell.rules.grid)
        if drawn != count or count != fewest:
            raise ValueError(f"{NAME}: {name} is drawn with {drawn} fingers and has ng={count} in the "
                             f"schematic; {width * count:.3f} um in a {room:.3f} um window needs {fewest}")
    return [devices[name][1] for name, _, _ in stack]


def terminals(plan):
    """Centre of every contacted column and finger of a plan, left to right."""
    centres, columns = [], iter(range(len(plan.columns)))
    for index, net in enumerate(plan.diffusions):
        if index > 0:
            centres.append(plan.finger_centre(index - 1))
        if net == "-":
            continue
        centres.append(plan.column_x(next(columns)))
        if "|" in net:
            centres.append(plan.column_x(next(columns)))
    return centres


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, m2, via, contact, gate = rules.metal1, rules.metal2, rules.via1, rules.contact, rules.gate
    strip, reach = cell.strip_width, cell.via_reach
    half, side = m1.width / 2, strip / 2
    rail_half = rules.rail.width / 2
    pitch = rules.snap(max(max(m2.width, via.size + 2 * m2.enclosure) + m2.space, via.size + via.space,
                           strip + m1.space))
    metal2_reach = via.size / 2 + m2.endcap
    # A router's Via1 on a pin keeps Mn.b from all Metal2 of the cell.
    access = metal2_reach + m2.space

    def floor(value):
        return round(math.floor(round(value / rules.grid, 6)) * rules.grid, 4)

    # plans
    options = {}
    for kind, stack, diffusions in (("pmos", PMOS, PMOS_DIFFUSIONS), ("nmos", NMOS, NMOS_DIFFUSIONS)):
        options[kind] = {"widths": finger_widths(cell, kind, stack, diffusions), "pads": [p for _, _, p in stack],
                         "devices": [d for d, _, _ in stack]}
    options["pmos"]["clear"] = ["up"]
    pmos_gates, nmos_gates = [g for _, g, _ in PMOS], [g for _, g, _ in NMOS]

    # PMOS terminals
    # The second A finger moves right, so that the B bar's Via1 keeps one pitch from the F
    # column and M1.b from that finger's gate contact.
    trial = cell.plan("pmos", pmos_gates, PMOS_DIFFUSIONS, **options["pmos"])
    places = terminals(trial)
    f_column = trial.column_x(PMOS_DIFFUSIONS.index("F"))
    b_via = round(f_column + pitch, 4)
    second_a = min(trial.finger_centre(i) for i, (_, g, _) in enumerate(PMOS)
                   if g == "A" and trial.finger_centre(i) > f_column)
    shift = max(0.0, rules.snap(b_via + reach + m1.space + contact.size / 2 - second_a))
    moved = places.index(second_a)
    places = [round(x + (shift if i >= moved else 0.0), 4) for i, x in enumerate(places)]
    pmos_plan = cell.plan("pmos", pmos_gates, PMOS_DIFFUSIONS, centres=places, **options["pmos"])
    nmos_plan = cell.plan("nmos", nmos_gates, NMOS_DIFFUSIONS, centres=[places[i] for i in UNDER], **options["nmos"])
    cell.fit(pmos_plan, nmos_plan)

    # centred in the cell
    length = pmos_plan.pieces[-1][1] - pmos_plan.pieces[0][0]
    offset = round(rules.snap((cell.width - length) / 2) - frame.side_setback - pmos_plan.pieces[0][0], 4)
    places = [round(x + frame.side_setback + offset, 4) for x in places]
    b_via = round(b_via + frame.side_setback + offset, 4)

    # NMOS levels
    nmos_width = max(options["nmos"]["widths"])
    x_track = (round(frame.row - rail_half - m1.wide_space - strip, 4), round(frame.row - rail_half - m1.wide_space, 4))
    a_track = (round(x_track[0] - m1.space - strip, 4), round(x_track[0] - m1.space, 4))
    pad_above = gate.contact_activ_space + contact.size + m1.endcap
    nmos_bottom = floor(a_track[0] - m1.space - pad_above - nmos_width)

    # PMOS levels
    pmos_width = max(options["pmos"]["widths"])
    x_pin = (round(frame.height - rail_half - m1.wide_space - strip, 4),
             round(frame.height - rail_half - m1.wide_space, 4))
    a_pin = (round(x_pin[0] - m1.space - strip, 4), round(x_pin[0] - m1.space, 4))
    highest_via = (a_pin[0] + a_pin[1]) / 2 - access - metal2_reach
    pad_below = gate.contact_activ_space - m1.endcap
    pmos_bottom = floor(highest_via - reach - pad_below - pmos_width)

    nmos = cell.stack("nmos", nmos_gates, NMOS_DIFFUSIONS, centres=[places[i] for i in UNDER], bottom=nmos_bottom,
                      **options["nmos"])
    pmos = cell.stack("pmos", pmos_gates, PMOS_DIFFUSIONS, centres=places, bottom=pmos_bottom, **options["pmos"])

    def columns(placed, net):
        return [placed.column(i) for i in placed.columns_of(net)]

    def fingers(placed, stack, device):
        """Gate x and gate contact Metal1 of each finger of a device."""
        return [(placed.gate_x(i), placed.pad(i)) for i, (name, _, _) in enumerate(stack) if name == device]

    (p3, p3_pad), = fingers(pmos, PMOS, "P3")
    (p4, p4_pad), = fingers(pmos, PMOS, "P4")
    (p1, p1_pad), (p1_second, p1_second_pad) = fingers(pmos, PMOS, "P1")
    (_, p2_pad), _ = fingers(pmos, PMOS, "P2")
    (n3, n3_pad), = fingers(nmos, NMOS, "N3")
    (_, n2_pad), = fingers(nmos, NMOS, "N2")
    (n1, n1_pad), = fingers(nmos, NMOS, "N1")
    (n4, n4_pad), = fingers(nmos, NMOS, "N4")
    if max(pmos.pad(i)[3] for i in range(len(PMOS))) + m1.space > a_pin[0] + 1e-9:
        raise ValueError(f"{NAME}: the PMOS gate contacts come within M1.b of the A track")

    # supplies
    cell.source_ties(nmos, pmos)

    # MP bar
    rail_top = round(frame.row + rail_half, 4)
    landing = (round(rail_top + m1.space, 4), round(rail_top + m1.space + 2 * reach, 4))
    landing_via = round(landing[0] + reach, 4)
    # Metal1 running beside a rail for over 1 um keeps M1.e from it.
    mp_bar = (round(rail_top + m1.wide_space, 4), round(rail_top + m1.wide_space + m1.width, 4))
    (mp_left, mp_left_low, _), (mp_right, mp_right_low, _) = columns(pmos, "MP")
    cell.vertical(mp_left, mp_bar[0], mp_left_low)
    cell.vertical(mp_right, mp_bar[0], mp_right_low)
    cell.metal1(mp_left - half, mp_bar[0], mp_right + half, mp_bar[1])
    (pmos_f, pmos_f_low, _), = columns(pmos, "F")
    if pmos_f_low < mp_bar[1] + m1.space - 1e-9:
        raise ValueError(f"{NAME}: the PMOS F column comes within M1.b of the MP bar")

    # X riser and pin
    (pmos_x, _, _), = columns(pmos, "X")
    x_strap = round(p3 - pitch, 4)
    if x_strap + side < pmos_x - half + 1e-9:
        raise ValueError(f"{NAME}: the X riser does not reach the PMOS X column")
    cell.metal1(x_strap - side, landing[0], x_strap + side, x_pin[1])
    cell.vertical(p4, p4_pad[1], x_pin[1])
    cell.pin("X", x_strap - side, x_pin[0], p4 + half, x_pin[1])

    # XN landing
    (pmos_xn, pmos_xn_low, _), = columns(pmos, "XN")
    cell.metal1(pmos_xn - side, landing[0], pmos_xn + side, landing[1])
    cell.vertical(pmos_xn, landing[1] - reach, pmos_xn_low)

    # F landings
    landing_height = rules.snap(max(2 * reach, m1.min_area / strip))
    cell.metal1(p3 - side, p3_pad[1], p3 + side, p3_pad[1] + landing_height)
    pmos_f_pad_via = round(p3_pad[1] + reach, 4)
    cell.metal1(pmos_f - side, pmos_f_low, pmos_f + side, pmos_f_low + 2 * reach)
    pmos_f_via = round(pmos_f_low + reach, 4)

    # A landing and pin
    row = round((p1_pad[1] + p1_pad[3]) / 2, 4)
    cell.metal1(p1 - reach, row - side, p1 + reach, row + side)
    cell.vertical(p1, p1_pad[1], a_pin[1])
    cell.vertical(p1_second, p1_second_pad[1], a_pin[1])
    cell.pin("A", p1 - half, a_pin[0], p1_second + half, a_pin[1])

    # B bar
    cell.metal1(p2_pad[0], p2_pad[1], b_via + reach, p2_pad[3])
    if b_via + reach + m1.space > p1_second_pad[0] + 1e-9:
        raise ValueError(f"{NAME}: the B bar comes within M1.b of the second A gate contact")

    # NMOS columns
    (nmos_x, nmos_x_low, _), = columns(nmos, "X")
    (nmos_a, _, nmos_a_high), = columns(nmos, "A")
    (nmos_f, _, nmos_f_high), = columns(nmos, "F")
    (nmos_b, nmos_b_low, nmos_b_high), = columns(nmos, "B")
    (nmos_xn, nmos_xn_low, nmos_xn_high), = columns(nmos, "XN")
    vss = [x for x, _, _ in columns(nmos, "VSS")]

    # X riser and track
    x_via = round(x_track[1] - reach, 4)
    cell.metal1(x_strap - side, nmos_x_low, x_strap + side, x_track[1])
    cell.metal1(x_strap - side, x_track[0], n4 + half, x_track[1])
    cell.vertical(n4, n4_pad[1], x_track[1])

    # F landings
    cell.metal1(n3 - side, n3_pad[1], n3 + side, n3_pad[1] + landing_height)
    nmos_f_pad_via = round(n3_pad[1] + reach, 4)
    cell.metal1(nmos_f - side, nmos_f_high - 2 * reach, nmos_f + side, nmos_f_high)
    nmos_f_via = round(nmos_f_high - reach, 4)

    # A track
    a_via = round((a_track[0] + a_track[1]) / 2, 4)
    cell.vertical(nmos_a, nmos_a_high - half, a_track[1])
    cell.vertical(n1, n1_pad[1], a_track[1])
    cell.metal1(p1 - reach, a_track[0], n1 + half, a_track[1])

    # B pin and landing
    b_bar = (round(vss[0] + half + m1.space, 4), n2_pad[1], round(vss[1] - half - m1.space, 4), n2_pad[3])
    if b_bar[1] < rail_half + m1.wide_space - 1e-9:
        raise ValueError(f"{NAME}: the B bar comes within M1.e of the VSS rail")
    cell.vertical(nmos_b, b_bar[1], nmos_b_low)
    cell.pin("B", *b_bar)
    if abs(b_via - nmos_b) > side + 1e-9:
        raise ValueError(f"{NAME}: the B Via1 at {b_via} does not land on the B column at {nmos_b}")
    cell.metal1(b_via - side, nmos_b_high - 2 * reach, b_via + side, nmos_b_high)
    nmos_b_via = round(nmos_b_high - reach, 4)

    # XN landing and pin
    cell.metal1(nmos_xn - side, nmos_xn_high - 2 * reach, nmos_xn + side, nmos_xn_high)
    nmos_xn_via = round(nmos_xn_high - reach, 4)
    # The pin runs beside the VSS column for about 1 um, so it keeps M1.e from it.
    cell.pin("XN", round(vss[1] + half + m1.wide_space, 4), round(rail_half + m1.space, 4), nmos_xn + half, nmos_xn_low)

    # straps over the VDD rail
    for x, ys in ((x_strap, [x_via, landing_via]), (p3, [nmos_f_pad_via, pmos_f_pad_via]),
                  (p1, [a_via, row]), (pmos_f, [nmos_f_via, pmos_f_via]), (b_via, [nmos_b_via, row]),
                  (pmos_xn, [nmos_xn_via, landing_via])):
        cell.strap(x, ys, land=False)

    # F jog
    # The gate contacts of N1 and N2 close in the NMOS F column, so the two F straps meet on
    # Metal2 under the foot of the A strap.
    metal2_half = max(m2.width, via.size + 2 * m2.enclosure) / 2
    jog_top = round(a_via - metal2_reach - m2.space, 4)
    jog = (round(jog_top - 2 * metal2_half, 4), jog_top)
    if jog[0] < nmos_f_via - metal2_reach - 1e-9:
        raise ValueError(f"{NAME}: the F jog passes under the foot of the F column's strap")
    cell.metal2(p3 - metal2_half, jog[0], pmos_f + metal2_half, jog[1])
    cell.metal2(p3 - metal2_half, jog[0], p3 + metal2_half, nmos_f_pad_via)
    return cell


if __name__ == "__main__":
    main(build)
