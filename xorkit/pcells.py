"""PCells of the xorkit library"""

import math

import klayout.db as db

from xorkit import layers, rules as rule_table


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class StackError(ValueError):
    pass


def contact_column(rules, y0, y1):
    """Centres of the contacts that fit in an Activ span."""
    size = rules.contact.size
    usable = (y1 - y0) - 2 * rules.contact.activ_enclosure
    count = int(math.floor(round((usable - size) / (size + rules.contact.space), 6))) + 1
    if count < 1:
        raise StackError(f"Activ span {y1 - y0:.3f} um holds no contact")
    pitch = size + rules.contact.space
    first = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [round(first + i * pitch, 4) for i in range(count)]


class StackPlan:
    """Positions of one ringed MOS stack, in um, ring's outer left edge at x = 0."""

    def __init__(self, rules, kind, gates, diffusions, width=None, span=0.0):
        if kind not in ("nmos", "pmos"):
            raise StackError(f"unknown device type {kind!r}")
        if not gates:
            raise StackError("a stack needs at least one finger")
        if len(diffusions) != len(gates) + 1:
            raise StackError(f"{len(gates)} fingers need {len(gates) + 1} diffusion nets, "
                             f"got {len(diffusions)}")
        if diffusions[0] == "-" or diffusions[-1] == "-":
            raise StackError("the end diffusions of a stack must be contacted")

        frame = rule_table.frame(rules)
        self.rules, self.kind, self.gates, self.diffusions = rules, kind, gates, diffusions
        ring, gate, contact = rules.ring, rules.gate, rules.contact

        # gate groups: left group padded on the left, right group on the right
        groups = []
        for index, net in enumerate(gates):
            if groups and groups[-1][0] == net:
                groups[-1][1].append(index)
            else:
                groups.append((net, [index]))
        if len(groups) > 2:
            raise StackError(f"a stack takes at most two gate groups, got {[g[0] for g in groups]}")
        self.groups = groups

        # heights
        if kind == "nmos":
            window = (frame.nmos_bottom, frame.nmos_top)
            self.ring_y = (-frame.strip_half, frame.ptap_top)
            self.hole_y = (frame.strip_half, frame.ptap_leg_bottom)
        else:
            window = (frame.pmos_bottom, frame.pmos_top)
            self.ring_y = (frame.ntap_bottom, frame.row + frame.strip_half)
            self.hole_y = (frame.ntap_leg_top, frame.vdd_strip_bottom)
        width = window[1] - window[0] if width is None else width
        if width > window[1] - window[0] + 1e-9:
            raise StackError(f"finger width {width} is over the {kind} window "
                             f"{window[1] - window[0]:.3f}")
        self.activ_y = (window[0], round(window[0] + width, 4))
        self.width = width
        self.contacts_y = contact_column(rules, *self.activ_y)

        # x positions
        hole_left = ring.width
        gate_spacing = ring.nmos_gate_spacing if kind == "nmos" else ring.pmos_gate_spacing
        diffusion_spacing = (ring.nmos_diffusion_spacing if kind == "nmos"
                             else ring.pmos_diffusion_spacing)
        pad_inset = max(gate.activ_space, gate.contact_activ_space - gate.contact_enclosure)
        self.pads = {}
        cont_left = hole_left + pad_inset + gate.contact_enclosure
        self.pads[groups[0][0]] = ("left", cont_left)
        activ_left = cont_left + contact.size + gate.pad_activ_space
        x = activ_left
        self.activ_x = [activ_left, None]
        self.columns = []
        self.fingers = []
        for index, net in enumerate(diffusions):
            if index > 0:
                # finger before this diffusion
                self.fingers.append(x)
                x += gate.length
            if net == "-":
                x += gate.space
                continue
            if index > 0:
                x += contact.gate_space
            else:
                x += contact.activ_enclosure
            self.columns.append((net, x))
            x += contact.size
            if index < len(diffusions) - 1:
                x += contact.gate_space
            else:
                x += contact.activ_enclosure
        self.activ_x[1] = x
        first_gate = self.fingers[0]
        if first_gate - hole_left < gate_spacing - 1e-9 or activ_left - hole_left < diffusion_spacing - 1e-9:
            raise StackError("stack too close to its ring")
        if len(groups) == 2:
            cont_left = x + gate.pad_activ_space
            self.pads[groups[1][0]] = ("right", cont_left)
            hole_right = cont_left + contact.size + gate.contact_activ_space
        else:
            hole_right = max(x + diffusion_spacing, self.fingers[-1] + gate.length + gate_spacing)
        tight = hole_right + ring.width
        if span and span < tight - 1e-9:
            raise StackError(f"ring span {span} is under the stack's {tight:.3f} um")
        self.span = round(max(span, tight), 4)
        self.hole_x = (hole_left, round(self.span - ring.width, 4))

    def bar_y(self, side):
        """Poly bar joining a gate group: below the Activ for the left group."""
        gate = self.rules.gate
        if side == "left":
            top = self.activ_y[0] - gate.activ_space
            return (round(top - gate.bar_width, 4), round(top, 4))
        bottom = self.activ_y[1] + gate.activ_space
        return (round(bottom, 4), round(bottom + gate.bar_width, 4))

    def pad_contact(self, net):
        """Gate contact of a group, beside the Activ at its mid-height."""
        side, cont_left = self.pads[net]
        size = self.rules.contact.size
        middle = (self.activ_y[0] + self.activ_y[1]) / 2
        return (cont_left, round(middle - size / 2, 4), cont_left + size, round(middle + size / 2, 4))

    def pad_box(self, net):
        """Poly pad of a gate group, reaching from its contact to its bar."""
        side, _ = self.pads[net]
        enclosure = self.rules.gate.contact_enclosure
        x0, y0, x1, y1 = self.pad_contact(net)
        bar = self.bar_y(side)
        return (x0 - enclosure, min(y0 - enclosure, bar[0]), x1 + enclosure, max(y1 + enclosure, bar[1]))

    def draw(self, layout, cell):
        rules = self.rules
        activ = layout.layer(*layers.ACTIV)
        poly = layout.layer(*layers.GATPOLY)
        cont = layout.layer(*layers.CONT)
        metal1 = layout.layer(*layers.METAL1)
        psd = layout.layer(*layers.PSD)
        size = rules.contact.size

        # device Activ
        cell.shapes(activ).insert(_box(self.activ_x[0], self.activ_y[0], self.activ_x[1], self.activ_y[1]))

        # diffusion contacts and their Metal1
        for _net, x in self.columns:
            for y in self.contacts_y:
                cell.shapes(cont).insert(_box(x, y - size / 2, x + size, y + size / 2))
            cell.shapes(metal1).insert(_box(x, self.contacts_y[0] - size / 2 - rules.metal1.endcap,
                                            x + size, self.contacts_y[-1] + size / 2 + rules.metal1.endcap))

        # gates, bars and pads
        end_cap = rules.gate.end_cap
        for net, indices in self.groups:
            side = self.pads[net][0]
            bar = self.bar_y(side)
            for index in indices:
                x = self.fingers[index]
                if side == "left":
                    y0, y1 = bar[0], self.activ_y[1] + end_cap
                else:
                    y0, y1 = self.activ_y[0] - end_cap, bar[1]
                cell.shapes(poly).insert(_box(x, y0, x + rules.gate.length, y1))
            pad = self.pad_box(net)
            if side == "left":
                bar_x = (pad[0], self.fingers[indices[-1]] + rules.gate.length)
            else:
                bar_x = (self.fingers[indices[0]], pad[2])
            cell.shapes(poly).insert(_box(bar_x[0], bar[0], bar_x[1], bar[1]))
            cell.shapes(poly).insert(_box(*pad))
            c = self.pad_contact(net)
            cell.shapes(cont).insert(_box(*c))
            grow = (rules.metal1.pin_width - size) / 2
            cell.shapes(metal1).insert(_box(c[0] - grow, c[1] - rules.metal1.endcap,
                                            c[2] + grow, c[3] + rules.metal1.endcap))

        # closed tap ring
        ring = db.DBox(0, self.ring_y[0], self.span, self.ring_y[1])
        hole = db.DBox(self.hole_x[0], self.hole_y[0], self.hole_x[1], self.hole_y[1])
        dbu = layout.dbu
        ring_region = db.Region(ring.to_itype(dbu)) - db.Region(hole.to_itype(dbu))
        cell.shapes(activ).insert(ring_region)
        if self.kind == "nmos":
            margin = rules.ring.psd_enclosure
            implant = (db.Region(ring.enlarged(margin, margin).to_itype(dbu))
                       - db.Region(hole.enlarged(-margin, -margin).to_itype(dbu)))
            cell.shapes(psd).insert(implant)
        else:
            margin = rules.ring.psd_enclosure
            cell.shapes(psd).insert(hole.enlarged(-margin, -margin))

    def column_x(self, index):
        """Centre of a contacted diffusion column."""
        return round(self.columns[index][1] + self.rules.contact.size / 2, 4)


class MosStack(db.PCellDeclarationHelper):
    """Guard-ringed MOS stack on sg13_lv_nmos or sg13_lv_pmos."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Device type (nmos or pmos)", default="nmos")
        self.param("gates", self.TypeString, "Gate net of each finger, comma separated", default="A")
        self.param("diffusions", self.TypeString,
                   "Diffusion nets, comma separated, '-' for an uncontacted shared diffusion",
                   default="VSS,Y")
        self.param("width", self.TypeDouble, "Finger width in um (0 for the full window)", default=0.0)
        self.param("span", self.TypeDouble, "Ring outer width in um (0 for the tightest)", default=0.0)

    def display_text_impl(self):
        return f"MosStack({self.kind} {self.gates})"

    def plan(self):
        return StackPlan(rule_table.load(), self.kind, self.gates.split(","),
                         self.diffusions.split(","), self.width or None, self.span)

    def produce_impl(self):
        self.plan().draw(self.layout, self.cell)


class FramePlan:
    """Double-height frame of a cell some sites wide."""

    def __init__(self, rules, sites, bridge=False):
        if sites < 1 or int(sites) != sites:
            raise StackError(f"a frame is a whole number of sites, got {sites}")
        self.rules = rules
        self.bridge = bridge
        self.frame = rule_table.frame(rules)
        self.sites = int(sites)
        self.width = round(self.sites * rules.site.width, 4)
        self.height = self.frame.height

        # pSD over the VSS strips: a one-site frame reaches further sideways for pSD.k,
        # because a taller strip would come within pSD.j of the next row's NMOS gates
        self.psd_half = rules.psd.strip_half_height
        need = (rules.psd.min_area / (2 * self.psd_half) - self.width) / 2
        self.psd_overhang = max(rules.strip.psd_overhang, rules.snap(need))

    def rails(self):
        """Rail centres and nets, bottom to top."""
        return [(0.0, "VSS"), (self.frame.row, "VDD"), (self.height, "VSS")]

    def draw(self, layout, cell):
        rules = self.rules
        activ = layout.layer(*layers.ACTIV)
        cont = layout.layer(*layers.CONT)
        metal1 = layout.layer(*layers.METAL1)
        pin = layout.layer(*layers.METAL1_PIN)
        text = layout.layer(*layers.METAL1_TEXT)
        psd = layout.layer(*layers.PSD)
        nwell = layout.layer(*layers.NWELL)
        boundary = layout.layer(*layers.PRBOUNDARY)
        width, strip_half = self.width, self.frame.strip_half
        rail_half = rules.rail.width / 2
        size = rules.contact.size

        for y, net in self.rails():
            cell.shapes(metal1).insert(_box(0, y - rail_half, width, y + rail_half))
            cell.shapes(pin).insert(_box(0, y - rail_half, width, y + rail_half))
            cell.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(width / 2, y))))
            cell.shapes(activ).insert(_box(0, y - strip_half, width, y + strip_half))
            x = rules.strip.contact_offset
            while x + size / 2 <= width + 1e-9:
                cell.shapes(cont).insert(_box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
                x += rules.strip.contact_pitch
            if net == "VSS":
                overhang = self.psd_overhang
                cell.shapes(psd).insert(_box(-overhang, y - self.psd_half, width + overhang,
                                             y + self.psd_half))

        # kit PMOS-band pSD across a device-free cell, which joins the bands of kit cells
        # on either side as the kit's own fill cells do
        row = self.frame.row
        if self.bridge:
            overhang = rules.strip.psd_overhang
            band = (rules.psd.row_band_edge, self.frame.vdd_strip_bottom - rules.strip.psd_enclosure)
            for y0, y1 in (band, (2 * row - band[1], 2 * row - band[0])):
                cell.shapes(psd).insert(_box(-overhang, y0, width + overhang, y1))

        overhang = rules.nwell.overhang
        edge = rules.nwell.edge
        cell.shapes(nwell).insert(_box(-overhang, edge, width + overhang, 2 * row - edge))
        cell.shapes(boundary).insert(_box(0, 0, width, self.height))


class DoubleFrame(db.PCellDeclarationHelper):
    """Double-height xorkit frame: rails, tap strips, NWell band, pSD and boundary."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("bridge", self.TypeBoolean, "Kit PMOS-band pSD across a cell with no devices",
                   default=False)

    def display_text_impl(self):
        return f"DoubleFrame({self.sites})"

    def produce_impl(self):
        FramePlan(rule_table.load(), self.sites, self.bridge).draw(self.layout, self.cell)


class XorkitLibrary(db.Library):
    def __init__(self):
        self.description = "xorkit PCells"
        self.layout().register_pcell("MosStack", MosStack())
        self.layout().register_pcell("DoubleFrame", DoubleFrame())
        self.register("xorkit")


_library = None


def library():
    """Register the xorkit library once."""
    global _library
    if _library is None:
        _library = XorkitLibrary()
    return _library
