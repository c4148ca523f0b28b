"""LEF abstracts from the built GDS"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from xorkit import ROOT, catalog, layers, rules as rule_table

SITE = "XorkitDoubleSite"


class LefError(ValueError):
    pass


def _um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _rects(region):
    """Manhattan region as sorted rectangles."""
    rects = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.area() != box.area():
                raise LefError(f"non-rectangular piece {part}")
            rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects)


def antenna_areas(layout, top):
    """Gate and diffusion area in um2 on each labelled net, through Cont, Metal1, Via1 and Metal2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        index = layout.find_layer(*spec)
        if index is None:
            index = layout.layer(*spec)
        return l2n.make_layer(index, name)

    activ, poly, cont = layer(layers.ACTIV, "activ"), layer(layers.GATPOLY, "poly"), layer(layers.CONT, "cont")
    metal1, via1, metal2 = layer(layers.METAL1, "metal1"), layer(layers.VIA1, "via1"), layer(layers.METAL2, "metal2")
    text_index = layout.find_layer(*layers.METAL1_TEXT)
    labels = l2n.make_text_layer(text_index if text_index is not None else layout.layer(*layers.METAL1_TEXT), "labels")
    gate = activ & poly
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for item in (poly, cont, metal1, via1, metal2, diffusion):
        l2n.connect(item)
    l2n.connect(cont, diffusion)
    l2n.connect(cont, poly)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    dbu2 = layout.dbu ** 2
    areas = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        gates = (l2n.shapes_of_net(net, poly, True) & gate).area() * dbu2
        diffs = l2n.shapes_of_net(net, diffusion, True).area() * dbu2
        areas[net.name] = (gates, diffs)
    return areas


def load_flat(path):
    """The layout and the one flat top cell of a GDS."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no GDS")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.child_cells():
        raise LefError(f"{path}: {top.name} is not flat")
    return layout, top


def read_cell(path):
    """Pins, obstructions and size of one flat GDS cell."""
    path = Path(path)
    layout, top = load_flat(path)

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.shapes(index))

    boundary = region(layers.PRBOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{path}: no prBoundary")
    box = boundary.bbox()

    pin_shapes = region(layers.METAL1_PIN).merged()
    text_index = layout.find_layer(*layers.METAL1_TEXT)
    labels = []
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.append((shape.text_string, shape.text.trans.disp))
    pins = {}
    for polygon in pin_shapes.each():
        names = {name for name, point in labels if polygon.inside(db.Point(point.x, point.y))}
        if len(names) != 1:
            raise LefError(f"{path}: pin shape at {polygon.bbox()} carries labels {sorted(names) or 'none'}")
        pins.setdefault(names.pop(), db.Region()).insert(polygon)
    obstruction = {"Metal1": region(layers.METAL1) - pin_shapes, "Metal2": region(layers.METAL2)}
    return {
        "name": top.name,
        "size": (box.width(), box.height()),
        "origin": (box.left, box.bottom),
        "pins": {name: _rects(shapes) for name, shapes in pins.items()},
        "obstruction": {layer: _rects(shapes) for layer, shapes in obstruction.items() if not shapes.is_empty()},
        "antenna": antenna_areas(layout, top),
    }


def macro(cell):
    info = catalog.cell(cell["name"])
    if cell["origin"] != (0, 0):
        raise LefError(f"{cell['name']}: prBoundary does not start at the origin")
    missing = set(info.ports) - set(cell["pins"])
    extra = set(cell["pins"]) - set(info.ports)
    if missing or extra:
        raise LefError(f"{cell['name']}: pins missing {sorted(missing)}, unknown {sorted(extra)}")
    width, height = cell["size"]
    lines = [f"MACRO {cell['name']}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell['name']} 0 0 ;",
             f"  SIZE {_um(width)} BY {_um(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]
    for name in info.ports:
        if name in info.inputs:
            direction, use = "INPUT", "SIGNAL"
        elif name in info.outputs:
            direction, use = "OUTPUT", "SIGNAL"
        else:
            direction, use = "INOUT", "POWER" if name == "VDD" else "GROUND"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use == "SIGNAL":
            gates, diffs = cell.get("antenna", {}).get(name, (0.0, 0.0))
            if gates > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gates:.4f} LAYER Metal1 ;"]
            if diffs > 0:
                lines.append(f"    ANTENNADIFFAREA {diffs:.4f} LAYER Metal1 ;")
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in cell["pins"][name]]
        lines += ["    END", f"  END {name}"]
    if cell["obstruction"]:
        lines.append("  OBS")
        for layer, rects in cell["obstruction"].items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in rects]
        lines.append("  END")
    lines.append(f"END {cell['name']}")
    return lines


def site_lef(rules):
    return "\n".join([
        "# Generated by xorkit/lef.py from tech/rules.toml",
        "VERSION 5.8 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {rules.site.width:g} BY {2 * rules.site.row_height:g} ;",
        f"END {SITE}",
        "END LIBRARY",
        ""])


def library_lef(cells):
    lines = ["# Generated by xorkit/lef.py from build/gds",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for cell in cells:
        lines += macro(cell) + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write xorkit LEF from built GDS")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lef"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cells = []
    for name in args.cells:
        print(f"lef: reading {name}")
        cells.append(read_cell(Path(args.gds) / f"{name}.gds"))
    (out / "xorkit.lef").write_text(library_lef(cells))
    (out / "xorkit_site.lef").write_text(site_lef(rule_table.load()))
    print(f"lef: wrote {out / 'xorkit.lef'} and {out / 'xorkit_site.lef'}")


if __name__ == "__main__":
    try:
        main()
    except (LefError, KeyError) as error:
        sys.exit(f"lef: {error}")
