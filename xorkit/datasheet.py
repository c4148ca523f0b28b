"""One-page cell datasheets from the Liberty and the LEF"""

import argparse
import sys
from pathlib import Path

from xorkit import ROOT, catalog, lef
from xorkit.verilog import LibertyError, read_library, table_value

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
SLEW_INDEX = 1
LOAD_INDEX = 1

DESCRIPTIONS = {
    "xk_fill_1": "A one-site fill cell: rails, tap strips, NWell and the kit's PMOS-band pSD, "
                 "so that kit cells on both sides stay clean.",
    "xk_inv_4": "An X4 inverter, five 0.31 um NMOS and four 0.68 um PMOS fingers in each half, "
                "each stack closed in its own tap ring.",
    "xk_xorxnor2_kim22_1": "The 8-transistor XOR-XNOR of \"Implementation of a High Performance "
                           "XOR-XNOR Circuit\" (section III), with both outputs, sized for X1.",
    "xk_xor2_1": "A 12-transistor complementary static XOR2 with inverters on both inputs, sized for X1.",
    "xk_xorxnor2_kk14_1": "The 8-transistor XOR-XNOR of Kumar and Kumar, as recovered from section 2.1 of "
                          "\"Implementation of a High Performance XOR-XNOR Circuit\", with both outputs.",
    "xk_xorxnor2_kn17_1": "The 8-transistor XOR-XNOR of Kumar and Nath, as recovered from section 2.2 of "
                          "\"Implementation of a High Performance XOR-XNOR Circuit\", with both outputs.",
    "xk_xorxnor2_kim19_1": "The 8-transistor XOR-XNOR of Kim 2019, as recovered from section 2.3 of "
                           "\"Implementation of a High Performance XOR-XNOR Circuit\", with both outputs.",
    "xk_xor2tg_1": "The six-transistor transmission-gate XOR of \"Investigation on Power, Delay and Area "
                   "optimization of XOR Gate\" (section 2.4), in its textbook form, sized for X1.",
    "xk_buf_4": "A two-stage buffer with an X4 output stage.",
}

NOTES = {
    "xk_xorxnor2_kim22_1": [
        "In three of the four input states X is passed from an input pin through one pass "
        "device, so the drive of X and its delay depend on the cell that drives A and B, and "
        "that driver carries the load on X. The tables were measured from a stiff ramp. The top "
        "of each input's capacitance range is its charge with 23.4 fF on X, the max_capacitance "
        "of X, so X cannot drive A or B of another such cell within that limit. Put a buffer "
        "between them.",
        "XN is driven from the X node, so XN switches later when X carries a large load. The XN "
        "tables hold X at its max_capacitance of 23.4 fF and bound XN's delay from above. In "
        "xorkit.dual_output at the typical corner they are 3% to 34% slower than the extracted "
        "cell with 1 fF on X and 300 fF on XN, and 14% to 91% slower with 1 fF on both outputs. "
        "A min-delay analysis takes the same tables, so a hold check through XN with a light X "
        "is optimistic by that much.",
    ],
    "xk_xorxnor2_kk14_1": [
        "X is a degraded high at AB = 01, where only the NMOS devices N2 and N3 connect it. It "
        "rises quickly to about VDD less a threshold and then creeps up. Its Liberty states its "
        "lowest high as VDD - 0.55 V, and its slews run from 20% to 80% of that swing. At ss, "
        "1.08 V and -40 C, which no Liberty covers, the degraded high of X is lower still, and a "
        "gate that it drives switches far later than the slow tables say.",
        "XN falls at AB = 01 through N4, whose gate sees only the degraded high of X, so that "
        "edge is weaker than X1 (about 17 kohm against 5 kohm for sg13g2_inv_1 at the slow "
        "corner). The circuit is the one the paper's text gives and is not resized for it.",
        "X is passed from B through N3 at AB = 01, so it has a max_capacitance of 23.4 fF, the "
        "top of each input's capacitance range is its charge with that load on X, and the XN "
        "tables hold X at 23.4 fF.",
        "X falls at AB = 00 through N3 into pin B, so B's driver is in series with N3. The tables "
        "hold B with an ideal source, so with a weak driver there the edge is slower than the "
        "table.",
    ],
    "xk_xorxnor2_kn17_1": [
        "XN is passed from an input pin in three of the four input states, so it has a "
        "max_capacitance of 23.4 fF and the top of each input's capacitance range is its charge "
        "with that load on XN. X is the inverter of XN, and its tables hold XN at 23.4 fF.",
    ],
    "xk_xorxnor2_kim19_1": [
        "X falls at AB = 11 through N3, whose gate F is passed high only by N1 and N2 and "
        "reaches VDD less a threshold, so that edge is weaker than X1 (about 17 kohm against "
        "5 kohm for sg13g2_inv_1 at the slow corner). At ss, 1.08 V and -40 C, which no Liberty "
        "covers, this edge is far slower than the slow tables. With 23.4 fF on X, X and XN can "
        "still be wrong 8 ns after an edge into AB = 11. The circuit is the one the paper's text "
        "gives and is not resized for it.",
        "When one input switches while the other is low, F discharges through N1 or N2 into the "
        "net of the input that holds still, so that input's driver is in series with the pass "
        "device. The tables hold that input with an ideal source. With a weak driver there the "
        "edge is slower than the table, which OpenSTA does not see.",
        "XN is driven from X, so the XN tables hold X at its max_capacitance of 23.4 fF and bound "
        "XN's delay from above.",
    ],
    "xk_xor2tg_1": [
        "X is passed from B through P3 and N3 when A is 0 and from A through P2 when B is 0, so the "
        "drive of X and its delay depend on the cell that drives A and B, and that driver carries the "
        "load on X. X has a max_capacitance of 23.4 fF, and the top of each input's capacitance range "
        "is its charge with that load on X, so X cannot drive A or B of another such cell within that "
        "limit. Put a buffer between them.",
    ],
}


# plot frame in px
PLOT_WIDTH, PLOT_HEIGHT = 480, 300
MARGIN = {"left": 56, "right": 150, "top": 20, "bottom": 44}
COLOURS = ["#1f4e79", "#c55a11", "#548235", "#7030a0", "#bf9000", "#2e75b6", "#a50021", "#375623"]


def _curves(cell, typical):
    """(label, loads in pF, delays in ns) of each output's default arc from each pin, rising
    and falling, at the datasheet's input slew."""
    info = catalog.cell(cell)
    curves = []
    for output in info.outputs:
        for timing in typical.find("cell", cell).find("pin", output).each("timing"):
            if "when" in timing.attributes:
                continue
            related = timing.attributes["related_pin"].strip('"')
            for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                tables = [g for g in timing.each(kind)]
                if len(tables) != 1:
                    raise LibertyError(f"{cell}: {related} to {output} has {len(tables)} {kind} tables")
                table = tables[0]
                for axis in ("index_1", "index_2", "values"):
                    if axis not in table.complex:
                        raise LibertyError(f"{cell}: {related} to {output} {kind} has no {axis}")
                loads = [float(v) for v in table.complex["index_2"][0].split(",")]
                rows = [[float(v) for v in row.split(",")] for row in table.complex["values"]]
                curves.append((f"{related} to {output} {edge}", loads, rows[SLEW_INDEX]))
    return curves


def delay_plot(cell, typical):
    """SVG of delay against load at the typical corner, one line for each output edge."""
    curves = _curves(cell, typical)
    if not curves:
        return None
    slews = [t for t in typical.each("lu_table_template")][0].complex["index_1"][0].split(",")
    top_load = max(max(loads) for _, loads, _ in curves)
    top_delay = max(max(delays) for _, _, delays in curves)
    step = next(s for s in (0.05, 0.1, 0.2, 0.25, 0.5, 1.0, 2.0, 5.0) if top_delay / s <= 6)
    top_delay = step * -(-top_delay // step)
    left, top = MARGIN["left"], MARGIN["top"]
    right, bottom = PLOT_WIDTH - MARGIN["right"], PLOT_HEIGHT - MARGIN["bottom"]

    def x(load):
        return left + (right - left) * load / top_load

    def y(delay):
        return bottom - (bottom - top) * delay / top_delay

    lines = ['<!-- Generated by xorkit/datasheet.py from lib/xorkit_typ_1p20V_25C.lib; do not edit. -->',
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT_WIDTH}" height="{PLOT_HEIGHT}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect x="{left}" y="{top}" width="{right - left}" height="{bottom - top}" fill="none" stroke="#000"/>']
    for k in range(int(round(top_delay / step)) + 1):
        value = k * step
        lines.append(f'<line x1="{left - 4}" y1="{y(value):.1f}" x2="{left}" y2="{y(value):.1f}" stroke="#000"/>')
        lines.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value * 1000:g}</text>')
    for k in range(7):
        value = top_load * k / 6
        lines.append(f'<line x1="{x(value):.1f}" y1="{bottom}" x2="{x(value):.1f}" y2="{bottom + 4}" stroke="#000"/>')
        lines.append(f'<text x="{x(value):.1f}" y="{bottom + 16}" text-anchor="middle">{value * 1000:.0f}</text>')
    lines.append(f'<text x="{(left + right) / 2:.1f}" y="{PLOT_HEIGHT - 8}" text-anchor="middle">load (fF), '
                 f'input slew {float(slews[SLEW_INDEX]) * 1000:g} ps, typical corner</text>')
    lines.append(f'<text x="14" y="{(top + bottom) / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 14 {(top + bottom) / 2:.1f})">delay (ps)</text>')
    for number, (label, loads, delays) in enumerate(curves):
        colour = COLOURS[number % len(COLOURS)]
        dash = ' stroke-dasharray="5,3"' if label.endswith("fall") else ""
        points = " ".join(f"{x(load):.1f},{y(delay):.1f}" for load, delay in zip(loads, delays))
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')
        key = top + 8 + 16 * number
        lines.append(f'<line x1="{right + 10}" y1="{key}" x2="{right + 30}" y2="{key}" stroke="{colour}" '
                     f'stroke-width="1.5"{dash}/>')
        lines.append(f'<text x="{right + 34}" y="{key + 4}">{label}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def output_resistance(library, cell, output, kind):
    """Output resistance in kohm: the slope of the transition over the two largest loads, at
    the fastest input edge, worst over the cell's arcs to that output."""
    worst = 0.0
    for timing in library.find("cell", cell).find("pin", output).each("timing"):
        high, _, load_high = table_value(timing, kind, 0, -1)
        low, _, load_low = table_value(timing, kind, 0, -2)
        worst = max(worst, (high - low) / (load_high - load_low))
    return worst


def _size(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if path.is_file():
        width, height = lef.read_cell(path)["size"]
        return width / 1000, height / 1000
    text = (ROOT / "lef" / "xorkit.lef").read_text()
    block = text[text.index(f"MACRO {cell}\n"):]
    size = block[block.index("SIZE ") + 5:].split(";")[0].split()
    return float(size[0]), float(size[2])


def _table(headers, rows):
    widths = [max(len(str(c)) for c in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def datasheet(cell, libraries, site_width=0.48):
    info = catalog.cell(cell)
    typical = libraries["typ_1p20V_25C"]
    group = typical.find("cell", cell)
    width, height = _size(cell)
    title = f"{cell}"
    lines = [f".. Generated by xorkit/datasheet.py from lib/xorkit_*.lib; do not edit.", "",
             title, "=" * len(title), "", DESCRIPTIONS.get(cell, ""), ""]

    # function and size
    rows = [[output, info.functions[output].replace("~", "!")] for output in info.outputs]
    if rows:
        lines += _table(["Output", "Function"], rows) + [""]
    area = float(group.attributes["area"])
    lines += [f"The cell is {round(width / site_width)} sites wide, {width:g} by {height:g} um "
              f"({area:g} um2), on the site XorkitDoubleSite.", ""]

    # pins
    rows = []
    for pin in info.inputs:
        caps = [f"{float(libraries[c].find('cell', cell).find('pin', pin).attributes['capacitance']) * 1000:.2f}"
                for c in CORNERS]
        ranges = group.find("pin", pin).complex
        for key in ("rise_capacitance_range", "fall_capacitance_range"):
            if key not in ranges:
                raise LibertyError(f"{cell}: pin {pin} has no {key}")
        top = max(float(ranges[key][1]) for key in ("rise_capacitance_range", "fall_capacitance_range"))
        rows.append([pin, "input", *caps, f"{top * 1000:.2f}"])
    for pin in info.outputs:
        attributes = group.find("pin", pin).attributes
        if "max_capacitance" not in attributes:
            raise LibertyError(f"{cell}: pin {pin} has no max_capacitance")
        limit = float(attributes["max_capacitance"])
        rows.append([pin, "output", "", "", "", f"{limit * 1000:g}"])
    rows += [["VDD", "power", "", "", "", ""], ["VSS", "ground (both outer rails)", "", "", "", ""]]
    lines += ["Pins", "----", "",
              "An input's capacitance is its own, at the smallest loads. The last column gives the top of "
              "its range at the typical corner, which OpenSTA takes as the driver's load in a max-delay "
              "analysis, and for an output its max_capacitance.", ""]
    lines += _table(["Pin", "Direction", "C typ (fF)", "C slow (fF)", "C fast (fF)", "Max C typ (fF)"], rows) + [""]

    # timing
    if info.outputs:
        slews = [t for t in typical.each("lu_table_template")][0].complex["index_1"][0].split(",")
        loads = [t for t in typical.each("lu_table_template")][0].complex["index_2"][0].split(",")
        lines += ["Timing", "------", "",
                  f"Propagation delays at {float(slews[SLEW_INDEX]):g} ns input slew and "
                  f"{float(loads[LOAD_INDEX]) * 1000:g} fF load, in ps, from the Liberty of each corner. "
                  "An arc with a condition holds for that state of the other input; the arc without "
                  "one is the slower of the two.", ""]
        rows = []
        for output in info.outputs:
            arcs = group.find("pin", output).each("timing")
            for index, timing in enumerate(arcs):
                related = timing.attributes["related_pin"].strip('"')
                when = timing.attributes.get("when", "").strip('"') or "any"
                row = [f"{related} to {output}", when, timing.attributes.get("timing_sense", "")]
                for corner in CORNERS:
                    other = libraries[corner].find("cell", cell).find("pin", output).each("timing")[index]
                    if other.attributes.get("when") != timing.attributes.get("when") or \
                            other.attributes["related_pin"] != timing.attributes["related_pin"]:
                        raise LibertyError(f"{cell}: arcs of {corner} are not in the typical order")
                    rise = table_value(other, "cell_rise", SLEW_INDEX, LOAD_INDEX)[0] * 1000
                    fall = table_value(other, "cell_fall", SLEW_INDEX, LOAD_INDEX)[0] * 1000
                    row.append(f"{rise:.1f} / {fall:.1f}")
                rows.append(row)
        lines += _table(["Arc", "When", "Sense", "typ rise / fall", "slow rise / fall",
                         "fast rise / fall"], rows) + [""]

    # drive
    if info.outputs:
        slow = libraries["slow_1p08V_125C"]
        rows = [[output] + [f"{output_resistance(slow, cell, output, kind):.3f}"
                            for kind in ("rise_transition", "fall_transition")] for output in info.outputs]
        lines += ["Drive", "-----", "",
                  "The output resistance at the slow corner, the slope of the transition over the two "
                  "largest loads at the fastest input edge, worst over the arcs to that output. "
                  "sg13g2_inv_1 gives 6.204 and 4.948 kohm by the same measure, and sg13g2_buf_4 1.554 "
                  "and 1.245 kohm.", ""]
        lines += _table(["Output", "Rising (kohm)", "Falling (kohm)"], rows) + [""]

    # leakage
    rows = []
    for corner in CORNERS:
        value = float(libraries[corner].find("cell", cell).attributes.get("cell_leakage_power", "0"))
        rows.append([corner, f"{value:.1f}"])
    lines += ["Leakage", "-------", ""] + _table(["Corner", "Mean leakage (pW)"], rows) + [""]

    if info.outputs:
        lines += ["Delay against load", "------------------", "",
                  "The delay of each output's slowest arc from each input at the typical corner, rising "
                  "(solid) and falling (dashed).", "", f".. image:: {cell}.svg", ""]

    notes = NOTES.get(cell, [])
    if notes:
        lines += ["Notes", "-----", ""]
        for note in notes:
            lines += [note, ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.datasheet", description=__doc__)
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "datasheets"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        libraries = {corner: read_library(Path(args.lib) / f"xorkit_{corner}.lib") for corner in CORNERS}
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            (out / f"{cell}.rst").write_text(datasheet(cell, libraries))
            print(f"datasheet: wrote {out / (cell + '.rst')}")
            plot = delay_plot(cell, libraries["typ_1p20V_25C"])
            if plot is not None:
                (out / f"{cell}.svg").write_text(plot)
                print(f"datasheet: wrote {out / (cell + '.svg')}")
    except (LibertyError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
