"""xk_xor2_1 layout"""

from xorkit.channel import Channel
from xorkit.layout import CellBuilder, alternate, main, schematic_fingers

TRACKS = [0.87, 1.29, 1.71, 2.13, 2.55]



def series(first_fingers, second_fingers, outer_first, middle, outer_second):
    """Diffusions of two devices in series sharing the middle node."""
    first = alternate(first_fingers, middle, outer_first)[::-1]
    second = alternate(second_fingers, middle, outer_second)
    if first[-1] != middle:
        raise ValueError("the first device must end on the shared node")
    return first[:-1] + second


def build():
    cell = CellBuilder("xk_xor2_1")
    rules, frame = cell.rules, cell.frame
    fingers = schematic_fingers(cell)
    m1 = rules.metal1
    ring = rules.ring.width
    pin_width = cell.strip_width
    via_reach = rules.via1.size / 2 + rules.via1.metal1_endcap
    escape_top = round(frame.row - rules.rail.width / 2 - m1.space - via_reach, 4)

    # lower half: A-and-B pull-down, A-and-not-B pull-up, inverter on A
    f = fingers
    na_gates = ["B"] * f["N4"] + ["A"] * f["N3"]
    na_diff = series(f["N4"], f["N3"], "VSS", "DN1", "X")
    pa_gates = ["B"] * f["P4"] + ["AN"] * f["P3"]
    pa_diff = series(f["P4"], f["P3"], "X", "UP1", "VDD")
    n1_gates, n1_diff = ["A"] * f["N1"], alternate(f["N1"], "AN", "VSS")
    p1_gates, p1_diff = ["A"] * f["P1"], alternate(f["P1"], "AN", "VDD")

    # upper half: inverter on B, neither pull-down, B-and-not-A pull-up
    n2_gates, n2_diff = ["B"] * f["N2"], alternate(f["N2"], "BN", "VSS")
    if n2_diff[-1] != "BN":
        n2_diff = n2_diff[::-1]
    p2_gates, p2_diff = ["B"] * f["P2"], alternate(f["P2"], "BN", "VDD")
    nb_gates = ["BN"] * f["N6"] + ["AN"] * f["N5"]
    nb_diff = series(f["N6"], f["N5"], "VSS", "DN2", "X")
    pb_gates = ["BN"] * f["P6"] + ["A"] * f["P5"]
    pb_diff = series(f["P6"], f["P5"], "X", "UP2", "VDD")

    # places
    na_plan = cell.plan("nmos", na_gates, na_diff)
    x = cell.grid_offset(na_plan, "B")
    n2_span = cell.plan("nmos", n2_gates, n2_diff).span
    na = cell.stack("nmos", na_gates, na_diff, x)
    n1 = cell.stack("nmos", n1_gates, n1_diff, na.right - ring)
    pa = cell.stack("pmos", pa_gates, pa_diff, x)
    p1 = cell.stack("pmos", p1_gates, p1_diff, pa.right - ring)
    n2 = cell.stack("nmos", n2_gates, n2_diff, x, upper=True)
    p2 = cell.stack("pmos", p2_gates, p2_diff, x, span=n2_span, upper=True)
    nb = cell.stack("nmos", nb_gates, nb_diff, n2.right - ring, upper=True)
    pb = cell.stack("pmos", pb_gates, pb_diff, p2.right - ring, upper=True)

    # escapes over and beyond the right ring legs
    strap_pitch = 0.46
    first_escape = round(max(n1.right, nb.right, p1.right, pb.right) - ring / 2, 4)
    escapes = {net: round(first_escape + i * strap_pitch, 4) for i, net in enumerate(["A", "AN", "X"])}
    edge = escapes["X"] + rules.via1.size / 2 + rules.metal2.endcap + rules.metal2.edge_setback
    cell.set_width(edge - rules.ring.setback)

    # rails
    for placed, upper in ((na, False), (n1, False), (n2, True), (nb, True)):
        for index in placed.columns_of("VSS"):
            centre, _, top = placed.column(index)
            cell.vertical(centre, 0.0, top, upper=upper)
    for placed, upper in ((pa, False), (p1, False), (p2, True), (pb, True)):
        for index in placed.columns_of("VDD"):
            centre, bottom, _ = placed.column(index)
            cell.vertical(centre, bottom, frame.row, upper=upper)

    # B pins on the aligned gate contacts of both halves, joined by a strap at their top
    b_strips = {upper: cell.pad_strip("B", low, high, top=escape_top + via_reach, upper=upper)
                for upper, low, high in ((False, na, pa), (True, n2, p2))}
    cell.strap(b_strips[False][0], escape_top)

    # BN: a strip between the aligned BN gate contacts, and bars from the inverter's outputs
    # where the supply columns leave the other way
    bn_x, *bn_strip = cell.pad_strip("BN", nb, pb, upper=True, pin=False)
    bn_bars = []
    for placed, side in ((n2, 1), (p2, -1)):
        columns = [placed.column(i) for i in placed.columns_of("BN")]
        if placed is n2:
            # the last column meets the strip at contact height
            centre, bottom, top = columns[-1]
            middle = (bottom + top) / 2
            cell.horizontal(centre, bn_x, middle, upper=True)
            bn_bars.append((centre, middle - m1.width / 2, bn_x, middle + m1.width / 2))
        bar_y = round(columns[0][2] + m1.space + m1.width / 2, 4) if side == 1 else \
            round(columns[0][1] - m1.space - m1.width / 2, 4)
        for centre, bottom, top in columns:
            cell.vertical(centre, top if side == 1 else bar_y, bar_y if side == 1 else bottom, upper=True)
        cell.horizontal(columns[0][0] - m1.width / 2, bn_x, bar_y, upper=True)
        bn_bars.append((columns[0][0] - m1.width / 2, bar_y - m1.width / 2, bn_x, bar_y + m1.width / 2))
        for centre, bottom, top in columns:
            y0, y1 = (top, bar_y) if side == 1 else (bar_y, bottom)
            bn_bars.append((centre - m1.width / 2, min(y0, y1), centre + m1.width / 2, max(y0, y1)))

    def channel(upper, stacks_up, stacks_down):
        route = Channel(cell, TRACKS, upper=upper, wide_pads=True)
        if upper:
            route.obstacle("BN", bn_x - pin_width / 2, bn_strip[0], bn_x + pin_width / 2, bn_strip[1])
            for box in bn_bars:
                route.obstacle("BN", *box)
        for placed in stacks_up + stacks_down:
            route.stack(placed)
        route.rails()
        b_x, b_low, b_high = b_strips[upper]
        route.obstacle("B", b_x - pin_width / 2, b_low, b_x + pin_width / 2, b_high)
        for placed in stacks_up:
            for index, (net, _) in enumerate(placed.plan.columns):
                if net not in ("VSS", "BN"):
                    centre, _, top = placed.column(index)
                    route.terminal(net, centre, top, 1)
            for net in placed.plan.pads:
                if net not in ("B", "BN"):
                    pad = placed.pad(net)
                    route.terminal(net, (pad[0] + pad[2]) / 2, pad[3] + m1.endcap, 1)
        for placed in stacks_down:
            for index, (net, _) in enumerate(placed.plan.columns):
                if net not in ("VDD", "BN"):
                    centre, bottom, _ = placed.column(index)
                    route.terminal(net, centre, bottom, -1)
            for net in placed.plan.pads:
                if net not in ("B", "BN"):
                    pad = placed.pad(net)
                    route.terminal(net, (pad[0] + pad[2]) / 2, pad[1] - m1.endcap, -1)
        return route

    lower = channel(False, [na, n1], [pa, p1])
    upper = channel(True, [n2, nb], [p2, pb])

    # escapes, straps, and pins on the lower escapes
    for route in (lower, upper):
        for net in escapes:
            route.escape(net, escapes[net], escape_top)
        route.route()
    for net, x_escape in escapes.items():
        cell.strap(x_escape, escape_top)
        if net in ("A", "X"):
            track = lower.result[net]
            cell.pin(net, x_escape - pin_width / 2, round(track - via_reach, 4), x_escape + pin_width / 2,
                     round(escape_top + via_reach, 4))
    print(f"tracks lower {lower.result}, upper {upper.result}")
    return cell


if __name__ == "__main__":
    main(build)
