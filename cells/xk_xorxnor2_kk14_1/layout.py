"""xk_xorxnor2_kk14_1 layout"""

import math

from xorkit import ROOT
from xorkit.layout import CellBuilder, main
from xorkit.switch import read_netlist

NAME = "xk_xorxnor2_kk14_1"

# fingers left to right as (device, gate, gate contact side) between diffusion nets; 'L|R'
# is a break
NMOS = [("N1", "A", "down"), ("N2", "B", "down"), ("N3", "AN", "up"), ("N4", "X", "up")]
NMOS_DIFFUSIONS = ["VSS", "AN", "X|X", "B|VSS", "XN"]
# the series pull-up as pairs of fingers mirrored about X, MP contacted on both sides
PMOS = [("P1", "A", "up"), ("P2", "B", "up"), ("P3", "AN", "up"), ("P3", "AN", "up"),
        ("P2", "B", "up"), ("P4", "X", "up")]
PMOS_DIFFUSIONS = ["AN", "VDD", "MP", "X", "MP", "VDD", "XN"]


def finger_widths(kind, stack, diffusions, window):
    """Finger widths of a stack from the schematic. A device takes as many fingers as its
    stack's window needs, and the schematic's ng and the stack must both agree."""
    circuit = {d.name: d for d in read_netlist(ROOT / "cells" / NAME / f"{NAME}.spice", NAME).devices}
    for index, (name, gate, _) in enumerate(stack):
        device = circuit[name]
        sides = {diffusions[index].split("|")[-1], diffusions[index + 1].split("|")[0]}
        if device.kind != kind or device.gate != gate or sides != {device.drain, device.source}:
            raise ValueError(f"{NAME}: a finger of {name} joins {'/'.join(sorted(sides))} under {gate}, "
                             f"not {device.drain}/{device.source} under {device.gate}")
    widths = {}
    for device in circuit.values():
        if device.kind != kind:
            continue
        total = round(device.param("w") * 1e6, 4)
        count = math.ceil(round(total / window, 6))
        drawn = sum(1 for name, _, _ in stack if name == device.name)
        ng = round(device.param("ng"))
        if ng != count or drawn != count:
            raise ValueError(f"{NAME}: {device.name} is {total} um wide and needs {count} fingers in the "
                             f"{window} um {kind} window, but has ng={ng} and {drawn} drawn")
        widths[device.name] = round(total / count, 4)
    return [widths[name] for name, _, _ in stack]


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, via, contact = rules.metal1, rules.via1, rules.contact
    snap = rules.snap
    strip, reach = cell.strip_width, cell.via_reach
    half = m1.width / 2
    landing_height = round(2 * reach, 4)
    pitch = snap(max(rules.metal2.width + rules.metal2.space, via.size + via.space, strip + m1.space))
    rail_half = rules.rail.width / 2

    def round_up(value):
        return round(math.ceil(round(value / rules.grid, 6)) * rules.grid, 4)

    # plans
    nmos_options = {"widths": finger_widths("nmos", NMOS, NMOS_DIFFUSIONS, frame.nmos_window),
                    "pads": [p for _, _, p in NMOS], "devices": [d for d, _, _ in NMOS], "clear": ["down"]}
    pmos_options = {"widths": finger_widths("pmos", PMOS, PMOS_DIFFUSIONS, frame.pmos_window),
                    "pads": [p for _, _, p in PMOS], "devices": [d for d, _, _ in PMOS]}
    nmos_gates, pmos_gates = [g for _, g, _ in NMOS], [g for _, g, _ in PMOS]

    # PMOS height: the X column clears the MP bar under it, and the bar keeps M1.e from the rail
    mp_bar = (round(frame.row + rail_half + m1.wide_space, 4), 0.0)
    mp_bar = (mp_bar[0], round(mp_bar[0] + m1.width, 4))
    trial = cell.plan("pmos", pmos_gates, PMOS_DIFFUSIONS, **pmos_options)
    rise = mp_bar[1] + m1.space - trial.column_metal(3)[1]
    pmos_options["bottom"] = round_up(trial.bottom + max(0.0, rise))
    pmos_trial = cell.plan("pmos", pmos_gates, PMOS_DIFFUSIONS, **pmos_options)
    if pmos_trial.column_metal(3)[1] < mp_bar[1] + m1.space - 1e-9:
        raise ValueError(f"{NAME}: the X column comes within M1.b of the MP bar")

    # NMOS height: gate contact landings and the B bar clear the rail
    trial = cell.plan("nmos", nmos_gates, NMOS_DIFFUSIONS, **nmos_options)
    pad = trial.pad_metal(0)
    rail_top = rail_half
    nmos_options["bottom"] = round_up(trial.bottom + max(0.0, rail_top + m1.space - (pad[3] - landing_height),
                                                   rail_top + m1.wide_space - pad[1]))

    # NMOS places under the PMOS straps, relative to the PMOS Activ: N1 under P1, N2 under the
    # first P2 finger, N3's drain under the X column and N4's drain under the XN column. N1's
    # source stands off so that its tie passes the A landing.
    base = pmos_trial.pieces[0][0]
    finger = round(contact.size / 2 + contact.gate_space + rules.gate.length / 2, 4)
    n1_gate, n2_gate = pmos_trial.finger_centre(0) - base, pmos_trial.finger_centre(1) - base
    x_column, xn_column = pmos_trial.column_x(3) - base, pmos_trial.column_x(6) - base
    stand_off = round(strip / 2 + m1.space + contact.size / 2, 4)
    relative = [n1_gate - stand_off, n1_gate, n1_gate + finger, n2_gate, n2_gate + finger,
                x_column, x_column + finger, x_column + 2 * finger,
                xn_column - 2 * finger, xn_column - finger, xn_column]
    nmos_left = relative[0] - contact.size / 2 - contact.activ_enclosure
    offset = round(max(0.0, -nmos_left), 4)
    pmos_start = round(base + offset, 4)
    nmos_plan = cell.plan("nmos", nmos_gates, NMOS_DIFFUSIONS,
                          centres=[round(pmos_start + r, 4) for r in relative], **nmos_options)
    pmos_plan = cell.plan("pmos", pmos_gates, PMOS_DIFFUSIONS, start=pmos_start, **pmos_options)
    cell.fit(nmos_plan, pmos_plan)

    # stacks
    shift = snap((cell.span - max(nmos_plan.span, pmos_plan.span)) / 2)
    left = round(frame.side_setback + pmos_start + shift, 4)
    pmos = cell.stack("pmos", pmos_gates, PMOS_DIFFUSIONS, start=left, **pmos_options)
    nmos = cell.stack("nmos", nmos_gates, NMOS_DIFFUSIONS, centres=[round(left + r, 4) for r in relative],
                      **nmos_options)
    pmos_gate = [pmos.gate_x(i) for i in range(len(PMOS))]
    pmos_pad = [pmos.pad(i) for i in range(len(PMOS))]
    pmos_column = [pmos.column(i) for i in range(len(PMOS_DIFFUSIONS))]
    nmos_gate = [nmos.gate_x(i) for i in range(len(NMOS))]
    nmos_pad = [nmos.pad(i) for i in range(len(NMOS))]
    nmos_column = {net: [nmos.column(i) for i in nmos.columns_of(net)]
                   for net in ("VSS", "AN", "X", "B", "XN")}

    # strap places
    an_strap = round(pmos_gate[0] - pitch, 4)
    a_strap, b_strap, x_strap, xn_strap = pmos_gate[0], pmos_gate[1], pmos_column[3][0], pmos_column[6][0]
    # the second B strap clears the AN bar over the PMOS stack and the VSS tie under it
    b2_strap = snap(pmos_pad[3][2] + m1.space + strip / 2)
    vss_tie = nmos_column["VSS"][1][0]
    if b2_strap + strip / 2 + m1.space > vss_tie - half + 1e-9 or b2_strap - x_strap < pitch - 1e-9:
        raise ValueError(f"{NAME}: no room for the second B strap at {b2_strap}")

    # supplies
    cell.source_ties(nmos, pmos)

    # PMOS levels
    pad_bottom = pmos_pad[0][1]
    row_via_y = round(pad_bottom + reach, 4)
    row_top = round(pad_bottom + landing_height, 4)
    pmos_track1 = (round(row_top + m1.space, 4), round(row_top + m1.space + strip, 4))
    pmos_track2 = (round(pmos_track1[1] + m1.space, 4), round(pmos_track1[1] + m1.space + strip, 4))
    if pmos_track2[1] + m1.wide_space > 2 * frame.row - rail_half + 1e-9:
        raise ValueError(f"{NAME}: the X track over the PMOS stack meets the VSS rail")
    column_via_y = round(pmos_column[3][1] + reach, 4)

    # MP under the stack
    for index in (2, 4):
        x, bottom, _ = pmos_column[index]
        cell.vertical(x, mp_bar[0], bottom)
    cell.metal1(pmos_column[2][0] - half, mp_bar[0], pmos_column[4][0] + half, mp_bar[1])

    # A and B landings, widened apart for M1.d
    extra = snap(m1.min_area / landing_height - strip)
    for index, side in ((0, -1), (1, 1)):
        x = pmos_gate[index]
        cell.metal1(x - strip / 2 + min(0, side) * extra, pad_bottom,
                    x + strip / 2 + max(0, side) * extra, row_top)
    cell.metal1(pmos_pad[4][0], pmos_pad[4][1], b2_strap, pmos_pad[4][3])
    cell.landing(b2_strap, row_via_y)

    # AN track
    cell.metal1(pmos_pad[2][0], pmos_pad[2][1], pmos_pad[3][2], pmos_pad[3][3])
    cell.vertical(pmos_gate[2], pmos_pad[2][1], pmos_track1[1])
    cell.metal1(an_strap - reach, pmos_track1[0], pmos_gate[2] + half, pmos_track1[1])
    cell.metal1(an_strap - strip / 2, column_via_y - reach, pmos_column[0][0], column_via_y + reach)

    # X track and pin
    cell.vertical(pmos_gate[5], pmos_pad[5][1], pmos_track2[1])
    cell.landing(x_strap, column_via_y)
    x_pin = (round(x_strap - reach, 4), pmos_track2[0], pmos.activ_right, pmos_track2[1])

    # XN landing
    cell.landing(xn_strap, column_via_y)

    # NMOS levels
    nmos_top = max(nmos.column(i)[2] for i in range(len(nmos_plan.columns)))
    nmos_track1 = (round(nmos_top + m1.space, 4), round(nmos_top + m1.space + strip, 4))
    nmos_track2 = (round(nmos_track1[1] + m1.space, 4), round(nmos_track1[1] + m1.space + strip, 4))
    if nmos_track2[1] + m1.wide_space > frame.row - rail_half + 1e-9:
        raise ValueError(f"{NAME}: the X track over the NMOS stack meets the VDD rail")
    pad_top = nmos_pad[0][3]
    pad_via_y = round(pad_top - reach, 4)

    # A and B landings and the B bar
    landing_bottom = round(pad_top - landing_height, 4)
    cell.metal1(nmos_gate[0] - strip / 2, landing_bottom, nmos_gate[0] + strip / 2 + extra, pad_top)
    cell.metal1(nmos_gate[1] - strip / 2, landing_bottom, nmos_gate[1] + strip / 2, pad_top)
    (b_column, b_column_bottom, b_column_top), = nmos_column["B"]
    cell.vertical(b_column, nmos_pad[1][1], b_column_bottom)
    b_pin = (round(nmos_gate[1] - strip / 2, 4), nmos_pad[1][1], round(b_column + half, 4), pad_top)

    # X across the break
    (x_left, x_left_bottom, _), (x_right, x_right_bottom, x_right_top) = nmos_column["X"]
    bar = max(x_left_bottom, x_right_bottom)
    cell.metal1(x_left - half, bar, x_right + half, round(bar + m1.width, 4))
    nmos_column_via_y = round(x_right_top - reach, 4)
    # the landing reaches down to the bar, which leaves no M1.b notch between them
    cell.metal1(x_right - strip / 2, bar, x_right + strip / 2, x_right_top)

    # second B landing
    if abs(b_column_top - x_right_top) > 1e-6:
        raise ValueError(f"{NAME}: N3's columns end at different heights")
    cell.metal1(b_column - half, round(nmos_column_via_y - reach, 4),
                b2_strap + strip / 2, round(nmos_column_via_y + reach, 4))

    # AN track
    (an_column, _, an_column_top), = nmos_column["AN"]
    cell.vertical(an_column, an_column_top, nmos_track1[1])
    cell.vertical(nmos_gate[2], nmos_pad[2][1], nmos_track1[1])
    cell.metal1(an_strap - reach, nmos_track1[0], nmos_gate[2] + half, nmos_track1[1])

    # X track
    cell.vertical(nmos_gate[3], nmos_pad[3][1], nmos_track2[1])
    cell.metal1(x_strap - reach, nmos_track2[0], nmos_gate[3] + half, nmos_track2[1])

    # XN pin line
    (xn_column_x, _, xn_column_top), = nmos_column["XN"]
    xn_via_y = round(xn_column_top - reach, 4)
    cell.landing(xn_column_x, xn_via_y)
    xn_line = round(xn_column_x + pitch, 4)
    cell.metal1(xn_column_x, round(xn_via_y - strip / 2, 4), xn_line, round(xn_via_y + strip / 2, 4))
    line_bottom = round(rail_top + m1.space, 4)
    xn_pin = (round(xn_line - strip / 2, 4), line_bottom, round(xn_line + strip / 2, 4), nmos_track1[1])

    # A reaches its pin line on a Metal2 jog under the stack, because N1's source tie stands
    # between the A landing and the free side of the cell
    vss_left = nmos_column["VSS"][0][0]
    a_line = round(vss_left - half - m1.space - strip / 2, 4)
    a_pin = (round(a_line - strip / 2, 4), line_bottom,
             round(a_line + strip / 2, 4), round(nmos_track1[0] - m1.space, 4))
    cell.via(a_line, pad_via_y)
    metal2_half = max(rules.metal2.width, via.size + 2 * rules.metal2.enclosure) / 2
    metal2_reach = via.size / 2 + rules.metal2.endcap
    cell.metal2(a_line - metal2_reach, pad_via_y - metal2_half,
                a_strap + metal2_reach, pad_via_y + metal2_half)

    # straps over the rail
    nmos_track1_y = round((nmos_track1[0] + nmos_track1[1]) / 2, 4)
    nmos_track2_y = round((nmos_track2[0] + nmos_track2[1]) / 2, 4)
    pmos_track1_y = round((pmos_track1[0] + pmos_track1[1]) / 2, 4)
    pmos_track2_y = round((pmos_track2[0] + pmos_track2[1]) / 2, 4)
    cell.strap(an_strap, [nmos_track1_y, column_via_y, pmos_track1_y], land=False)
    cell.strap(a_strap, [pad_via_y, row_via_y], land=False)
    cell.strap(b_strap, [pad_via_y, row_via_y], land=False)
    cell.strap(x_strap, [nmos_column_via_y, nmos_track2_y, column_via_y, pmos_track2_y], land=False)
    cell.strap(b2_strap, [nmos_column_via_y, row_via_y], land=False)
    cell.strap(xn_strap, [xn_via_y, column_via_y], land=False)

    # pins
    cell.pin("A", *a_pin)
    cell.pin("B", *b_pin)
    cell.pin("X", *x_pin)
    cell.pin("XN", *xn_pin)
    return cell


if __name__ == "__main__":
    main(build)
