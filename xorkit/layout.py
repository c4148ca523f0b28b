"""Cell generator toolkit"""

import math
import sys
from pathlib import Path

import klayout.db as db

from xorkit import ROOT, layers, pcells, rules as rule_table

GDS_DIR = ROOT / "build" / "gds"


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Placed:
    """A MosStack plan placed at an x offset."""

    def __init__(self, plan, x):
        self.plan, self.x = plan, x

    def column(self, index):
        """Centre x and Metal1 y range of a contacted diffusion column."""
        x0, y0, x1, y1 = self.plan.column_metal(index)
        return round(self.x + (x0 + x1) / 2, 4), y0, y1

    def columns_of(self, net):
        return [i for i, (name, _) in enumerate(self.plan.columns) if name == net]

    def fingers_of(self, net):
        return [i for i, name in enumerate(self.plan.gates) if name == net]

    def gate_x(self, index):
        return round(self.x + self.plan.finger_centre(index), 4)

    def pad(self, index):
        """Metal1 over a finger's gate contact."""
        x0, y0, x1, y1 = self.plan.pad_metal(index)
        return (round(x0 + self.x, 4), y0, round(x1 + self.x, 4), y1)

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return round(self.x + self.plan.span, 4)

    @property
    def activ_right(self):
        return round(self.x + self.plan.pieces[-1][1], 4)


def gap(a, b):
    """Distance between two boxes, corner to corner where they overlap neither way."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


class CheckedMetal2:
    """Metal2 and Via1 by net, checked against Mn.b and V1.b once the cell's wiring is done."""

    def __init__(self, cell):
        self.cell = cell
        rules = cell.rules
        self.half = max(rules.metal2.width, rules.via1.size + 2 * rules.metal2.enclosure) / 2
        self.reach = rules.via1.size / 2 + rules.metal2.endcap
        self.shapes = []
        self.cuts = []

    def box(self, net, x0, y0, x1, y1):
        shape = (round(min(x0, x1), 4), round(min(y0, y1), 4), round(max(x0, x1), 4), round(max(y0, y1), 4))
        self.cell.metal2(*shape)
        self.shapes.append((net, shape))

    def cut(self, x, y):
        self.cell.via(x, y)
        self.cuts.append((round(x, 4), round(y, 4)))

    def strap(self, net, x, ys, top=None):
        """Vertical Metal2 at x with a Via1 at each height in ys, up to top where given."""
        for y in ys:
            self.cut(x, y)
        high = max(ys) + self.reach if top is None else max(top, max(ys) + self.reach)
        self.box(net, x - self.half, min(ys) - self.reach, x + self.half, high)

    def run(self, net, x, y, end):
        """Vertical Metal2 at x from a Via1 at y to a jog at end."""
        self.cut(x, y)
        self.box(net, x - self.half, min(y, end) - self.reach, x + self.half, max(y, end) + self.reach)

    def jog(self, net, xs, y):
        """Horizontal Metal2 at y with a Via1 at each place in xs."""
        for x in xs:
            self.cut(x, y)
        self.box(net, min(xs) - self.reach, y - self.half, max(xs) + self.reach, y + self.half)

    def verify(self):
        rules, name = self.cell.rules, self.cell.name
        for i, (net, shape) in enumerate(self.shapes):
            for other, other_shape in self.shapes[i + 1:]:
                between = gap(shape, other_shape)
                if net != other and between < rules.metal2.space - 1e-6:
                    raise ValueError(f"{name}: Metal2 of {net} at {shape} comes {between:.3f} um from Metal2 "
                                     f"of {other} at {other_shape}, under Mn.b ({rules.metal2.space} um)")
        half = rules.via1.size / 2
        for i, (x, y) in enumerate(self.cuts):
            for other_x, other_y in self.cuts[i + 1:]:
                between = gap((x - half, y - half, x + half, y + half),
                              (other_x - half, other_y - half, other_x + half, other_y + half))
                if (x, y) != (other_x, other_y) and between < rules.via1.space - 1e-6:
                    raise ValueError(f"{name}: Via1 at ({x}, {y}) and ({other_x}, {other_y}) are "
                                     f"{between:.3f} um apart, under V1.b ({rules.via1.space} um)")


class CellBuilder:
    """Draws a double-height cell: the frame, one NMOS stack in the lower half, one PMOS stack in
    the upper half, Metal1 wiring and Metal2 straps over the VDD rail."""

    def __init__(self, name, rules=None):
        self.name = name
        self.rules = rules or rule_table.load()
        self.frame = rule_table.frame(self.rules)
        pcells.library()
        self.layout = db.Layout()
        self.layout.dbu = layers.DBU
        self.top = self.layout.create_cell(name)
        self.sites = None
        self.bridge = False
        self.pins = []

    def layer(self, spec):
        return self.layout.layer(*spec)

    # sizing
    def plan(self, kind, gates, diffusions, span=0.0, **options):
        return pcells.StackPlan(self.rules, kind, gates, diffusions, span=span, cell=self.name, **options)

    def fit(self, *plans):
        """Width in sites for the widest ring, both legs at the frame's setback."""
        need = max(plan.span for plan in plans) + 2 * self.frame.side_setback
        self.sites = max(1, math.ceil(round(need / self.rules.site.width, 6)))
        return self.width

    @property
    def width(self):
        return round(self.sites * self.rules.site.width, 4)

    @property
    def span(self):
        """Ring outer width across the cell."""
        return round(self.width - 2 * self.frame.side_setback, 4)

    # drawing
    def stack(self, kind, gates, diffusions, **options):
        """Place a ringed stack across the cell; start is the Activ's left edge in cell x."""
        if self.sites is None:
            raise RuntimeError(f"{self.name}: width not set")
        x = self.frame.side_setback
        if options.get("start") is not None:
            options["start"] = round(options["start"] - x, 4)
        if options.get("centres") is not None:
            options["centres"] = [round(c - x, 4) for c in options["centres"]]
        plan = self.plan(kind, gates, diffusions, span=self.span, **options)
        params = {"kind": kind, "gates": ",".join(gates), "diffusions": ",".join(diffusions),
                  "widths": ",".join(f"{w:g}" for w in plan.widths), "pads": ",".join(plan.pads),
                  "devices": ",".join(plan.devices), "span": self.span,
                  "start": -1.0 if options.get("start") is None else options["start"],
                  "bottom": -1.0 if options.get("bottom") is None else options["bottom"],
                  "gaps": ",".join(f"{g:g}" for g in plan.gaps),
                  "centres": ",".join(f"{c:g}" for c in options.get("centres") or []),
                  "ties": bool(options.get("ties")), "clear": ",".join(options.get("clear") or ()),
                  "cell_name": self.name}
        variant = self.layout.create_cell("MosStack", "xorkit", params)
        if variant is None:
            raise RuntimeError("the xorkit library has no MosStack")
        self.top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, 0))))
        return Placed(plan, x)

    def source_ties(self, nmos, pmos):
        """Metal1 from every VSS column of the NMOS stack and every VDD column of the PMOS
        stack straight to its rail."""
        for index in nmos.columns_of("VSS"):
            x, _, top = nmos.column(index)
            self.vertical(x, 0.0, top)
        for index in pmos.columns_of("VDD"):
            x, bottom, _ = pmos.column(index)
            self.vertical(x, self.frame.row, bottom)

    def metal1(self, x0, y0, x1, y1):
        self.top.shapes(self.layer(layers.METAL1)).insert(_box(x0, y0, x1, y1))

    def vertical(self, x, y0, y1, width=None):
        """Metal1 strip centred on x."""
        half = (width or self.rules.metal1.width) / 2
        self.metal1(x - half, y0, x + half, y1)

    def horizontal(self, x0, x1, y, width=None):
        """Metal1 strip centred on y."""
        half = (width or self.rules.metal1.width) / 2
        self.metal1(x0, y - half, x1, y + half)

    def pin(self, net, x0, y0, x1, y1):
        """Signal pin: Metal1, Metal1.pin and a label."""
        box = _box(x0, y0, x1, y1)
        self.top.shapes(self.layer(layers.METAL1)).insert(box)
        self.top.shapes(self.layer(layers.METAL1_PIN)).insert(box)
        self.top.shapes(self.layer(layers.METAL1_TEXT)).insert(
            db.DText(net, db.DTrans(box.center() - db.DPoint())))
        self.pins.append(net)

    @property
    def strip_width(self):
        """Width of a Metal1 strip that takes a Via1."""
        via = self.rules.via1
        return round(via.size + 2 * via.metal1_enclosure, 4)

    @property
    def via_reach(self):
        """Half height of a Via1's Metal1 landing with its end caps."""
        via = self.rules.via1
        return round(via.size / 2 + via.metal1_endcap, 4)

    def landing(self, x, y):
        """Metal1 under a Via1, end caps above and below."""
        half = self.strip_width / 2
        self.metal1(x - half, y - self.via_reach, x + half, y + self.via_reach)

    def metal2(self, x0, y0, x1, y1):
        self.top.shapes(self.layer(layers.METAL2)).insert(_box(x0, y0, x1, y1))

    def via(self, x, y):
        half = self.rules.via1.size / 2
        self.top.shapes(self.layer(layers.VIA1)).insert(_box(x - half, y - half, x + half, y + half))

    def strap(self, x, ys, land=True):
        """Vertical Metal2 at x with a Via1 at each height in ys, each on a Metal1 landing."""
        rules = self.rules
        via, m2 = rules.via1.size, rules.metal2
        for y in ys:
            self.via(x, y)
            if land:
                self.landing(x, y)
        half = max(m2.width, via + 2 * m2.enclosure) / 2
        reach = via / 2 + m2.endcap
        self.metal2(x - half, min(ys) - reach, x + half, max(ys) + reach)

    def jog(self, x0, x1, y, land=True):
        """Horizontal Metal2 at y from a Via1 at x0 to one at x1."""
        rules = self.rules
        via, m2 = rules.via1.size, rules.metal2
        for x in (x0, x1):
            self.via(x, y)
            if land:
                self.landing(x, y)
        half = max(m2.width, via + 2 * m2.enclosure) / 2
        reach = via / 2 + m2.endcap
        self.metal2(min(x0, x1) - reach, y - half, max(x0, x1) + reach, y + half)

    def finish(self):
        """Frame and stacks, flattened to one cell."""
        if self.sites is None:
            raise RuntimeError(f"{self.name}: width not set")
        frame = self.layout.create_cell("DoubleFrame", "xorkit",
                                        {"sites": self.sites, "bridge": self.bridge})
        self.top.insert(db.DCellInstArray(frame.cell_index(), db.DTrans()))
        self.top.flatten(-1, True)
        return self.top

    def write(self, path=None):
        path = Path(path) if path else GDS_DIR / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.finish()
        # drop every cell but the flattened top
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        print(f"{self.name}: {self.sites} sites, {self.width:.2f} x {self.frame.height:.2f} um -> {path}")
        return path


def schematic_devices(name):
    """Kind, finger width and finger count of each device of a cell's schematic."""
    from xorkit.switch import read_netlist

    circuit = read_netlist(ROOT / "cells" / name / f"{name}.spice", name)
    devices = {}
    for device in circuit.devices:
        count = int(round(device.param("ng")))
        width = round(device.param("w") * 1e6 / count, 4)
        devices[device.name] = (device.kind, width, count)
    return devices


def stack_finger_widths(name, kind, stack, diffusions, drawn):
    """Finger widths of one stack from a cell's schematic, once each finger's nets, each
    device's finger count and the set of drawn devices agree with it. A stack is a list of
    (device, gate, pad) fingers between diffusions ('NET', '-' or 'LEFT|RIGHT')."""
    from xorkit.switch import read_netlist

    devices = schematic_devices(name)
    circuit = {d.name: d for d in read_netlist(ROOT / "cells" / name / f"{name}.spice", name).devices}
    for index, (device_name, gate, _) in enumerate(stack):
        device = circuit[device_name]
        sides = {diffusions[index].split("|")[-1], diffusions[index + 1].split("|")[0]}
        if device.kind != kind or device.gate != gate or sides != {device.drain, device.source}:
            raise ValueError(f"{name}: a finger of {device_name} joins {'/'.join(sorted(sides))} under {gate}, "
                             f"not {device.drain}/{device.source} under {device.gate}")
    for device_name in {device_name for device_name, _, _ in stack}:
        count = sum(1 for other, _, _ in stack if other == device_name)
        if count != devices[device_name][2]:
            raise ValueError(f"{name}: {device_name} has {count} fingers, ng={devices[device_name][2]} in the schematic")
    if set(drawn) != set(circuit):
        raise ValueError(f"{name}: the layout draws {sorted(set(drawn))}, the schematic has {sorted(circuit)}")
    return [devices[device_name][1] for device_name, _, _ in stack]


def walk_places(name, stack, diffusions, places):
    """Place of each column and finger of a stack: {place: ("column", index, net) or
    ("finger", index, gate)}. A shared diffusion ('-') takes no place of its own."""
    order = []
    for index, net in enumerate(diffusions):
        if index > 0:
            order.append(("finger", index - 1, stack[index - 1][1]))
        if net == "-":
            continue
        for side in net.split("|"):
            order.append(("column", None, side))
    if len(order) != len(places):
        raise ValueError(f"{name}: {len(places)} places for {len(order)} columns and fingers")
    found, column = {}, 0
    for place, (kind, index, net) in zip(places, order):
        if kind == "column":
            index, column = column, column + 1
        found[place] = (kind, index, net)
    return found


class PlaceGrid:
    """Both stacks of a cell on one grid of places, one place being the tightest column to
    finger pitch of the PMOS stack, so that two places hold a Metal2 lane. stacks maps
    "nmos" and "pmos" to (fingers, diffusions, places)."""

    def __init__(self, cell, stacks, options, lane_pitch):
        name = cell.name
        gates = {kind: [gate for _, gate, _ in fingers] for kind, (fingers, _, _) in stacks.items()}
        self.places = {kind: walk_places(name, fingers, diffusions, places)
                       for kind, (fingers, diffusions, places) in stacks.items()}
        trial = cell.plan("pmos", gates["pmos"], stacks["pmos"][1], **options["pmos"])
        self.step = round(trial.finger_centre(0) - trial.column_x(0), 4)
        if 2 * self.step < lane_pitch - 1e-9:
            raise ValueError(f"{name}: lanes two steps apart ({2 * self.step} um) are under the Metal2 pitch")
        first = max(trial.column_x(0), cell.plan("nmos", gates["nmos"], stacks["nmos"][1], **options["nmos"]).column_x(0))
        plans = []
        for kind in ("nmos", "pmos"):
            _, diffusions, places = stacks[kind]
            centres = [round(first + self.step * place, 4) for place in places]
            plans.append(cell.plan(kind, gates[kind], diffusions, centres=centres, **options[kind]))
        cell.fit(*plans)
        length = self.step * max(stacks["pmos"][2] + stacks["nmos"][2])
        self.origin = cell.rules.snap((cell.width - length) / 2)
        self.stacks = {kind: cell.stack(kind, gates[kind], stacks[kind][1], centres=[self.x(p) for p in stacks[kind][2]],
                                        **options[kind]) for kind in ("nmos", "pmos")}
        self.name = name

    def x(self, place):
        return round(self.origin + self.step * place, 4)

    def column(self, placed, places, place, net):
        kind, index, found = places[place]
        if kind != "column" or found != net:
            raise ValueError(f"{self.name}: place {place} holds {kind} {found}, not a column of {net}")
        return placed.column(index)

    def pad(self, placed, places, place, net):
        kind, index, found = places[place]
        if kind != "finger" or found != net:
            raise ValueError(f"{self.name}: place {place} holds {kind} {found}, not a gate of {net}")
        return placed.pad(index)


def finger_count(total, room, grid):
    """Fingers for a total width when each holds at most room, and the width each."""
    count = math.ceil(round(total / room, 6))
    width = math.ceil(round(total / count / grid, 6)) * grid
    return count, round(width, 4)


def main(build):
    """Run a cell's build function with an optional output path."""
    out = sys.argv[1] if len(sys.argv) > 1 else None
    build().write(out)
