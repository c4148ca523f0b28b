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
    """A MosStack plan placed in a half at an x offset."""

    def __init__(self, plan, x):
        self.plan, self.x = plan, x

    def column(self, index):
        """Centre x and Metal1 y range of a contacted diffusion column."""
        plan = self.plan
        half = plan.rules.contact.size / 2 + plan.rules.metal1.endcap
        return (round(self.x + plan.column_x(index), 4),
                round(plan.contacts_y[0] - half, 4), round(plan.contacts_y[-1] + half, 4))

    def columns_of(self, net):
        return [i for i, (name, _) in enumerate(self.plan.columns) if name == net]

    def pad(self, net):
        """Gate contact box of a gate group."""
        x0, y0, x1, y1 = self.plan.pad_contact(net)
        return (round(x0 + self.x, 4), y0, round(x1 + self.x, 4), y1)

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return round(self.x + self.plan.span, 4)


class CellBuilder:
    """Draws a double-height cell: a lower half, its mirror above, and the frame."""

    def __init__(self, name, rules=None):
        self.name = name
        self.rules = rules or rule_table.load()
        self.frame = rule_table.frame(self.rules)
        pcells.library()
        self.layout = db.Layout()
        self.layout.dbu = layers.DBU
        self.top = self.layout.create_cell(name)
        self.half = self.layout.create_cell(name + "_lower")
        self.upper = None
        self.sites = None
        self.bridge = False
        self.pins = []

    def layer(self, spec):
        return self.layout.layer(*spec)

    def target(self, upper):
        """Cell of a half; the upper half is drawn as if it were the lower one, then mirrored."""
        if not upper:
            return self.half
        if self.upper is None:
            self.upper = self.layout.create_cell(self.name + "_upper")
        return self.upper

    # sizing
    def plan(self, kind, gates, diffusions, width=None, span=0.0):
        return pcells.StackPlan(self.rules, kind, gates, diffusions, width, span)

    def grid_offset(self, plan, net):
        """Stack offset that puts a gate contact's centre on the site grid."""
        x0, _, x1, _ = plan.pad_contact(net)
        centre = (x0 + x1) / 2
        pitch, first = self.rules.site.width, self.rules.site.width / 2
        least = self.rules.ring.setback + centre
        steps = math.ceil(round((least - first) / pitch, 6))
        return round(first + steps * pitch - centre, 4)

    def set_width(self, right_edge):
        """Width in sites that keeps a ring setback beyond right_edge."""
        need = right_edge + self.rules.ring.setback
        self.sites = max(1, math.ceil(round(need / self.rules.site.width, 6)))
        return self.width

    @property
    def width(self):
        return round(self.sites * self.rules.site.width, 4)

    # drawing
    def stack(self, kind, gates, diffusions, x, width=None, span=0.0, upper=False):
        plan = self.plan(kind, gates, diffusions, width, span)
        params = {"kind": kind, "gates": ",".join(gates), "diffusions": ",".join(diffusions),
                  "width": width or 0.0, "span": span}
        variant = self.layout.create_cell("MosStack", "xorkit", params)
        if variant is None:
            raise RuntimeError("the xorkit library has no MosStack")
        self.target(upper).insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, 0))))
        return Placed(plan, x)

    def metal1(self, x0, y0, x1, y1, upper=False):
        self.target(upper).shapes(self.layer(layers.METAL1)).insert(_box(x0, y0, x1, y1))

    def vertical(self, x, y0, y1, width=None, upper=False):
        """Metal1 strip centred on x."""
        half = (width or self.rules.metal1.width) / 2
        self.metal1(x - half, y0, x + half, y1, upper)

    def horizontal(self, x0, x1, y, width=None, upper=False):
        """Metal1 strip centred on y."""
        half = (width or self.rules.metal1.width) / 2
        self.metal1(x0, y - half, x1, y + half, upper)

    def pin(self, net, x0, y0, x1, y1, upper=False):
        """Signal pin in a half: Metal1, Metal1.pin and a label."""
        box = _box(x0, y0, x1, y1)
        cell = self.target(upper)
        cell.shapes(self.layer(layers.METAL1)).insert(box)
        cell.shapes(self.layer(layers.METAL1_PIN)).insert(box)
        cell.shapes(self.layer(layers.METAL1_TEXT)).insert(db.DText(net, db.DTrans(box.center() - db.DPoint())))
        self.pins.append(net)

    @property
    def strip_width(self):
        """Width of a Metal1 strip that takes a Via1."""
        via = self.rules.via1
        return round(via.size + 2 * via.metal1_enclosure, 4)

    def pad_strip(self, net, low, high, top=None, upper=False, pin=True):
        """Metal1 strip from a gate contact of the NMOS row to the aligned one of the PMOS row,
        or on to top, drawn as a pin unless pin is False. Returns its centre and ends."""
        low_pad, high_pad = low.pad(net), high.pad(net)
        x = round((low_pad[0] + low_pad[2]) / 2, 4)
        if abs(x - (high_pad[0] + high_pad[2]) / 2) > 1e-6:
            raise ValueError(f"{self.name}: the {net} gate contacts are not aligned")
        endcap = self.rules.metal1.endcap
        y0 = round(low_pad[1] - endcap, 4)
        y1 = round(high_pad[3] + endcap if top is None else top, 4)
        half = self.strip_width / 2
        if pin:
            self.pin(net, x - half, y0, x + half, y1, upper)
        else:
            self.vertical(x, y0, y1, width=self.strip_width, upper=upper)
        return x, y0, y1

    def strap(self, x, y, y_upper=None):
        """Metal2 strap over the VDD rail from a Via1 at height y in the lower half to one at
        y_upper (in the upper half's own drawing, default y) in the upper half."""
        rules = self.rules
        via, m2 = rules.via1.size, rules.metal2
        top = self.frame.height - (y if y_upper is None else y_upper)
        for centre in (y, top):
            self.top.shapes(self.layer(layers.VIA1)).insert(
                _box(x - via / 2, centre - via / 2, x + via / 2, centre + via / 2))
        half = max(m2.width, via + 2 * m2.enclosure) / 2
        self.top.shapes(self.layer(layers.METAL2)).insert(
            _box(x - half, y - via / 2 - m2.endcap, x + half, top + via / 2 + m2.endcap))

    def finish(self):
        """Frame, both halves, flattened to one cell."""
        if self.sites is None:
            raise RuntimeError(f"{self.name}: width not set")
        frame = self.layout.create_cell("DoubleFrame", "xorkit",
                                        {"sites": self.sites, "bridge": self.bridge})
        self.top.insert(db.DCellInstArray(frame.cell_index(), db.DTrans()))
        self.top.insert(db.DCellInstArray(self.half.cell_index(), db.DTrans()))
        mirror = db.DTrans(db.DTrans.M0, db.DVector(0, self.frame.height))
        upper = self.upper or self.half
        self.top.insert(db.DCellInstArray(upper.cell_index(), mirror))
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


def alternate(count, first, second):
    """Diffusion nets of a stack of count fingers, alternating from first."""
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def schematic_fingers(builder):
    """Fingers of each device of the cell's schematic, each finger the full frame window."""
    from xorkit.switch import read_netlist

    circuit = read_netlist(ROOT / "cells" / builder.name / f"{builder.name}.spice", builder.name)
    windows = {"nmos": builder.frame.nmos_window, "pmos": builder.frame.pmos_window}
    counts = {}
    for device in circuit.devices:
        width = device.param("w") * 1e6
        count = int(round(device.param("ng")))
        if abs(width - count * windows[device.kind]) > 1e-6:
            raise ValueError(f"{builder.name}: {device.instance} has w={width:.3f}u in {count} fingers, "
                             f"not {windows[device.kind]} um a finger")
        counts[device.name] = count
    return counts


def main(build):
    """Run a cell's build function with an optional output path."""
    out = sys.argv[1] if len(sys.argv) > 1 else None
    build().write(out)
