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


def frame(drawing, ptap_right=None, rings=True):
    """Rails, tap strips, NWell and both guard-ring halves."""
    width = drawing.width
    right = width if ptap_right is None else ptap_right
    drawing.box("boundary", 0, 0, width, HEIGHT)

    # rails
    drawing.box("metal1", 0, -0.22, width, 0.22, mirror=True)
    drawing.box("metal1", 0, 3.56, width, 4.00)
    drawing.label("VSS", 0.05, 0.0)
    drawing.label("VSS", 0.05, HEIGHT)
    drawing.label("VDD", 0.05, MIDDLE)

    # tap strips
    drawing.box("activ", 0, -0.15, width, 0.15, mirror=True)
    drawing.box("psd", 0, -0.18, width, 0.18, mirror=True)
    drawing.box("activ", 0, 3.63, width, 3.93)
    x = 0.24
    while x + 0.08 <= width:
        for y in (0.0, MIDDLE, HEIGHT):
            drawing.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += PITCH

    drawing.box("nwell", -0.24, 1.75, width + 0.24, 5.81)
    if not rings:
        return

    # ptap ring legs
    for x1, x2 in ((0.19, 0.49), (right - 0.49, right - 0.19)):
        drawing.box("activ", x1, -0.15, x2, 1.42, mirror=True)
        drawing.box("psd", x1 - 0.03, -0.18, x2 + 0.03, 1.45, mirror=True)
    drawing.box("activ", 0.19, 1.12, right - 0.19, 1.42, mirror=True)
    drawing.box("psd", 0.16, 1.09, right - 0.16, 1.45, mirror=True)

    # ntap ring legs
    for x1, x2 in ((0.19, 0.49), (width - 0.49, width - 0.19)):
        drawing.box("activ", x1, 1.99, x2, 3.63, mirror=True)
    drawing.box("activ", 0.19, 1.99, width - 0.19, 2.29, mirror=True)


def nmos(drawing, x1=0.84, x2=1.83, gate=1.27, mirror=True):
    drawing.box("activ", x1, 0.48, x2, 0.79, mirror=mirror)
    drawing.box("poly", gate, 0.30, gate + 0.13, 0.97, mirror=mirror)


def pmos(drawing, x1=0.84, x2=1.83, gate=1.27, mirror=True):
    width = drawing.width
    drawing.box("activ", x1, 2.62, x2, 3.30, mirror=mirror)
    drawing.box("psd", 0.52, 2.32, width - 0.52, 3.60, mirror=mirror)
    drawing.box("poly", gate, 2.44, gate + 0.13, 3.48, mirror=mirror)


def inverter(name, **frame_options):
    """A closed cell with one NMOS and one PMOS in each half."""
    drawing = Drawing(name)
    frame(drawing, **frame_options)
    nmos(drawing)
    pmos(drawing)
    return drawing


STEP = 0.005

# one grid step cut through each ring leg of the lower half
PTAP_GAPS = {
    "bottom": (1.00, -0.15, 1.00 + STEP, 0.15),
    "left": (0.19, 0.60, 0.49, 0.60 + STEP),
    "right": (2.39, 0.60, 2.69, 0.60 + STEP),
    "top": (1.00, 1.12, 1.00 + STEP, 1.42),
}

NTAP_GAPS = {
    "bottom": (1.00, 1.99, 1.00 + STEP, 2.29),
    "left": (0.19, 2.90, 0.49, 2.90 + STEP),
    "right": (2.39, 2.90, 2.69, 2.90 + STEP),
}
