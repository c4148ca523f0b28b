"""xk_xorxnor2_kim22_1 layout"""

from xorkit.channel import Channel
from xorkit.layout import CellBuilder, alternate, main, schematic_fingers

TRACKS = [0.91, 1.38, 1.85, 2.32, 2.79]



def build():
    cell = CellBuilder("xk_xorxnor2_kim22_1")
    rules, frame = cell.rules, cell.frame
    fingers = schematic_fingers(cell)
    m1 = rules.metal1
    ring = rules.ring.width
    pin_width = cell.strip_width

    # lower half: input inverter's N1, the B stage and the restoring PMOS
    n1, n2 = fingers["N1"], fingers["N2"]
    s1_gates = ["A"] * n1 + ["B"] * n2
    s1_diff = alternate(n1, "VSS", "AN")[:-1] + alternate(n2, "AN", "X")
    p3, p2, p1 = fingers["P3"], fingers["P2"], fingers["P1"]
    s2_gates = ["A"] * p3 + ["B"] * p2
    s2_diff = alternate(p3, "X", "B")[:-1] + alternate(p2, "X", "A")
    s3_gates = ["A"] * p1
    s3_diff = alternate(p1, "AN", "VDD")

    # upper half: the N3 pass device and the output inverter
    n4, n3, p4 = fingers["N4"], fingers["N3"], fingers["P4"]
    s4_gates, s4_diff = ["X"] * n4, alternate(n4, "XN", "VSS")
    s5_gates, s5_diff = ["AN"] * n3, alternate(n3, "B", "X")
    s6_gates, s6_diff = ["X"] * p4, alternate(p4, "XN", "VDD")

    # widths and places
    s1_plan = cell.plan("nmos", s1_gates, s1_diff)
    x = cell.grid_offset(s1_plan, "A")
    straps = 3
    strap_pitch = 0.42
    b_contact = s1_plan.pad_contact("B")
    last_strap = x + (b_contact[0] + b_contact[2]) / 2 + (straps - 1) * strap_pitch
    reach = rules.via1.size / 2 + rules.metal2.endcap
    edge = last_strap + reach + rules.metal2.edge_setback - rules.ring.setback
    cell.set_width(max(x + s1_plan.span, edge))
    s1 = cell.stack("nmos", s1_gates, s1_diff, x)
    s2 = cell.stack("pmos", s2_gates, s2_diff, x)
    s3 = cell.stack("pmos", s3_gates, s3_diff, s2.right - ring)
    s4 = cell.stack("nmos", s4_gates, s4_diff, x, upper=True)
    s5 = cell.stack("nmos", s5_gates, s5_diff, s4.right - ring, upper=True)
    s6 = cell.stack("pmos", s6_gates, s6_diff, x, upper=True)

    # rails
    for placed, upper in ((s1, False), (s4, True)):
        for index in placed.columns_of("VSS"):
            centre, _, top = placed.column(index)
            cell.vertical(centre, 0.0, top, upper=upper)
    for placed, upper in ((s3, False), (s6, True)):
        for index in placed.columns_of("VDD"):
            centre, bottom, _ = placed.column(index)
            cell.vertical(centre, bottom, frame.row, upper=upper)

    escape_top = round(frame.row - rules.rail.width / 2 - m1.space - rules.via1.size / 2 - rules.via1.metal1_endcap, 4)
    b_pad = s1.pad("B")
    strap_x = [round((b_pad[0] + b_pad[2]) / 2, 4)]
    for _ in range(straps - 1):
        strap_x.append(round(strap_x[-1] + strap_pitch, 4))
    escapes = dict(zip(["B", "AN", "X"], strap_x))

    # lower channel
    lower = Channel(cell, TRACKS)
    for placed in (s1, s2, s3):
        lower.stack(placed)
    lower.rails()
    lower.tap("A", *cell.pad_strip("A", s1, s2), pin_width)
    b_strip = (round(b_pad[1] - m1.endcap, 4), round(escape_top + rules.via1.size / 2 + rules.via1.metal1_endcap, 4))
    cell.pin("B", escapes["B"] - pin_width / 2, b_strip[0], escapes["B"] + pin_width / 2, b_strip[1])
    lower.tap("B", escapes["B"], *b_strip, pin_width)
    for index, (net, _) in enumerate(s1.plan.columns):
        if net in ("AN", "X"):
            centre, _, top = s1.column(index)
            lower.terminal(net, centre, top, 1)
    for placed in (s2, s3):
        for index, (net, _) in enumerate(placed.plan.columns):
            if net != "VDD":
                centre, bottom, _ = placed.column(index)
                lower.terminal(net, centre, bottom, -1)
    for placed, net in ((s2, "B"), (s3, "A")):
        pad = placed.pad(net)
        lower.terminal(net, (pad[0] + pad[2]) / 2, pad[1] - m1.endcap, -1)
    for net in ("AN", "X"):
        lower.escape(net, escapes[net], escape_top)
    lower.route()

    # upper channel
    upper = Channel(cell, TRACKS, upper=True)
    for placed in (s4, s5, s6):
        upper.stack(placed)
    upper.rails()
    upper.tap("X", *cell.pad_strip("X", s4, s6, upper=True), pin_width)
    xn_x = round(s6.right + 0.6, 4)
    xn_strip = (round(frame.ntap_bottom, 4), round(escape_top, 4))
    cell.pin("XN", xn_x - pin_width / 2, xn_strip[0], xn_x + pin_width / 2, xn_strip[1], upper=True)
    upper.tap("XN", xn_x, *xn_strip, pin_width)
    for placed in (s4, s5):
        for index, (net, _) in enumerate(placed.plan.columns):
            if net != "VSS":
                centre, _, top = placed.column(index)
                upper.terminal(net, centre, top, 1)
    for index, (net, _) in enumerate(s6.plan.columns):
        if net != "VDD":
            centre, bottom, _ = s6.column(index)
            upper.terminal(net, centre, bottom, -1)
    an_pad = s5.pad("AN")
    upper.terminal("AN", (an_pad[0] + an_pad[2]) / 2, an_pad[3] + m1.endcap, 1)
    for net in ("B", "AN", "X"):
        upper.escape(net, escapes[net], escape_top)
    upper.route()

    # straps over the VDD rail
    for net in ("B", "AN", "X"):
        cell.strap(escapes[net], escape_top)
    print(f"tracks lower {lower.result}, upper {upper.result}")
    return cell


if __name__ == "__main__":
    main(build)
