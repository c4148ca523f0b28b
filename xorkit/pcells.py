"""PCells of the xorkit library"""

import math

import klayout.db as db

from xorkit import layers, rules as rule_table


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class StackError(ValueError):
    pass


class StackPlan:
    """One ringed MOS stack across a half, in um, the ring's outer left edge at x = 0.

    gates holds the gate net of each finger and diffusions the net of each diffusion between
    and beside them: a net is contacted, '-' is an uncontacted shared diffusion, and 'L|R'
    breaks the Activ between a contacted L and a contacted R. Each finger has a width and a
    gate contact above ('up') or below ('down') the Activ, inside the ring. gaps, where given,
    holds the Activ space of each break in turn, at least Act.b."""

    def __init__(self, rules, kind, gates, diffusions, widths=None, pads=None, span=0.0,
                 start=None, bottom=None, devices=None, cell="", gaps=None, centres=None,
                 ties=False, clear=()):
        if kind not in ("nmos", "pmos"):
            raise StackError(f"{cell}: unknown device type {kind!r}")
        if not gates:
            raise StackError(f"{cell}: a stack needs at least one finger")
        if len(diffusions) != len(gates) + 1:
            raise StackError(f"{cell}: {len(gates)} fingers need {len(gates) + 1} diffusion nets, "
                             f"got {len(diffusions)}")
        if diffusions[0] in ("-",) or diffusions[-1] in ("-",) or "|" in diffusions[0] + diffusions[-1]:
            raise StackError(f"{cell}: the end diffusions of a stack must be contacted")
        count = len(gates)
        pads = list(pads) if pads else ["up"] * count
        devices = list(devices) if devices else [f"finger {i}" for i in range(count)]
        if len(pads) != count or len(devices) != count:
            raise StackError(f"{cell}: a pad side and a device name are needed for each finger")
        for side in pads:
            if side not in ("up", "down"):
                raise StackError(f"{cell}: gate contact side {side!r} is neither up nor down")
        breaks = sum("|" in net for net in diffusions)
        gaps = [rules.activ.space] * breaks if not gaps else [round(g, 4) for g in gaps]
        if len(gaps) != breaks:
            raise StackError(f"{cell}: {len(gaps)} gaps for {breaks} diffusion breaks")
        for gap in gaps:
            if gap < rules.activ.space - 1e-9:
                raise StackError(f"{cell}: a break of {gap} um is under Act.b")

        frame = rule_table.frame(rules)
        self.rules, self.kind, self.cell = rules, kind, cell
        self.ties = bool(ties)
        for side in clear:
            if side not in ("up", "down"):
                raise StackError(f"{cell}: a clear side {side!r} is neither up nor down")
        self.gates, self.diffusions, self.pads, self.devices = list(gates), list(diffusions), pads, devices
        self.gaps = gaps
        ring, gate, contact, m1 = rules.ring, rules.gate, rules.contact, rules.metal1

        # heights of the ring, its hole and the device window
        if kind == "nmos":
            self.ring_y = (-frame.strip_half, frame.ptap_top)
            self.hole_y = (frame.strip_half, frame.ptap_leg_bottom)
            window = (frame.nmos_bottom, frame.nmos_top)
            rail_above, rail_below = frame.row, 0.0
        else:
            self.ring_y = (frame.ntap_bottom, frame.ntap_top)
            self.hole_y = (frame.ntap_leg_top, frame.ntap_leg_bottom)
            window = (frame.pmos_bottom, frame.pmos_top)
            rail_above, rail_below = frame.height, frame.row

        # a gate contact beyond the Activ reaches this far, poly and Metal1
        self.pad_reach = round(gate.contact_activ_space + contact.size + gate.contact_enclosure, 4)
        metal_reach = gate.contact_activ_space + contact.size + m1.endcap
        rail_half = rules.rail.width / 2
        low, high = window
        if "down" in pads:
            low = max(low, self.hole_y[0] + gate.activ_space + self.pad_reach,
                      rail_below + rail_half + m1.space + metal_reach)
        if "up" in pads:
            high = min(high, self.hole_y[1] - gate.activ_space - self.pad_reach,
                       rail_above - rail_half - m1.space - metal_reach)
        low, high = rules.snap(round(low, 6)), round(high, 6)
        self.bottom = low if bottom is None else round(bottom, 4)
        if self.bottom < low - 1e-9:
            raise StackError(f"{cell}: {kind} Activ bottom {self.bottom} is under {low:.3f}")
        room = round(high - self.bottom, 4)
        widths = list(widths) if widths else [room] * count
        if len(widths) != count:
            raise StackError(f"{cell}: {len(widths)} widths for {count} fingers")
        for name, width in zip(devices, widths):
            if width > room + 1e-9:
                raise StackError(f"{cell}: device {name} is {width:.3f} um wide, over the {room:.3f} um "
                                 f"that the {kind} window holds with its gate contacts")
            if width < contact.size + 2 * contact.activ_enclosure - 1e-9:
                raise StackError(f"{cell}: device {name} is {width:.3f} um wide, too narrow for a contact")
        self.widths = [round(w, 4) for w in widths]

        # x positions: Activ pieces, contacted columns and fingers
        hole_left = ring.width
        gate_spacing = ring.nmos_gate_spacing if kind == "nmos" else ring.pmos_gate_spacing
        diffusion_spacing = (ring.nmos_diffusion_spacing if kind == "nmos"
                             else ring.pmos_diffusion_spacing)
        pad_half = contact.size / 2 + gate.contact_enclosure
        # an uncontacted diffusion keeps a gate contact clear of the next finger's end cap
        shared_space = max(gate.space, rules.snap(pad_half + gate.space - gate.length / 2))
        x = hole_left + diffusion_spacing if start is None else round(start, 4)
        if x - hole_left < diffusion_spacing - 1e-9:
            raise StackError(f"{cell}: {kind} Activ starts {x - hole_left:.3f} um from its ring")
        self.pieces = [[x, None, None]]
        self.columns = []
        self.column_fingers = []
        self.fingers = []
        last = len(diffusions) - 1
        for index, net in enumerate(diffusions):
            if index > 0:
                self.fingers.append(round(x, 4))
                x += gate.length
            if net == "-":
                x += shared_space
                continue
            if "|" in net:
                left, right = net.split("|")
                x += contact.gate_space
                self.columns.append((left, round(x, 4)))
                self.column_fingers.append((index - 1, None))
                x += contact.size + contact.activ_enclosure
                self.pieces[-1][1] = round(x, 4)
                x += gaps[len(self.pieces) - 1]
                self.pieces.append([round(x, 4), None, None])
                x += contact.activ_enclosure
                self.columns.append((right, round(x, 4)))
                self.column_fingers.append((None, index))
                x += contact.size + contact.gate_space
                continue
            x += contact.gate_space if index > 0 else contact.activ_enclosure
            self.columns.append((net, round(x, 4)))
            self.column_fingers.append((index - 1 if index > 0 else None, index if index < last else None))
            x += contact.size
            x += contact.gate_space if index < last else contact.activ_enclosure
        self.pieces[-1][1] = round(x, 4)

        # terminals at given centres, each at least as far from the last as the tight walk puts it
        if centres is not None:
            self._place(centres, contact.size / 2, gate.length / 2, contact.activ_enclosure)
            x = self.pieces[-1][1]
            if self.pieces[0][0] - hole_left < diffusion_spacing - 1e-9:
                raise StackError(f"{cell}: {kind} Activ starts {self.pieces[0][0] - hole_left:.3f} um "
                                 f"from its ring")

        # one width for each Activ piece
        piece = 0
        for finger, left in enumerate(self.fingers):
            while left > self.pieces[piece][1]:
                piece += 1
            if self.pieces[piece][2] is None:
                self.pieces[piece][2] = self.widths[finger]
            elif abs(self.pieces[piece][2] - self.widths[finger]) > 1e-9:
                raise StackError(f"{cell}: device {devices[finger]} is {self.widths[finger]} um wide on a "
                                 f"diffusion of {self.pieces[piece][2]} um; break the diffusion between them")

        # gate contacts of neighbouring fingers on one side keep Gat.b
        centres = [f + gate.length / 2 for f in self.fingers]
        for i in range(count - 1):
            if pads[i] == pads[i + 1] and centres[i + 1] - centres[i] < 2 * pad_half + gate.space - 1e-9:
                raise StackError(f"{cell}: gate contacts of {devices[i]} and {devices[i + 1]} are both "
                                 f"{pads[i]} and too close; put one up and one down")
        if self.fingers[0] - hole_left < gate_spacing - 1e-9:
            raise StackError(f"{cell}: first {kind} gate too close to its ring")

        hole_right = max(x + diffusion_spacing, self.fingers[-1] + gate.length + gate_spacing)
        tight = round(hole_right + ring.width, 4)
        if span and span < tight - 1e-9:
            raise StackError(f"{cell}: ring span {span} is under the stack's {tight:.3f} um")
        self.span = round(max(span, tight), 4)
        self.hole_x = (hole_left, round(self.span - ring.width, 4))

        # farthest tie Activ from a contact: along the top leg from the legs' contacts with
        # ties, else up a side leg from the strip's contacts first
        along = self.span / 2 - ring.width / 2 - contact.size / 2
        up = 0.0 if self.ties else (self.ring_y[1] - ring.width / 2) - (rail_below + contact.size / 2)
        self.tie_reach = round(along + up, 4)
        if self.tie_reach > ring.tie_reach + 1e-9:
            advice = " even with its legs tied" if self.ties else "; tie its legs"
            raise StackError(f"{cell}: a {kind} ring {self.span:.2f} um wide leaves tie Activ "
                             f"{self.tie_reach:.2f} um from a contact, over LU.d's {ring.tie_reach:.2f} um{advice}")

        # diffusion contacts keep their Metal1 M1.b from a gate contact row
        self.pad_margin = rules.snap(m1.space - (gate.contact_activ_space - m1.endcap) + m1.endcap)
        self.contacts_y = []
        for (left, right), (_, cx) in zip(self.column_fingers, self.columns):
            width = self.piece_width(cx)
            sides = {pads[i] for i in (left, right) if i is not None} | set(clear)
            low = self.pad_margin if "down" in sides else contact.activ_enclosure
            high = self.pad_margin if "up" in sides else contact.activ_enclosure
            need = round(contact.size + low + high, 4)
            if width < need - 1e-9:
                name = devices[left if left is not None else right]
                raise StackError(f"{cell}: device {name} is {width:.3f} um wide, under the {need:.3f} um "
                                 f"that a diffusion contact beside its gate contacts needs")
            self.contacts_y.append(contact_span(rules, self.bottom + low, self.bottom + width - high, cell))

    def _place(self, centres, contact_half, gate_half, enclosure):
        """Move every contacted column and finger to its given centre."""
        order = []
        columns = iter(range(len(self.columns)))
        for index, net in enumerate(self.diffusions):
            if index > 0:
                order.append(("finger", index - 1))
            if net == "-":
                continue
            order.append(("column", next(columns)))
            if "|" in net:
                order.append(("column", next(columns)))
        if len(centres) != len(order):
            raise StackError(f"{self.cell}: {len(centres)} centres for {len(order)} columns and fingers")

        def tight(item):
            kind, index = item
            if kind == "finger":
                return self.fingers[index] + gate_half
            return self.columns[index][1] + contact_half

        for (before, after), (low, high) in zip(zip(order, order[1:]), zip(centres, centres[1:])):
            if high - low < tight(after) - tight(before) - 1e-9:
                raise StackError(f"{self.cell}: centres {low} and {high} are closer than the rules allow "
                                 f"({tight(after) - tight(before):.3f} um)")
        grid = self.rules.grid
        for (kind, index), centre in zip(order, centres):
            half = gate_half if kind == "finger" else contact_half
            if abs(round((centre - half) / grid) * grid - (centre - half)) > 1e-6:
                raise StackError(f"{self.cell}: centre {centre} puts a {kind}'s edge off the {grid} um grid")
        for (kind, index), centre in zip(order, centres):
            if kind == "finger":
                self.fingers[index] = round(centre - gate_half, 4)
            else:
                net, _ = self.columns[index]
                self.columns[index] = (net, round(centre - contact_half, 4))
        # pieces end one enclosure past their outer columns
        piece_columns = []
        current = []
        for index, (left, right) in enumerate(self.column_fingers):
            current.append(index)
            if right is None:
                piece_columns.append(current)
                current = []
        for piece, members in zip(self.pieces, piece_columns):
            piece[0] = round(self.columns[members[0]][1] - enclosure, 4)
            piece[1] = round(self.columns[members[-1]][1] + 2 * contact_half + enclosure, 4)

    def leg_contacts(self):
        """Contact centres along a side leg, from above the rail's strip to the top leg."""
        rules = self.rules
        size, pitch = rules.contact.size, rules.strip.contact_pitch
        rail = 0.0 if self.kind == "nmos" else rule_table.frame(rules).row
        bottom = rail + size + rules.contact.space
        top = self.ring_y[1] - rules.contact.activ_enclosure - size / 2
        count = int(math.floor(round((top - bottom) / pitch, 6))) + 1
        first = rules.snap(top - (count - 1) * pitch - rules.grid / 2)
        return [round(first + i * pitch, 4) for i in range(count)]

    @property
    def activ_y(self):
        return (self.bottom, round(self.bottom + max(self.widths), 4))

    def piece_width(self, x):
        for x0, x1, width in self.pieces:
            if x0 - 1e-9 <= x <= x1 + 1e-9:
                return width
        raise StackError(f"{self.cell}: x = {x} lies on no Activ piece")

    def column_x(self, index):
        """Centre of a contacted diffusion column."""
        return round(self.columns[index][1] + self.rules.contact.size / 2, 4)

    def column_metal(self, index):
        """Metal1 of a column: x0, y0, x1, y1."""
        size, endcap = self.rules.contact.size, self.rules.metal1.endcap
        x = self.columns[index][1]
        ys = self.contacts_y[index]
        return (x, round(ys[0] - size / 2 - endcap, 4), round(x + size, 4), round(ys[-1] + size / 2 + endcap, 4))

    def finger_centre(self, index):
        return round(self.fingers[index] + self.rules.gate.length / 2, 4)

    def pad_contact(self, index):
        """Gate contact of a finger: x0, y0, x1, y1."""
        rules = self.rules
        size, space = rules.contact.size, rules.gate.contact_activ_space
        centre = self.finger_centre(index)
        if self.pads[index] == "up":
            y0 = self.bottom + self.widths[index] + space
        else:
            y0 = self.bottom - space - size
        return (round(centre - size / 2, 4), round(y0, 4), round(centre + size / 2, 4), round(y0 + size, 4))

    def pad_metal(self, index):
        """Metal1 over a gate contact, its end caps towards and away from the Activ."""
        x0, y0, x1, y1 = self.pad_contact(index)
        endcap = self.rules.metal1.endcap
        return (x0, round(y0 - endcap, 4), x1, round(y1 + endcap, 4))

    def draw(self, layout, cell):
        rules = self.rules
        activ = layout.layer(*layers.ACTIV)
        poly = layout.layer(*layers.GATPOLY)
        cont = layout.layer(*layers.CONT)
        metal1 = layout.layer(*layers.METAL1)
        psd = layout.layer(*layers.PSD)
        size = rules.contact.size
        enclosure = rules.gate.contact_enclosure

        # device Activ
        for x0, x1, width in self.pieces:
            cell.shapes(activ).insert(_box(x0, self.bottom, x1, self.bottom + width))

        # diffusion contacts and their Metal1
        for index, (_net, x) in enumerate(self.columns):
            for y in self.contacts_y[index]:
                cell.shapes(cont).insert(_box(x, y - size / 2, x + size, y + size / 2))
            cell.shapes(metal1).insert(_box(*self.column_metal(index)))

        # gates and their contacts
        end_cap = rules.gate.end_cap
        for index, x in enumerate(self.fingers):
            top = self.bottom + self.widths[index]
            c = self.pad_contact(index)
            pad = (c[0] - enclosure, c[1] - enclosure, c[2] + enclosure, c[3] + enclosure)
            if self.pads[index] == "up":
                y0, y1 = self.bottom - end_cap, pad[1]
            else:
                y0, y1 = pad[3], top + end_cap
            cell.shapes(poly).insert(_box(x, y0, x + rules.gate.length, y1))
            cell.shapes(poly).insert(_box(*pad))
            cell.shapes(cont).insert(_box(*c))
            cell.shapes(metal1).insert(_box(*self.pad_metal(index)))

        # closed tap ring
        ring = db.DBox(0, self.ring_y[0], self.span, self.ring_y[1])
        hole = db.DBox(self.hole_x[0], self.hole_y[0], self.hole_x[1], self.hole_y[1])
        dbu = layout.dbu
        ring_region = db.Region(ring.to_itype(dbu)) - db.Region(hole.to_itype(dbu))
        cell.shapes(activ).insert(ring_region)
        # in a wide cell the tie path along the legs grows past LU.d, so the side legs are
        # contacted along their length and tied on Metal1 to the rail under the bottom leg
        rail = 0.0 if self.kind == "nmos" else rule_table.frame(rules).row
        for leg_x in (rules.ring.width / 2, self.span - rules.ring.width / 2) if self.ties else ():
            for y in self.leg_contacts():
                cell.shapes(cont).insert(_box(leg_x - size / 2, y - size / 2, leg_x + size / 2, y + size / 2))
            top = self.leg_contacts()[-1] + size / 2 + rules.metal1.endcap
            cell.shapes(metal1).insert(_box(leg_x - rules.metal1.width / 2, rail,
                                            leg_x + rules.metal1.width / 2, top))

        margin = rules.ring.psd_enclosure
        if self.kind == "nmos":
            implant = (db.Region(ring.enlarged(margin, margin).to_itype(dbu))
                       - db.Region(hole.enlarged(-margin, -margin).to_itype(dbu)))
            cell.shapes(psd).insert(implant)
        else:
            cell.shapes(psd).insert(hole.enlarged(-margin, -margin))


def contact_span(rules, y0, y1, cell=""):
    """Centres of the contacts that fit between two heights."""
    size, space = rules.contact.size, rules.contact.space
    count = int(math.floor(round((y1 - y0 - size) / (size + space), 6))) + 1
    if count < 1:
        raise StackError(f"{cell}: a diffusion span of {y1 - y0:.3f} um holds no contact")
    pitch = size + space
    exact = (y0 + y1) / 2 - (count - 1) * pitch / 2
    first = math.floor(round(exact / rules.grid, 6)) * rules.grid
    if first - size / 2 < y0 - 1e-9:
        first = rules.snap(exact)
    return [round(first + i * pitch, 4) for i in range(count)]


class MosStack(db.PCellDeclarationHelper):
    """Guard-ringed MOS stack on sg13_lv_nmos or sg13_lv_pmos."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Device type (nmos or pmos)", default="nmos")
        self.param("gates", self.TypeString, "Gate net of each finger, comma separated", default="A")
        self.param("diffusions", self.TypeString,
                   "Diffusion nets, comma separated, '-' for an uncontacted shared diffusion, "
                   "'L|R' for a break", default="VSS,Y")
        self.param("widths", self.TypeString, "Finger widths in um, comma separated (empty: the window)",
                   default="")
        self.param("pads", self.TypeString, "Gate contact side of each finger (up or down)", default="")
        self.param("devices", self.TypeString, "Device name of each finger", default="")
        self.param("span", self.TypeDouble, "Ring outer width in um (0 for the tightest)", default=0.0)
        self.param("start", self.TypeDouble, "Activ left edge from the ring's outer edge (-1: tightest)",
                   default=-1.0)
        self.param("bottom", self.TypeDouble, "Activ bottom in um (-1: lowest)", default=-1.0)
        self.param("gaps", self.TypeString, "Activ space of each break in um, comma separated (empty: Act.b)",
                   default="")
        self.param("centres", self.TypeString, "Centre of each contacted column and finger in um, "
                   "comma separated (empty: tightest)", default="")
        self.param("ties", self.TypeBoolean, "Side legs contacted and tied to the rail", default=False)
        self.param("clear", self.TypeString, "Sides where every diffusion contact keeps clear of a "
                   "gate contact row (up, down)", default="")
        self.param("cell_name", self.TypeString, "Cell named in errors", default="")

    def display_text_impl(self):
        return f"MosStack({self.kind} {self.gates})"

    def plan(self):
        def listed(text, convert=str):
            return [convert(item) for item in text.split(",")] if text else None

        return StackPlan(rule_table.load(), self.kind, self.gates.split(","), self.diffusions.split(","),
                         listed(self.widths, float), listed(self.pads), self.span,
                         None if self.start < 0 else self.start, None if self.bottom < 0 else self.bottom,
                         listed(self.devices), self.cell_name, listed(self.gaps, float),
                         listed(self.centres, float), self.ties, listed(self.clear) or ())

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

    def nwell(self):
        """NWell boxes: the kit's upper-row band across the side edges, and above it a part that
        keeps its inset from the edges, where the cell is wide enough for NW.a. A cell with no
        devices carries the kit's lower-row band as well, so that kit cells on both sides of a
        narrow fill leave no NW.b notch."""
        rules, frame = self.rules, self.frame
        overhang = rules.nwell.overhang
        bottom = rules.nwell.edge if self.bridge else frame.nwell_bottom
        boxes = [(-overhang, bottom, self.width + overhang, frame.nwell_step)]
        inset = rules.nwell.edge_inset
        if not self.bridge and self.width - 2 * inset >= 2 * inset - 1e-9:
            boxes.append((inset, frame.nwell_step, self.width - inset, frame.nwell_top))
        return boxes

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
            band = (rules.psd.row_band_edge, row - strip_half - rules.strip.psd_enclosure)
            for y0, y1 in (band, (2 * row - band[1], 2 * row - band[0])):
                cell.shapes(psd).insert(_box(-overhang, y0, width + overhang, y1))

        for box in self.nwell():
            cell.shapes(nwell).insert(_box(*box))
        cell.shapes(boundary).insert(_box(0, 0, width, self.height))


class DoubleFrame(db.PCellDeclarationHelper):
    """Double-height xorkit frame: rails, tap strips, NWell, pSD and boundary."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("bridge", self.TypeBoolean, "Kit row bands of NWell and pSD across a cell with no devices",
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
