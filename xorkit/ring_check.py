"""Guard-ring continuity check"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from xorkit.layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PSD

TAP_KINDS = (
    ("ptap", "NMOS", "VSS"),
    ("ntap", "PMOS", "VDD"),
)


class Ring:
    def __init__(self, kind, polygon, contacts, rails):
        self.kind = kind
        self.polygon = polygon
        self.hole_count = polygon.holes()
        self.holes = [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(n)))) for n in range(self.hole_count)]
        self.contacts = contacts
        self.rails = rails
        self.gates = 0
        self.holding = set()


def micron(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({micron(box.left, dbu)}, {micron(box.bottom, dbu)}; {micron(box.right, dbu)}, {micron(box.top, dbu)})"


def centre(box, dbu):
    x = (box.left + box.right) / 2
    y = (box.bottom + box.top) / 2
    return f"({micron(x, dbu)}, {micron(y, dbu)})"


def load_top(path):
    """Return (layout, top cell, None) or (None, None, reason)."""
    if not path.is_file():
        return None, None, f"cannot read {path}: no such file"
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return None, None, f"cannot read {path}: {str(error).splitlines()[0]}"
    tops = layout.top_cells()
    if not tops:
        return None, None, f"{path} holds no cell"
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return layout, None, f"{path} holds several top cells ({names})"
    return layout, tops[0], None


def check_cell(layout, top, no_devices, out):
    """Print the rings of one cell and return its list of problems."""
    dbu = layout.dbu

    def region(spec):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))

    def texts(spec):
        return kdb.Texts(top.begin_shapes_rec(layout.layer(*spec)))

    activ = region(ACTIV)
    poly = region(GATPOLY)
    psd = region(PSD)
    nwell = region(NWELL)
    cont = region(CONT)
    labels = texts(METAL1_TEXT) + texts(METAL1_PIN)

    if activ.is_empty():
        return ["no Activ"]
    if poly.is_empty() and not no_devices:
        return ["Activ but no GatPoly (name the cell with --no-devices if it has no devices)"]

    # check rail labels
    metal = region(METAL1).merged(True, 0)
    metal.merged_semantics = False
    problems = []
    for polygon in metal.each():
        names = {text.string for text in labels.interacting(kdb.Region(polygon)).each()}
        if {"VSS", "VDD"} <= names:
            problems.append(f"Metal1 at {where(polygon.bbox(), dbu)} carries both VSS and VDD")

    # Kissing corners are kept apart, so a ring whose legs only meet at a point has no hole.
    taps = {
        "ptap": ((activ & psd) - nwell).merged(True, 0),
        "ntap": ((activ & nwell) - psd).merged(True, 0),
    }

    # collect rings and rails
    rings = []
    for kind, _, _ in TAP_KINDS:
        for polygon in taps[kind].each():
            contacts = cont.inside(kdb.Region(polygon))
            reached = metal.overlapping(contacts)
            rails = {text.string for text in labels.interacting(reached).each()} & {"VSS", "VDD"}
            rings.append(Ring(kind, polygon, contacts, rails))

    # classify gates
    gates = poly & activ
    nmos = gates.not_interacting(nwell).not_interacting(psd)
    pmos = gates.inside(nwell).inside(psd)
    for gate in (gates - nmos - pmos).each():
        problems.append(f"gate at {centre(gate.bbox(), dbu)} is neither NMOS nor PMOS")

    if no_devices and not gates.is_empty():
        problems.append(f"named with --no-devices but has {gates.count()} gates")
    if not no_devices and gates.is_empty():
        problems.append("GatPoly but no gates")

    # place gates in holes
    for kind, device, _ in TAP_KINDS:
        device_gates = nmos if device == "NMOS" else pmos
        candidates = [ring for ring in rings if ring.kind == kind]
        for gate in device_gates.each():
            single = kdb.Region(gate)
            found = False
            for ring in candidates:
                for index, hole in enumerate(ring.holes):
                    if not single.inside(hole).is_empty():
                        ring.gates += 1
                        ring.holding.add(index)
                        found = True
            if not found:
                problems.append(f"{device} gate at {centre(gate.bbox(), dbu)} lies in no closed {kind} ring")

        # the frame holds every device of a type in one hole, so no leg parts two of them
        holes = sum(len(ring.holding) for ring in candidates)
        if holes > 1:
            problems.append(f"{device} gates lie in {holes} holes; every {device} device belongs in one {kind} ring")

    # report rings
    for ring in rings:
        rail = " ".join(sorted(ring.rails)) or "none"
        out(
            f"  {ring.kind} ring {where(ring.polygon.bbox(), dbu)} holes {ring.hole_count} "
            f"contacts {ring.contacts.count()} rail {rail} gates {ring.gates}"
        )

    # check rings that hold gates
    wanted = {kind: rail for kind, _, rail in TAP_KINDS}
    for ring in rings:
        if not ring.gates:
            continue
        name = f"{ring.kind} ring at {where(ring.polygon.bbox(), dbu)}"
        if ring.contacts.is_empty():
            problems.append(f"{name} holds gates but has no contacts")
        elif wanted[ring.kind] not in ring.rails:
            problems.append(f"{name} does not reach {wanted[ring.kind]} through Metal1")
        elif len(ring.rails) > 1:
            problems.append(f"{name} reaches both VSS and VDD through Metal1")

    return problems


def split_arguments(argv):
    """Move GDS paths that --no-devices swallowed back to the inputs."""
    parser = argparse.ArgumentParser(prog="python -m xorkit.ring_check", description="Guard-ring continuity check")
    parser.add_argument("--no-devices", nargs="+", action="extend", default=[], metavar="CELL",
                        help="cells expected to hold no transistors")
    parser.add_argument("gds", nargs="*", help="GDS files, one flat top cell each")
    args = parser.parse_args(argv)

    cells = []
    for name in args.no_devices:
        if name.endswith((".gds", ".gds.gz")) or "/" in name:
            args.gds.append(name)
        else:
            cells.append(name)
    if not args.gds:
        parser.error("no GDS file given")
    return set(cells), [Path(name) for name in args.gds]


def main(argv=None):
    no_devices, paths = split_arguments(argv)
    failures = 0

    for path in paths:
        layout, top, reason = load_top(path)
        name = top.name if top else path.name.split(".")[0]
        print(f"ring_check: {name} from {path}", flush=True)

        if reason:
            problems = [reason]
        else:
            problems = check_cell(layout, top, name in no_devices, print)

        if problems:
            failures += 1
            print(f"FAIL {name}: {'; '.join(problems)}", flush=True)
        elif name in no_devices:
            print(f"PASS {name}: no devices", flush=True)
        else:
            print(f"PASS {name}", flush=True)

    print(f"ring_check: {len(paths) - failures} of {len(paths)} cells pass", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
