"""Ring check test layouts"""

import klayout.db as kdb

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "pin": (8, 2),
    "text": (8, 25),
    "psd": (14, 0),
    "nwell": (31, 0),
    "boundary": (189, 4),
}

HEIGHT = 7.56
MIDDLE = 3.78
PITCH = 0.48


class Drawing:
    """One flat cell drawn in um, with cuts applied when written."""

    def __init__(self, name, width=6 * PITCH):
        self.name = name
        self.width = width
        self.shapes = {key: kdb.Region() for key in LAYERS}
        self.cuts = {key: kdb.Region() for key in LAYERS}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2, mirror=False):
        """A box, and with mirror its copy mirrored about y = 3.78."""
        self.shapes[layer].insert(to_box(x1, y1, x2, y2))
        if mirror:
            self.shapes[layer].insert(to_box(x1, HEIGHT - y2, x2, HEIGHT - y1))

    def cut(self, layer, x1, y1, x2, y2):
        self.cuts[layer].insert(to_box(x1, y1, x2, y2))

    def label(self, text, x, y, layer="text"):
        self.labels.append((layer, text, x, y))

    def write(self, path, extra_tops=()):
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for key, spec in LAYERS.items():
            shapes = self.shapes[key] - self.cuts[key]
            cell.shapes(layout.layer(*spec)).insert(shapes)
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))
        for name in extra_tops:
            layout.create_cell(name)
        layout.write(str(path))
        return path


def nm(value):
    return round(value * 1000)


def to_box(x1, y1, x2, y2):
    return kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def frame(drawing, ptap_right=None, rings=True, x=0.0, width=None):
    """Rails, tap strips, NWell and the two rings of the second frame, from x."""
    width = width or drawing.width
    right = width if ptap_right is None else ptap_right
    drawing.box("boundary", x, 0, x + width, HEIGHT)

    # rails
    drawing.box("metal1", x, -0.22, x + width, 0.22, mirror=True)
    drawing.box("metal1", x, 3.56, x + width, 4.00)
    drawing.label("VSS", x + 0.05, 0.0)
    drawing.label("VSS", x + 0.05, HEIGHT)
    drawing.label("VDD", x + 0.05, MIDDLE)

    # tap strips
    drawing.box("activ", x, -0.15, x + width, 0.15, mirror=True)
    drawing.box("psd", x, -0.18, x + width, 0.18, mirror=True)
    drawing.box("activ", x, 3.63, x + width, 3.93)
    position = 0.24
    while position + 0.08 <= width:
        for y in (0.0, MIDDLE, HEIGHT):
            drawing.box("cont", x + position - 0.08, y - 0.08, x + position + 0.08, y + 0.08)
        position += PITCH

    drawing.box("nwell", x - 0.24, 3.39, x + width + 0.24, 5.81)
    drawing.box("nwell", x + 0.31, 5.81, x + width - 0.31, 7.17)
    if not rings:
        return

    # ptap ring in the lower half
    for x1, x2 in ((0.55, 0.85), (right - 0.85, right - 0.55)):
        drawing.box("activ", x + x1, -0.15, x + x2, 3.15)
        drawing.box("psd", x + x1 - 0.03, -0.18, x + x2 + 0.03, 3.18)
    drawing.box("activ", x + 0.55, 2.85, x + right - 0.55, 3.15)
    drawing.box("psd", x + 0.52, 2.82, x + right - 0.52, 3.18)

    # ntap ring in the upper half
    for x1, x2 in ((0.55, 0.85), (width - 0.85, width - 0.55)):
        drawing.box("activ", x + x1, 3.63, x + x2, 6.93)
    drawing.box("activ", x + 0.55, 6.63, x + width - 0.55, 6.93)


def nmos(drawing, x1=1.06, x2=2.00, gate=1.40, x=0.0):
    drawing.box("activ", x + x1, 0.48, x + x2, 1.50)
    drawing.box("poly", x + gate, 0.30, x + gate + 0.13, 1.68)


def pmos(drawing, x1=1.06, x2=2.00, gate=1.40, x=0.0, width=None):
    width = width or drawing.width
    drawing.box("activ", x + x1, 4.26, x + x2, 5.50)
    drawing.box("psd", x + 0.88, 3.96, x + width - 0.88, 6.60)
    drawing.box("poly", x + gate, 4.08, x + gate + 0.13, 5.68)


def inverter(name, **frame_options):
    """A closed cell with one NMOS in the ptap ring and one PMOS in the ntap ring."""
    drawing = Drawing(name)
    frame(drawing, **frame_options)
    nmos(drawing)
    pmos(drawing)
    return drawing


def abutted_pair(name):
    """Two inverters side by side in one cell, sharing the tap strips."""
    drawing = Drawing(name, width=2 * CELL_WIDTH)
    for x in (0.0, CELL_WIDTH):
        frame(drawing, x=x, width=CELL_WIDTH)
        nmos(drawing, x=x)
        pmos(drawing, x=x, width=CELL_WIDTH)
    return drawing


def shared_leg(name):
    """Two NMOS in one ptap ring whose holes a middle leg parts, as the first frame drew
    ntap rings that shared the VDD strip; the frame in force draws no such leg."""
    drawing = Drawing(name, width=12 * PITCH)
    frame(drawing)
    middle = drawing.width / 2
    drawing.box("activ", middle - 0.15, 0.15, middle + 0.15, 2.85)
    drawing.box("psd", middle - 0.18, 0.15, middle + 0.18, 2.85)
    nmos(drawing)
    nmos(drawing, x=middle - 0.55)
    pmos(drawing)
    return drawing


CELL_WIDTH = 6 * PITCH
STEP = 0.005

# one grid step cut through each leg of the ptap ring
PTAP_GAPS = {
    "bottom": (1.20, -0.15, 1.20 + STEP, 0.15),
    "left": (0.55, 1.00, 0.85, 1.00 + STEP),
    "right": (2.03, 1.00, 2.33, 1.00 + STEP),
    "top": (1.20, 2.85, 1.20 + STEP, 3.15),
}

# and of the ntap ring
NTAP_GAPS = {
    "bottom": (1.20, 3.63, 1.20 + STEP, 3.93),
    "left": (0.55, 5.00, 0.85, 5.00 + STEP),
    "right": (2.03, 5.00, 2.33, 5.00 + STEP),
    "top": (1.20, 6.63, 1.20 + STEP, 6.93),
}

NMOS_GATE = "(1.465, 0.990)"
PMOS_GATE = "(1.465, 4.880)"
