"""Cell area table against the kit's XOR cells"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from xorkit import ROOT, layers, lef
from xorkit.lef import LefError

# kit cells from the sg13g2_stdcell LEF
KIT = {"sg13g2_xor2_1": 14.5152, "sg13g2_xnor2_1": 14.5152}


class AreaError(ValueError):
    pass


def ring_share(gds):
    """Share of the cell that the tap rings and their clearances take.

    That is the tap Activ with its holes filled, less the bounding box of each
    device stack (its Activ and gate poly), over the cell's boundary."""
    try:
        layout, top = lef.load_flat(gds)
    except LefError as error:
        raise AreaError(str(error)) from error

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    activ, poly, boundary = region(layers.ACTIV), region(layers.GATPOLY), region(layers.PRBOUNDARY)
    if boundary.is_empty() or activ.is_empty():
        raise AreaError(f"{gds}: no prBoundary or no Activ")
    devices = activ.interacting(poly & activ)
    taps = activ - devices
    stacks = db.Region()
    for polygon in (devices + poly).merged().each():
        stacks.insert(polygon.bbox())
    filled = db.Region()
    for polygon in taps.each():
        filled.insert(db.Polygon(list(polygon.each_point_hull())))
    overhead = (filled.merged() - stacks.merged()) & boundary
    return overhead.area() / boundary.area()


def read_figures(report):
    path = Path(report)
    if not path.is_file():
        raise AreaError(f"{path}: no signoff report")
    try:
        return json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AreaError(f"{path}: unreadable signoff report ({error})") from error


def rows(cells, figures, gds_dir):
    kit_pair = KIT["sg13g2_xor2_1"] + KIT["sg13g2_xnor2_1"]
    table = []
    for cell in cells:
        key = f"{cell}.area_um2"
        if key not in figures:
            raise AreaError(f"the signoff report has no {key}")
        area = figures[key]
        share = ring_share(Path(gds_dir) / f"{cell}.gds")
        table.append([cell, f"{area:.4f}", f"{area / kit_pair:.2f}", f"{100 * share:.0f}%"])
    for name, area in KIT.items():
        table.append([name, f"{area:.4f}", f"{area / kit_pair:.2f}", "none"])
    table.append(["sg13g2_xor2_1 + sg13g2_xnor2_1", f"{kit_pair:.4f}", "1.00", "none"])
    return table


HEADERS = ["Cell", "Area (um2)", "Against the kit's pair", "Rings and clearances"]


def format_rst(table):
    widths = [max(len(str(cell)) for cell in column) for column in zip(HEADERS, *table)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(HEADERS, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in table]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.area", description=__doc__)
    parser.add_argument("--report", default=str(ROOT / "build" / "signoff" / "xorkit" / "report.json"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        print(format_rst(rows(args.cells, read_figures(args.report), args.gds)))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
