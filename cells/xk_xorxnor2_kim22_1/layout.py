"""xk_xorxnor2_kim22_1 layout"""

from xorkit import ROOT
from xorkit.layout import CellBuilder, main
from xorkit.switch import read_netlist

NAME = "xk_xorxnor2_kim22_1"

# (device, left diffusion, gate, right diffusion), left to right; the same places in both stacks
NMOS = [("N1", "VSS", "A", "AN"), ("N3", "X", "AN", "B"), ("N2", "AN", "B", "X"), ("N4", "VSS", "X", "XN")]
PMOS = [("P1", "VDD", "A", "AN"), ("P3", "X", "A", "B"), ("P2", "A", "B", "X"), ("P4", "VDD", "X", "XN")]

# Metal1 tracks: net -> places it joins
NMOS_TRACK1 = {"AN": (2, 6), "X": (8, 10)}
NMOS_TRACK2 = {"B": (5, 7)}
PMOS_TRACK = {"A": (1, 6)}
# pins: diffusion risers at places where no strap comes within reach of a router's Via1, and
# the X track over the PMOS stack (a gate contact's Via1 landing may serve too)
PINS = {"A": ("pmos", 6), "B": ("nmos", 5), "X": ("far", None), "XN": ("nmos", 11)}


def widths():
    """Width of each device from the schematic; every device is one finger."""
    circuit = read_netlist(ROOT / "cells" / NAME / f"{NAME}.spice", NAME)
    found = {}
    for device in circuit.devices:
        if round(device.param("ng")) != 1:
            raise ValueError(f"{NAME}: {device.instance} has ng={device.param('ng'):g}; the layout "
                             f"draws each device as one finger")
        found[device.name] = (device, round(device.param("w") * 1e6, 4))
    for pieces in (NMOS, PMOS):
        for name, left, gate, right in pieces:
            device = found[name][0]
            if device.gate != gate or {device.drain, device.source} != {left, right}:
                raise ValueError(f"{NAME}: {name} is {device.drain}/{device.gate}/{device.source} in the "
                                 f"schematic, not {left}/{gate}/{right}")
    return {name: width for name, (_, width) in found.items()}


def diffusions(pieces):
    """Diffusion nets of a stack of one-finger pieces, broken between pieces."""
    nets = [pieces[0][1]]
    for (_, _, _, right), (_, left, _, _) in zip(pieces, pieces[1:]):
        nets.append(f"{right}|{left}")
    nets.append(pieces[-1][3])
    return nets


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, via, m2 = rules.metal1, rules.via1, rules.metal2
    strip = cell.strip_width
    reach = cell.via_reach
    landing_height = round(2 * reach, 4)
    size = widths()

    # the grid: terminals one Metal2 pitch apart, three to a piece
    pitch = rules.snap(max(max(m2.width, via.size + 2 * m2.enclosure) + m2.space, via.size + via.space,
                           strip + m1.space))
    options = {}
    for kind, pieces in (("nmos", NMOS), ("pmos", PMOS)):
        options[kind] = {"widths": [size[p[0]] for p in pieces], "devices": [p[0] for p in pieces],
                         "pads": ["up" if kind == "nmos" else "down"] * len(pieces)}
    trial = cell.plan("nmos", [p[2] for p in NMOS], diffusions(NMOS), **options["nmos"])
    gap = round(3 * pitch - (trial.finger_centre(1) - trial.finger_centre(0)) + rules.activ.space, 4)
    for kind in options:
        options[kind]["gaps"] = [gap] * (len(NMOS) - 1)
    # PMOS Activ as high as its window allows, for the A track under it
    options["pmos"]["bottom"] = round(frame.pmos_top - max(size[p[0]] for p in PMOS), 4)
    n_plan = cell.plan("nmos", [p[2] for p in NMOS], diffusions(NMOS), **options["nmos"])
    p_plan = cell.plan("pmos", [p[2] for p in PMOS], diffusions(PMOS), **options["pmos"])
    cell.fit(n_plan, p_plan)
    length = n_plan.pieces[-1][1] - n_plan.pieces[0][0]
    start = rules.snap((cell.width - length) / 2)
    nmos = cell.stack("nmos", [p[2] for p in NMOS], diffusions(NMOS), start=start, **options["nmos"])
    pmos = cell.stack("pmos", [p[2] for p in PMOS], diffusions(PMOS), start=start, **options["pmos"])

    def place(index):
        piece, side = divmod(index, 3)
        return round(nmos.gate_x(piece) + (side - 1) * pitch, 4)

    def column(placed, index):
        """Column of the diffusion at a place: x, metal bottom, metal top."""
        piece, side = divmod(index, 3)
        return placed.column(2 * piece + side // 2)

    def net(pieces, index):
        piece, side = divmod(index, 3)
        return pieces[piece][1 + side]

    places = range(3 * len(NMOS))
    half = strip / 2
    # a riser runs only 0.4 um along its column, so that the pair is no wide line (M1.e)
    overlap = 0.4

    # NMOS levels: a terminal's Via1 over the columns, then two tracks under the VDD rail
    n_column_top = max(nmos.column(i)[2] for i in range(len(n_plan.columns)))
    n_landing = (rules.snap(n_column_top + m1.space), 0.0)
    n_landing = (n_landing[0], round(n_landing[0] + landing_height, 4))
    n_pad_top = max(nmos.pad(i)[3] for i in range(len(NMOS)))
    track1 = rules.snap(max(n_landing[1], n_pad_top) + m1.space)
    track1 = (track1, round(track1 + strip, 4))
    track2 = (round(track1[1] + m1.space, 4), round(track1[1] + m1.space + strip, 4))
    if track2[1] + m1.wide_space > frame.row - rules.rail.width / 2 + 1e-9:
        raise ValueError(f"{NAME}: the second NMOS track meets the VDD rail")

    # PMOS levels: the A track keeps M1.e from the rail, risers' Via1 above it, pad Via1 under the columns
    a_track = round(frame.row + rules.rail.width / 2 + m1.wide_space, 4)
    a_track = (a_track, round(a_track + strip, 4))
    p_landing = (round(a_track[1] + m1.space, 4), round(a_track[1] + m1.space + landing_height, 4))
    p_column_bottom = min(pmos.column(i)[1] for i in range(len(p_plan.columns)))
    p_column_top = max(pmos.column(i)[2] for i in range(len(p_plan.columns)))
    pad_landing = (round(p_column_bottom - m1.space - landing_height, 4), round(p_column_bottom - m1.space, 4))
    if pad_landing[0] < p_landing[0] - 1e-9:
        raise ValueError(f"{NAME}: a PMOS gate contact's Via1 comes under the riser level")
    far = (rules.snap(p_column_top + m1.space), 0.0)
    far = (far[0], round(far[0] + strip, 4))

    # supplies: NMOS sources straight down, PMOS sources by a riser beside the gate contact
    for index in places:
        if net(NMOS, index) == "VSS":
            x, _, top = column(nmos, index)
            cell.vertical(x, 0.0, top)
        if net(PMOS, index) == "VDD":
            _, bottom, _ = column(pmos, index)
            cell.vertical(place(index), frame.row, round(bottom + overlap, 4), strip)

    n_vias, p_vias = {}, {}
    risers = {}

    # NMOS terminals
    n_track = {}
    for track, nets in ((track1, NMOS_TRACK1), (track2, NMOS_TRACK2)):
        for name, span in nets.items():
            n_track[name] = (track, span)

    def reachable(index, track):
        """A terminal reaches its track on Metal1 when no lower track passes over its place."""
        for other, nets in ((track1, NMOS_TRACK1), (track2, NMOS_TRACK2)):
            if other[0] >= track[0]:
                continue
            if any(first <= index <= last for first, last in nets.values()):
                return False
        return True

    for index in places:
        name = net(NMOS, index)
        if name == "VSS":
            continue
        x = place(index)
        joined = n_track.get(name)
        on_track = joined is not None and joined[1][0] <= index <= joined[1][1] and reachable(index, joined[0])
        if index % 3 == 1:
            pad = nmos.pad(index // 3)
            if on_track:
                risers["nmos", index] = (x - m1.width / 2, pad[1], x + m1.width / 2, joined[0][1])
                cell.metal1(*risers["nmos", index])
            else:
                # the pad's Via1, widened for M1.d over a place beside it that holds no terminal
                extra = rules.snap(m1.min_area / landing_height - strip)
                free = [side for side in (-1, 1) if index + side not in places or net(NMOS, index + side) == "VSS"]
                left = extra if free and free[0] == -1 else 0.0
                right = extra if free and free[0] == 1 else 0.0
                risers["nmos", index] = (x - half - left, n_landing[0], x + half + right, n_landing[1])
                cell.metal1(*risers["nmos", index])
                cell.vertical(x, pad[1], n_landing[1])
        else:
            _, _, top = column(nmos, index)
            end = joined[0][1] if on_track else n_landing[1]
            risers["nmos", index] = (x - half, round(top - overlap, 4), x + half, end)
            cell.metal1(*risers["nmos", index])
        if not on_track and net(PMOS, index) == name:
            n_vias.setdefault(index, []).append(round(n_landing[0] + reach, 4))
    for track, nets in ((track1, NMOS_TRACK1), (track2, NMOS_TRACK2)):
        y = round((track[0] + track[1]) / 2, 4)
        for name, (first, last) in nets.items():
            # a Via1 on the track where the strap of this net stands
            straps = [i for i in range(first, last + 1) if net(NMOS, i) == name and net(PMOS, i) == name]
            for index in straps:
                n_vias.setdefault(index, []).append(y)
            ends = [reach if index in straps else half for index in (first, last)]
            cell.metal1(place(first) - ends[0], track[0], place(last) + ends[1], track[1])

    # PMOS terminals
    for index in places:
        name = net(PMOS, index)
        if name == "VDD":
            continue
        x = place(index)
        on_track = name in PMOS_TRACK and PMOS_TRACK[name][0] <= index <= PMOS_TRACK[name][1]
        straight = net(NMOS, index) == name
        if index % 3 == 1:
            pad = pmos.pad(index // 3)
            low = a_track[0]
            if straight:
                cell.metal1(x - half, pad_landing[0], x + half, pad_landing[1])
                p_vias.setdefault(index, []).append(round(pad_landing[0] + reach, 4))
            if on_track or straight:
                # down to the track, or far enough for M1.d
                cell.vertical(x, low, pad[3], strip if not on_track else None)
        else:
            _, bottom, _ = column(pmos, index)
            low = a_track[0] if on_track else p_landing[0]
            risers["pmos", index] = (x - half, low, x + half, round(bottom + overlap, 4))
            cell.metal1(*risers["pmos", index])
            if straight:
                p_vias.setdefault(index, []).append(round(p_landing[0] + reach, 4))
    for name, (first, last) in PMOS_TRACK.items():
        cell.metal1(place(first) - half, a_track[0], place(last) + half, a_track[1])

    # X over the PMOS stack: its diffusions rise to a track
    x_columns = [column(pmos, i) for i in places if net(PMOS, i) == "X" and i % 3 != 1]
    size_half = rules.contact.size / 2
    if len(x_columns) > 1:
        for x, _, top in x_columns:
            cell.vertical(x, top, far[1])
        risers["far", None] = (min(c[0] for c in x_columns) - size_half, far[0],
                               max(c[0] for c in x_columns) + size_half, far[1])
        cell.metal1(*risers["far", None])

    # straps over the rail, where both stacks' terminals carry one net
    for index in places:
        ys = n_vias.get(index, []) + p_vias.get(index, [])
        if not ys:
            continue
        if index not in n_vias or index not in p_vias or net(NMOS, index) != net(PMOS, index):
            raise ValueError(f"{NAME}: place {index} has a Via1 that no strap joins")
        cell.strap(place(index), ys, land=False)

    for name, (kind, index) in PINS.items():
        if (kind, index) not in risers or (kind != "far" and net(NMOS if kind == "nmos" else PMOS, index) != name):
            raise ValueError(f"{NAME}: no riser of {name} at place {index} of the {kind} stack")
        cell.pin(name, *risers[kind, index])
    return cell


if __name__ == "__main__":
    main(build)
