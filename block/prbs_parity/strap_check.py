#!/usr/bin/env python3
# Strap short check

import argparse
import sys
from collections import defaultdict

import klayout.db as db

METAL2 = (10, 0)
METAL2_SPACE_UM = 0.21
NEAR_UM = 2.0


def xorkit_and_foreign(layout, top, layer):
    """Metal2 of each placed xorkit cell, and all other Metal2 of the block."""
    own = defaultdict(db.Region)
    foreign = db.Region()
    shapes = top.begin_shapes_rec(layer)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            polygon = polygon.transformed(shapes.trans())
            name = layout.cell(shapes.cell_index()).name
            if name.startswith("xk_"):
                own[(name, str(shapes.trans()))].insert(polygon)
            else:
                foreign.insert(polygon)
        shapes.next()
    return own, foreign.merged()


def pairs(region, foreign, distance):
    """Edge pairs closer than distance, less the point pairs KLayout leaves at the limit."""
    return [pair for pair in region.separation_check(foreign, distance).each()
            if pair.first.length() > 0 and pair.second.length() > 0]


def check(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layer = layout.find_layer(*METAL2)
    if layer is None:
        return [f"{path}: no Metal2 layer {METAL2[0]}/{METAL2[1]}"], {}
    dbu = layout.dbu
    space = round(METAL2_SPACE_UM / dbu)
    near = round(NEAR_UM / dbu)

    own, foreign = xorkit_and_foreign(layout, top, layer)
    problems = []
    if not own:
        problems.append(f"{path}: no xorkit cell with Metal2 in {top.name}")

    nearest = None
    for (name, trans), region in sorted(own.items()):
        region = region.merged()
        touching = foreign.interacting(region)
        for polygon in touching.each():
            box = polygon.bbox().to_dtype(dbu)
            problems.append(f"{name} at {trans}: foreign Metal2 {box} touches its Metal2 (short)")
        for pair in pairs(region, foreign, space):
            problems.append(f"{name} at {trans}: foreign Metal2 {pair.distance() * dbu:.3f} um from its Metal2 "
                            f"(under {METAL2_SPACE_UM} um)")
        for pair in pairs(region, foreign, near):
            distance = pair.distance() * dbu
            nearest = distance if nearest is None else min(nearest, distance)

    figures = {"cells": len(own), "nearest_um": nearest}
    return problems, figures


def main():
    parser = argparse.ArgumentParser(description="Find routed Metal2 that touches the Metal2 of an xorkit cell.")
    parser.add_argument("gds")
    args = parser.parse_args()

    print(f"strap_check: reading {args.gds}")
    problems, figures = check(args.gds)
    if figures:
        nearest = figures["nearest_um"]
        where = f"{nearest:.3f} um" if nearest is not None else f"more than {NEAR_UM} um"
        print(f"strap_check: {figures['cells']} xorkit cells with Metal2, nearest foreign Metal2 {where}")
    for problem in problems:
        print(f"strap_check: {problem}")
    print(f"strap_check: {'FAIL' if problems else 'PASS'}, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
