"""xk_xor2_1 layout"""

import math

from xorkit import ROOT
from xorkit.layout import CellBuilder, CheckedMetal2, main, schematic_devices
from xorkit.switch import read_netlist

NAME = "xk_xor2_1"

# fingers left to right as (device, gate, gate contact side) between diffusion nets; '-' is
# an uncontacted series node and 'L|R' a break. DN1 is contacted because N3 and N4 both
# need their gate contacts up.
NMOS = [("N1", "A", "up"), ("N6", "BN", "up"), ("N5", "AN", "down"), ("N3", "A", "up"),
        ("N4", "B", "up"), ("N2", "B", "up")]
NMOS_DIFFUSIONS = ["AN", "VSS|VSS", "-", "X", "DN1", "VSS|VSS", "BN"]
PMOS = [("P1", "A", "up"), ("P5", "A", "up"), ("P6", "BN", "down"), ("P6", "BN", "down"),
        ("P5", "A", "up"), ("P3", "AN", "up"), ("P4", "B", "up"), ("P4", "B", "up"),
        ("P3", "AN", "up"), ("P2", "B", "up")]
PMOS_DIFFUSIONS = ["AN", "VDD", "UP2", "X", "UP2", "VDD", "UP1", "X", "UP1", "VDD", "BN"]
SERIES_NODES = {"N5": "DN2", "N6": "DN2"}


def finger_widths(stack, diffusions):
    """Finger widths from the schematic, once each finger's nets and each device's finger
    count agree with it."""
    devices = schematic_devices(NAME)
    circuit = {d.name: d for d in read_netlist(ROOT / "cells" / NAME / f"{NAME}.spice", NAME).devices}
    for index, (name, gate, _) in enumerate(stack):
        device = circuit[name]
        sides = {diffusions[index].split("|")[-1], diffusions[index + 1].split("|")[0]}
        sides = {SERIES_NODES.get(name) if net == "-" else net for net in sides}
        if device.gate != gate or sides != {device.drain, device.source}:
            raise ValueError(f"{NAME}: a finger of {name} joins {'/'.join(sorted(sides))} under {gate}, "
                             f"not {device.drain}/{device.source} under {device.gate}")
    for name in {name for name, _, _ in stack}:
        count = sum(1 for other, _, _ in stack if other == name)
        if count != devices[name][2]:
            raise ValueError(f"{NAME}: {name} has {count} fingers, ng={devices[name][2]} in the schematic")
    return [devices[name][1] for name, _, _ in stack]


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, via = rules.metal1, rules.via1
    snap = rules.snap
    strip, reach = cell.strip_width, cell.via_reach
    half = m1.width / 2
    pitch = snap(max(rules.metal2.width + rules.metal2.space, via.size + via.space, strip + m1.space))
    rail_half = rules.rail.width / 2
    metal2 = CheckedMetal2(cell)

    def floor(value):
        return round(math.floor(round(value / rules.grid, 6)) * rules.grid, 4)

    def landing(x, y, across=False, area=False):
        """Metal1 under a Via1 with end caps above and below or, across, left and right; with
        area, long enough for M1.d where it stands alone on a gate contact."""
        ends, sides = reach, strip / 2
        if across:
            ends, sides = sides, ends
        length = snap(max(2 * ends, m1.min_area / (2 * sides))) if area else 2 * ends
        cell.metal1(x - sides, y + ends - length, x + sides, y + ends)

    # plans
    nmos_options = {"widths": finger_widths(NMOS, NMOS_DIFFUSIONS), "pads": [p for _, _, p in NMOS],
                    "devices": [d for d, _, _ in NMOS]}
    pmos_options = {"widths": finger_widths(PMOS, PMOS_DIFFUSIONS), "pads": [p for _, _, p in PMOS],
                    "devices": [d for d, _, _ in PMOS]}
    nmos_gates, pmos_gates = [g for _, g, _ in NMOS], [g for _, g, _ in PMOS]
    pmos_plan = cell.plan("pmos", pmos_gates, PMOS_DIFFUSIONS, **pmos_options)
    cell.fit(cell.plan("nmos", nmos_gates, NMOS_DIFFUSIONS, **nmos_options), pmos_plan)

    # PMOS centred
    pmos_start = snap((cell.width - (pmos_plan.pieces[-1][1] - pmos_plan.pieces[0][0])) / 2)
    pmos = cell.stack("pmos", pmos_gates, PMOS_DIFFUSIONS, start=pmos_start, **pmos_options)
    pmos_columns = {net: [pmos.column(i) for i in pmos.columns_of(net)] for net in PMOS_DIFFUSIONS}
    pmos_pads = [pmos.pad(i) for i in range(len(PMOS))]
    pmos_gate = [pmos.gate_x(i) for i in range(len(PMOS))]
    (p1_drain, p1_drain_low, _), = pmos_columns["AN"]
    (p2_drain, p2_drain_low, _), = pmos_columns["BN"]
    p6_strap = floor(pmos_columns["VDD"][1][0] - half - m1.space - strip / 2)
    b_line = snap(max(p2_drain + pitch, p2_drain + half + m1.space + strip / 2))

    # NMOS under it. The second break is widened so that N6 and N2's drain stand under
    # their straps.
    trial = cell.plan("nmos", nmos_gates, NMOS_DIFFUSIONS, **nmos_options)
    n6_to_n2_drain = trial.column_x(len(trial.columns) - 1) - trial.finger_centre(1)
    second_break = round(rules.activ.space + (p2_drain - p6_strap) - n6_to_n2_drain, 4)
    nmos_options["gaps"] = [rules.activ.space, second_break]
    nmos_plan = cell.plan("nmos", nmos_gates, NMOS_DIFFUSIONS, **nmos_options)
    nmos_start = round(p2_drain - (nmos_plan.column_x(len(nmos_plan.columns) - 1) - nmos_plan.pieces[0][0]), 4)
    nmos = cell.stack("nmos", nmos_gates, NMOS_DIFFUSIONS, start=nmos_start, **nmos_options)
    nmos_columns = {net: [nmos.column(i) for i in nmos.columns_of(net)] for net in ("AN", "VSS", "X", "DN1", "BN")}
    nmos_pads = [nmos.pad(i) for i in range(len(NMOS))]
    nmos_gate = [nmos.gate_x(i) for i in range(len(NMOS))]
    (n2_drain, n2_drain_low, _), = nmos_columns["BN"]
    if abs(nmos_gate[1] - p6_strap) > 1e-6 or abs(n2_drain - p2_drain) > 1e-6:
        raise ValueError(f"{NAME}: N6 and the N2 drain do not stand under their straps")

    # supplies
    cell.source_ties(nmos, pmos)

    # PMOS levels
    rail_top = round(frame.row + rail_half, 4)
    under = round(rail_top + m1.space, 4)
    # Metal1 running beside a rail for over 1 um keeps M1.e from it, because a rail is a
    # wide line.
    under_long = round(rail_top + m1.wide_space, 4)
    under_via_y = round(under + reach, 4)
    pad_via_y = round((pmos_pads[0][1] + pmos_pads[0][3]) / 2, 4)
    track = snap(max(pmos_pads[0][3], pad_via_y + reach) + m1.space)
    track = (track, round(track + m1.width, 4))

    # UP1 under the stack
    (up1_left, up1_left_low, _), (up1_right, up1_right_low, _) = pmos_columns["UP1"]
    cell.vertical(up1_left, under_long, up1_left_low)
    cell.vertical(up1_right, under_long, up1_right_low)
    cell.metal1(up1_left - half, under_long, up1_right + half, under_long + m1.width)

    # UP2 and X jogs
    over = pmos_columns["X"] + pmos_columns["UP2"]
    x_jog_y = snap(max(low for _, low, _ in over) + reach)
    up2_jog_y = round(min(high for _, _, high in over) - reach, 4)
    if up2_jog_y - x_jog_y < 2 * metal2.half + rules.metal2.space - 1e-9:
        raise ValueError(f"{NAME}: the X and UP2 jogs over the PMOS columns come within Mn.b")
    for net, y in (("X", x_jog_y), ("UP2", up2_jog_y)):
        for x, _, _ in pmos_columns[net]:
            landing(x, y)
        metal2.jog(net, [x for x, _, _ in pmos_columns[net]], y)

    # A over P1 and P5
    cell.metal1(pmos_pads[0][0], pmos_pads[0][1], pmos_pads[4][2], pmos_pads[0][3])

    # BN under the stack
    cell.metal1(pmos_pads[2][0], under_long, p6_strap + strip / 2, pmos_pads[2][3])
    landing(p6_strap, under_via_y)

    # AN over the track
    an_riser = round(pmos_pads[0][0] - m1.space - half, 4)
    cell.vertical(an_riser, under, track[1])
    cell.vertical(p1_drain, under, p1_drain_low)
    landing(p1_drain, under_via_y)
    cell.metal1(an_riser - half, track[0], pmos_gate[5] + half, track[1])
    cell.vertical(pmos_gate[5], pmos_pads[5][1], track[1])
    landing(pmos_gate[5], pad_via_y)
    landing(pmos_gate[8], pad_via_y, area=True)
    metal2.jog("AN", [pmos_gate[5], pmos_gate[8]], pad_via_y)

    # B over the track
    second_x = pmos_columns["X"][1][0]
    cell.metal1(pmos_pads[6][0], pmos_pads[6][1], pmos_pads[7][2], pmos_pads[6][3])
    cell.vertical(second_x, pmos_pads[7][1], track[1])
    cell.metal1(second_x - half, track[0], pmos_gate[9] + half, track[1])
    cell.vertical(pmos_gate[9], pmos_pads[9][1], track[1])
    cell.metal1(pmos_pads[9][0], pmos_pads[9][1], b_line + strip / 2, pmos_pads[9][3])
    cell.metal1(b_line - strip / 2, under, b_line + strip / 2, pmos_pads[9][3])

    # P2 drain to its strap
    cell.vertical(p2_drain, under, p2_drain_low)
    landing(p2_drain, under_via_y)

    # NMOS levels
    row = (nmos_pads[1][1], nmos_pads[1][3])
    row_via_y = round((row[0] + row[1]) / 2, 4)
    track1 = (round(row[1] + m1.space, 4), round(row[1] + m1.space + m1.width, 4))
    track2 = (round(track1[1] + m1.space, 4), round(track1[1] + m1.space + m1.width, 4))
    track2_via_y = round(track2[0] + strip / 2, 4)
    rail_bottom = round(frame.row - rail_half, 4)
    if track2[1] > rail_bottom - m1.wide_space + 1e-9 or track2[0] + strip > rail_bottom - m1.space + 1e-9:
        raise ValueError(f"{NAME}: the second NMOS track comes too close to the VDD rail")

    # A bar and track
    a_strap = pmos_columns["VDD"][0][0]
    a_right = round(nmos_gate[1] - reach - m1.space, 4)
    cell.metal1(a_strap - reach, row[0], a_right, row[1])
    cell.vertical(nmos_gate[0], nmos_pads[0][1], track1[1])
    cell.vertical(nmos_gate[3], nmos_pads[3][1], track1[1])
    cell.metal1(nmos_gate[0] - half, track1[0], nmos_gate[3] + half, track1[1])
    metal2.strap("A", a_strap, [row_via_y, pad_via_y])

    # BN track and straps
    landing(nmos_gate[1], row_via_y, across=True, area=True)
    cell.metal1(nmos_gate[1] - reach, track2[0], n2_drain + reach, track2[1])
    landing(nmos_gate[1], track2_via_y, across=True)
    landing(n2_drain, track2_via_y, across=True)
    metal2.strap("BN", p6_strap, [row_via_y, track2_via_y, under_via_y])
    n2_drain_via_y = round(n2_drain_low + reach, 4)
    landing(n2_drain, n2_drain_via_y)
    metal2.strap("BN", p2_drain, [n2_drain_via_y, track2_via_y, under_via_y])

    # B bar and pin line
    cell.metal1(nmos_pads[4][0], row[0], b_line + strip / 2, row[1])
    cell.vertical(nmos_gate[5], nmos_pads[5][1], row[1])
    metal2.strap("B", b_line, [round(row[1] - reach, 4), under_via_y])

    # AN to P1's strap
    (n1_drain, n1_drain_low, n1_drain_high), = nmos_columns["AN"]
    stub_y = round((n1_drain_low + n1_drain_high) / 2, 4)
    cell.metal1(p1_drain - half, stub_y - half, n1_drain, stub_y + half)
    cell.vertical(p1_drain, stub_y - half, row_via_y + reach)
    landing(p1_drain, row_via_y)
    metal2.strap("AN", p1_drain, [row_via_y, under_via_y])
    # N5 joins N1's drain on a Metal2 jog under the stack, because VSS columns between them
    # go down to the rail.
    an_jog_y = round(max(rail_half + m1.space + strip / 2, (nmos_pads[2][1] + nmos_pads[2][3]) / 2), 4)
    vss_left = nmos_columns["VSS"][1][0]
    n5_via = snap(vss_left + half + m1.space + reach)
    cell.metal1(n5_via - reach, nmos_pads[2][1], nmos_pads[2][2], nmos_pads[2][3])
    cell.vertical(n1_drain, an_jog_y - strip / 2, n1_drain_low)
    landing(n1_drain, an_jog_y, across=True)
    landing(n5_via, an_jog_y, across=True)
    metal2.jog("AN", [n1_drain, n5_via], an_jog_y)

    # X strap and pin flag
    (nmos_x, _, nmos_x_high), = nmos_columns["X"]
    x_via_y = round(nmos_x_high - reach, 4)
    landing(nmos_x, x_via_y)
    metal2.run("X", nmos_x, x_via_y, x_jog_y)
    flag_x = (round(vss_left + half + m1.space, 4), round(nmos_columns["DN1"][0][0] - half - m1.space, 4))
    flag_y = snap((an_jog_y + metal2.half + x_via_y - metal2.reach) / 2)

    # pins
    cell.pin("A", a_strap + reach, row[0], a_right, row[1])
    cell.pin("B", b_line - strip / 2, round(rail_half + m1.space, 4), b_line + strip / 2, row[0])
    cell.pin("X", flag_x[0], round(flag_y - strip / 2, 4), flag_x[1], round(flag_y + strip / 2, 4))

    metal2.verify()
    return cell


if __name__ == "__main__":
    main(build)
