"""xk_xor2_1 layout"""

from xorkit.layout import CellBuilder, main, schematic_devices

NAME = "xk_xor2_1"

# terminals on a grid of places one Metal2 pitch apart, so that a strap may stand on any of
# them; place p is at x = PITCH * (p + FIRST)
PITCH = 0.42
FIRST = 5

# (place, kind, net, device, gate contact side), left to right; '-' joins two fingers on
# an uncontacted diffusion, 'break' ends a piece of Activ
NMOS = [(-2, "c", "BN"), (-1, "g", "B", "N2", "up"), (0, "c", "VSS"), "break",
        (3, "c", "X"), (4, "g", "A", "N3", "down"), "-", (5, "g", "B", "N4", "up"), (6, "c", "VSS"),
        (7, "g", "BN", "N6", "up"), "-", (8, "g", "AN", "N5", "down"), (9, "c", "X"), "break",
        (12, "c", "VSS"), (13, "g", "A", "N1", "up"), (14, "c", "AN")]
PMOS = [(-2, "c", "BN"), (-1, "g", "B", "P2", "up"), (0, "c", "VDD"),
        (1, "g", "BN", "P6A", "down"), "-", (2, "g", "A", "P5A", "up"), (3, "c", "X"),
        (4, "g", "A", "P5B", "up"), "-", (5, "g", "BN", "P6B", "down"), (6, "c", "VDD"),
        (7, "g", "B", "P4A", "down"), "-", (8, "g", "AN", "P3A", "up"), (9, "c", "X"),
        (10, "g", "AN", "P3B", "up"), "-", (11, "g", "B", "P4B", "down"), (12, "c", "VDD"),
        (13, "g", "A", "P1", "up"), (14, "c", "AN")]

# straps: place and the places they join, as (half, what) with what a column, a gate contact
# or a track
STRAPS = {
    -2: ("BN", [("nmos", "column"), ("nmos", "t1"), ("pmos", "column")]),
    -1: ("B", [("nmos", "pad"), ("pmos", "pad"), ("pmos", "jog")]),
    1: ("BN", [("nmos", "t1"), ("pmos", "pad")]),
    3: ("X", [("nmos", "column"), ("nmos", "t0"), ("pmos", "column")]),
    4: ("A", [("nmos", "pad"), ("pmos", "pad")]),
    5: ("B", [("nmos", "pad"), ("pmos", "jog")]),
    7: ("BN", [("nmos", "pad"), ("nmos", "t1")]),
    8: ("AN", [("nmos", "pad"), ("pmos", "pad")]),
    9: ("X", [("nmos", "column"), ("nmos", "t0"), ("pmos", "column")]),
    11: ("B", [("pmos", "pad"), ("pmos", "jog")]),
    13: ("A", [("nmos", "pad"), ("pmos", "pad"), ("pmos", "t1")]),
    14: ("AN", [("nmos", "column"), ("pmos", "column"), ("pmos", "t0")]),
}

# Metal1 tracks: (half, track) -> net, first and last place; the gate contacts that reach
# a track by a Metal1 stub
TRACKS = {("nmos", "t0"): ("X", 3, 12), ("nmos", "t1"): ("BN", -2, 7),
          ("pmos", "t0"): ("AN", 8, 14), ("pmos", "t1"): ("A", 2, 13)}
# B joins its straps on a Metal2 bar over the PMOS tracks, higher than any other strap there
JOG = ("B", -1, 11)
STUBS = {("pmos", "t0"): [8, 10], ("pmos", "t1"): [2, 4]}
# gate contacts joined on the PMOS contact row under the rail side
BARS = {"BN": (1, 5), "B": (7, 11)}
# pins: X on a widened stretch of its track, A and B on the contact rows of the NMOS
# inverters, each over free places, so that Metal2 tracks of any offset reach them
PIN_STRETCHES = {"X": (("nmos", "t0"), 9, 12)}
ROW_PINS = {"A": (10, 13, 13), "B": (-1, 2, -1)}
PMOS_BOTTOM = 4.59


def place_x(place):
    return round(PITCH * (place + FIRST), 4)


def stack_options(row, devices):
    """Gates, diffusions and options of a stack from its place list."""
    gates, diffusions, centres, widths, pads, names = [], [], [], [], [], []
    pending = None
    for item in row:
        if item == "-":
            diffusions.append("-")
            continue
        if item == "break":
            pending = diffusions.pop()
            continue
        place, kind, net = item[:3]
        centres.append(place_x(place))
        if kind == "c":
            diffusions.append(f"{pending}|{net}" if pending else net)
            pending = None
        else:
            device, side = item[3:]
            gates.append(net)
            names.append(device)
            pads.append(side)
            widths.append(devices[device][1])
    return gates, diffusions, {"centres": centres, "widths": widths, "pads": pads, "devices": names}


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1 = rules.metal1
    devices = schematic_devices(NAME)
    for name, (_, _, count) in devices.items():
        if count != 1:
            raise ValueError(f"{NAME}: {name} has {count} fingers; the layout draws one a device")
    half = cell.strip_width / 2
    reach = cell.via_reach

    # stacks on the place grid
    n_gates, n_diff, n_opts = stack_options(NMOS, devices)
    p_gates, p_diff, p_opts = stack_options(PMOS, devices)
    p_opts["bottom"] = PMOS_BOTTOM
    # the PMOS contact bars run under the columns; both rings are tied along their legs (LU.d)
    p_opts["clear"] = ["down"]
    n_opts["ties"] = p_opts["ties"] = True
    setback = frame.side_setback
    cell.fit(cell.plan("nmos", n_gates, n_diff, **dict(n_opts, centres=[c - setback for c in n_opts["centres"]])),
             cell.plan("pmos", p_gates, p_diff, **dict(p_opts, centres=[c - setback for c in p_opts["centres"]])))
    nmos = cell.stack("nmos", n_gates, n_diff, **n_opts)
    pmos = cell.stack("pmos", p_gates, p_diff, **p_opts)
    placed = {"nmos": nmos, "pmos": pmos}

    def terminals(half_name):
        columns, fingers = {}, {}
        ci = fi = 0
        for item in (NMOS if half_name == "nmos" else PMOS):
            if item in ("-", "break"):
                continue
            if item[1] == "c":
                columns[item[0]] = ci
                ci += 1
            else:
                fingers[item[0]] = fi
                fi += 1
        return columns, fingers

    ends = {name: terminals(name) for name in placed}

    # track heights: NMOS over its top gate contacts, PMOS over its own
    n_pad_top = max(nmos.pad(i)[3] for i in range(len(n_gates)))
    t0 = round(n_pad_top + m1.space, 4)
    levels = {("nmos", "t0"): (t0, round(t0 + m1.width, 4))}
    levels["nmos", "t1"] = (round(t0 + m1.width + m1.space, 4), round(t0 + 2 * m1.width + m1.space, 4))
    p_pad_top = max(pmos.pad(i)[3] for i, side in enumerate(p_opts["pads"]) if side == "up")
    t0 = round(p_pad_top + m1.space, 4)
    for index, name in enumerate(("t0", "t1")):
        low = round(t0 + index * (m1.width + m1.space), 4)
        levels["pmos", name] = (low, round(low + m1.width, 4))
    if levels["nmos", "t1"][1] + m1.wide_space > frame.row - rules.rail.width / 2 + 1e-9:
        raise ValueError(f"{NAME}: the upper NMOS track comes within M1.e of the VDD rail")
    if levels["pmos", "t1"][1] + m1.wide_space > frame.height - rules.rail.width / 2 + 1e-9:
        raise ValueError(f"{NAME}: the upper PMOS track comes within M1.e of the VSS rail")

    # supplies
    cell.source_ties(nmos, pmos)

    # tracks, with a Via1 landing reaching away from the other track where a strap meets one
    for (half_name, track), (net, first, last) in TRACKS.items():
        low, high = levels[half_name, track]
        cell.metal1(place_x(first) - reach, low, place_x(last) + reach, high)
    order = {"nmos": ["t0", "t1"], "pmos": ["t0", "t1"]}

    def covers(half_name, track, place):
        spec = TRACKS.get((half_name, track))
        return spec is not None and spec[1] <= place <= spec[2]

    def via_span(half_name, track, place):
        """Via1 landing on a track, reaching away from a neighbouring track at this place."""
        low, high = levels[half_name, track]
        names = order[half_name]
        index = names.index(track)
        above = names[index + 1] if index + 1 < len(names) else None
        below = names[index - 1] if index > 0 else None
        if above is None or not covers(half_name, above, place):
            return (low, round(low + cell.strip_width, 4))
        if below is None or not covers(half_name, below, place):
            return (round(high - cell.strip_width, 4), high)
        raise ValueError(f"{NAME}: no room for a Via1 on the {half_name} {track} track at place {place}")

    # gate contacts to tracks, and the PMOS bars on the rail-side contact row
    for key, places in STUBS.items():
        half_name, track = key
        stack = placed[half_name]
        for place in places:
            pad = stack.pad(ends[half_name][1][place])
            x = place_x(place)
            cell.vertical(x, pad[1], levels[key][1])
    # each bar reaches a Via1's end cap past its end contacts, for a router's Via1 there
    for net, (first, last) in BARS.items():
        left, right = pmos.pad(ends["pmos"][1][first]), pmos.pad(ends["pmos"][1][last])
        cell.metal1(place_x(first) - reach, left[1], place_x(last) + reach, right[3])

    # straps
    jog_straps = []
    tops = []
    for place, (net, joins) in sorted(STRAPS.items()):
        x = place_x(place)
        ys = []
        for half_name, what in joins:
            stack = placed[half_name]
            columns, fingers = ends[half_name]
            if what == "column":
                index = columns[place]
                if stack.plan.columns[index][0] != net:
                    raise ValueError(f"{NAME}: strap {net} at place {place} meets a {stack.plan.columns[index][0]} column")
                cx, y0, y1 = stack.column(index)
                y = round((y0 + y1) / 2, 4)
                cell.landing(x, y)
            elif what == "pad":
                index = fingers[place]
                if stack.plan.gates[index] != net:
                    raise ValueError(f"{NAME}: strap {net} at place {place} meets a {stack.plan.gates[index]} gate")
                pad = stack.pad(index)
                y = round((pad[1] + pad[3]) / 2, 4)
                # the landing reaches towards the Activ for M1.d
                tall = rules.snap(m1.min_area / (2 * reach))
                y0, y1 = y - half, y + half
                if stack.plan.pads[index] == "up":
                    y0 = round(y1 - tall, 4)
                else:
                    y1 = round(y0 + tall, 4)
                cell.metal1(x - reach, y0, x + reach, y1)
            elif what == "jog":
                jog_straps.append((x, ys))
                continue
            else:
                track_net, first, last = TRACKS[half_name, what]
                if track_net != net or not first <= place <= last:
                    raise ValueError(f"{NAME}: strap {net} at place {place} misses the {half_name} {what} track")
                span = via_span(half_name, what, place)
                y = round((span[0] + span[1]) / 2, 4)
                cell.metal1(x - reach, span[0], x + reach, span[1])
            ys.append(y)
        if not jog_straps or jog_straps[-1][0] != x:
            cell.strap(x, ys, land=False)
            tops.append((x, max(ys)))

    # the B bar on Metal2 clears every other strap under it by Mn.b
    m2 = rules.metal2
    net, first, last = JOG
    half_m2 = max(m2.width, rules.via1.size + 2 * m2.enclosure) / 2
    m2_reach = rules.via1.size / 2 + m2.endcap
    x0, x1 = place_x(first) - m2_reach, place_x(last) + m2_reach
    under = [top for x, top in tops if x0 - half_m2 - m2.space < x < x1 + half_m2 + m2.space]
    jog_low = rules.snap(max(under) + m2_reach + m2.space)
    cell.metal2(x0, jog_low, x1, round(jog_low + m2.width, 4))
    for x, ys in jog_straps:
        for y in ys:
            cell.via(x, y)
        cell.metal2(x - half_m2, min(ys) - m2_reach, x + half_m2, round(jog_low + m2.width, 4))

    # pins
    for net, (key, first, last) in PIN_STRETCHES.items():
        low, high = levels[key]
        spans = {via_span(key[0], key[1], place) for place in range(first, last + 1)}
        if len(spans) != 1:
            raise ValueError(f"{NAME}: the {net} pin widens its track both ways")
        y0, y1 = spans.pop()
        box = (place_x(first) - reach, y0, place_x(last) + reach, y1)
        cell.pin(net, *box)
    for net, (first, last, gate) in ROW_PINS.items():
        row = nmos.pad(ends["nmos"][1][gate])
        cell.pin(net, place_x(first) - reach, row[1], place_x(last) + reach, row[3])

    # straps keep Mn.b from each other
    places = sorted(STRAPS)
    pitch = max(rules.metal2.width, rules.via1.size + 2 * rules.metal2.enclosure) + rules.metal2.space
    for a, b in zip(places, places[1:]):
        if place_x(b) - place_x(a) < pitch - 1e-9:
            raise ValueError(f"{NAME}: straps at places {a} and {b} come within Mn.b")
    return cell


if __name__ == "__main__":
    main(build)
