"""Ranking table of the XOR topologies from signoff's values"""

import argparse
import csv
import json
import sys
from pathlib import Path

from xorkit import ROOT

VALUES = ROOT / "build" / "signoff" / "xorkit" / "spec" / "values.csv"
REPORT = ROOT / "build" / "signoff" / "xorkit" / "report.json"
TYPICAL = "typ_1p20V_25C"
KIT_AREA = {"sg13g2_xor2_1": 14.5152}

# cell, its row prefixes, the outputs that rank it
ROWS = [
    ("xk_xorxnor2_kim22_1", "kim22", "kim22", ["x", "xn"]),
    ("xk_xorxnor2_kk14_1", "kk14", "kk14", ["x", "xn"]),
    ("xk_xorxnor2_kn17_1", "kn17", "kn17", ["x", "xn"]),
    ("xk_xorxnor2_kim19_1", "kim19", "kim19", ["x", "xn"]),
    ("xk_xor2tg_1", "xor2tg", "xor2tg", ["x"]),
    ("xk_xor2_1", "xor2", "xor2", ["x"]),
    ("sg13g2_xor2_1", "kit_xor2", "kitxor2", ["x"]),
]
CASES = ["a_b0", "a_b1", "b_a0", "b_a1"]


class StudyError(ValueError):
    pass


def read_values(path):
    """{(row, corner): value} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no values from signoff")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: not signoff's values table")
        for number, record in enumerate(reader, 2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError) as error:
                raise StudyError(f"{path}:{number}: unreadable value {record.get('value')!r}") from error
    return values


def value(values, row, corner=TYPICAL):
    if (row, corner) not in values:
        raise StudyError(f"signoff's values have no row {row} at {corner}")
    return values[(row, corner)]


LOW_GHZ = 0.1
HIGH_GHZ = 20.0


def rate(values, row, corner=TYPICAL):
    """A toggle rate in GHz; 0 where the search found none down to its lowest rate, and its
    highest rate where none up to it fails."""
    if (row, corner) in values:
        return value(values, row, corner)
    bound = value(values, f"{row}_bound", corner)
    if bound < 0:
        return 0.0
    if bound > 0:
        return HIGH_GHZ
    raise StudyError(f"signoff's values have no row {row} at {corner} and its bound is 0")


def rate_text(number):
    return f"below {LOW_GHZ:g}" if number == 0 else f"{number:.3g}"


def slowest(rates):
    """The lowest toggle rate of a list, which limits the cell."""
    if not rates:
        raise StudyError("no toggle rate to rank")
    return min(rates)


def rows(values, areas):
    table = []
    for cell, prefix, toggle, outputs in ROWS:
        rates = [rate(values, f"toggle_{toggle}_{out}_{case}") for out in outputs for case in CASES]
        delays = [value(values, f"fo4_{prefix}_{out}_tavg") for out in outputs]
        if cell not in areas:
            raise StudyError(f"no area for {cell}")
        table.append([cell, rate_text(slowest(rates)), " / ".join(f"{d:.0f}" for d in delays),
                      f"{value(values, f'fo4_{prefix}_energy'):.1f}", f"{areas[cell]:.2f}"])
    table.sort(key=lambda row: -(0.0 if row[1].startswith("below") else float(row[1])))
    return table


HEADERS = ["Cell", "Toggle rate (GHz)", "FO4 delay (ps)", "Energy (fJ)", "Area (um2)"]

SITE_AREA = 0.48 * 7.56

# cell, figure label, how it is read
FRAME_FIGURES = [
    ("xk_fill_1", "sites", "sites"), ("xk_fill_1", "area (um2)", "area"),
    ("xk_inv_4", "sites", "sites"), ("xk_inv_4", "area (um2)", "area"),
    ("xk_xorxnor2_kim22_1", "sites", "sites"), ("xk_xorxnor2_kim22_1", "area (um2)", "area"),
    ("xk_xorxnor2_kim22_1", "wiring on A (fF)", "critical_path_a_wiring"),
    ("xk_xorxnor2_kim22_1", "wiring on AN (fF)", "critical_path_an_wiring"),
    ("xk_xorxnor2_kim22_1", "wiring on X (fF)", "critical_path_x_wiring"),
    ("xk_xorxnor2_kim22_1", "FO4 delay to X (ps)", "fo4_kim22_x_tavg"),
    ("xk_xorxnor2_kim22_1", "FO4 delay to XN (ps)", "fo4_kim22_xn_tavg"),
    ("xk_xorxnor2_kim22_1", "energy (fJ)", "fo4_kim22_energy"),
    ("xk_xorxnor2_kim22_1", "worst toggle rate (GHz)", "toggle:kim22:x,xn"),
    ("xk_xor2_1", "sites", "sites"), ("xk_xor2_1", "area (um2)", "area"),
    ("xk_xor2_1", "FO4 delay to X (ps)", "fo4_xor2_x_tavg"),
    ("xk_xor2_1", "energy (fJ)", "fo4_xor2_energy"),
    ("xk_xor2_1", "worst toggle rate (GHz)", "toggle:xor2:x"),
    ("sg13g2_xor2_1", "area (um2)", "area"),
    ("sg13g2_xor2_1", "FO4 delay to X (ps)", "fo4_kit_xor2_x_tavg"),
    ("sg13g2_xor2_1", "energy (fJ)", "fo4_kit_xor2_energy"),
    ("sg13g2_xor2_1", "worst toggle rate (GHz)", "toggle:kitxor2:x"),
]


def frame_figures(values, areas):
    """[(cell, label, value)] of the frame comparison, from one signoff run."""
    table = []
    for cell, label, source in FRAME_FIGURES:
        if source in ("sites", "area"):
            if cell not in areas:
                raise StudyError(f"no area for {cell}")
            number = areas[cell] / SITE_AREA if source == "sites" else areas[cell]
        elif source.startswith("toggle:"):
            _, prefix, outputs = source.split(":")
            number = slowest([rate(values, f"toggle_{prefix}_{out}_{case}")
                              for out in outputs.split(",") for case in CASES])
        else:
            number = value(values, source)
        table.append((cell, label, number))
    return table


def write_figures(path, figures, run):
    lines = [f"# Generated by xorkit/study.py from {run}", "cell,figure,value"]
    lines += [f"{cell},{label},{number:.6g}" for cell, label, number in figures]
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(path):
    """The run named in a saved figure set and its {(cell, label): value}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no saved figures")
    lines = path.read_text().splitlines()
    prefix = "# Generated by xorkit/study.py from "
    if not lines or not lines[0].startswith(prefix) or lines[1:2] != ["cell,figure,value"]:
        raise StudyError(f"{path}: not a figure set of xorkit/study.py")
    figures = {}
    for number, line in enumerate(lines[2:], 3):
        parts = line.split(",")
        try:
            figures[(parts[0], parts[1])] = float(parts[2])
        except (IndexError, ValueError) as error:
            raise StudyError(f"{path}:{number}: unreadable figure {line!r}") from error
    return lines[0][len(prefix):], figures


def format_number(number):
    return f"{number:.0f}" if number >= 100 else f"{number:.3g}"


def frames_rst(first, second):
    """The two frames side by side from two saved figure sets."""
    (first_run, first_values), (second_run, second_values) = first, second
    headers = ["Cell", "Figure", "First frame", "Second frame"]
    table = []
    for cell, label, _ in FRAME_FIGURES:
        if (cell, label) not in first_values or (cell, label) not in second_values:
            raise StudyError(f"a figure set has no {label} of {cell}")
        table.append([cell, label, format_number(first_values[(cell, label)]),
                      format_number(second_values[(cell, label)])])
    widths = [max(len(str(c)) for c in column) for column in zip(headers, *table)]
    rule = "  ".join("=" * w for w in widths)
    lines = [".. Generated by xorkit/study.py from two saved figure sets; do not edit.", "",
             f"First frame: {first_run}. Second frame: {second_run}. Typical corner.", "", rule,
             "  ".join(h.ljust(w) for h, w in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in table]
    return "\n".join(lines + [rule, ""])


def format_rst(table, run):
    widths = [max(len(str(c)) for c in column) for column in zip(HEADERS, *table)]
    rule = "  ".join("=" * w for w in widths)
    lines = [f".. Generated by xorkit/study.py from signoff's values; do not edit.", "",
             f"Figures of {run}, at the typical corner.", "", rule,
             "  ".join(h.ljust(w) for h, w in zip(HEADERS, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in table]
    return "\n".join(lines + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.study", description=__doc__)
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--run", required=True, help="the run that made the values, named in the table")
    parser.add_argument("--out", default=str(ROOT / "doc" / "ranking.rst"))
    parser.add_argument("--figures", help="also save the frame figures of this run to this file")
    parser.add_argument("--first", help="a saved figure set of the first frame, to compare with --figures")
    parser.add_argument("--frames", default=str(ROOT / "doc" / "frames.rst"))
    args = parser.parse_args(argv)
    if args.first and not args.figures:
        parser.error("--first needs --figures")
    try:
        values = read_values(args.values)
        report = Path(args.report)
        if not report.is_file():
            raise StudyError(f"{report}: no signoff report")
        figures = json.loads(report.read_text()).get("figures", {})
        areas = dict(KIT_AREA)
        areas.update({key[:-len(".area_um2")]: number for key, number in figures.items()
                      if key.endswith(".area_um2")})
        text = format_rst(rows(values, areas), args.run)
        if args.figures:
            write_figures(args.figures, frame_figures(values, areas), args.run)
            print(f"study: wrote {args.figures}")
        if args.first:
            frames = frames_rst(read_figures(args.first), read_figures(args.figures))
    except (StudyError, json.JSONDecodeError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"study: wrote {args.out}")
    if args.first:
        Path(args.frames).write_text(frames)
        print(f"study: wrote {args.frames}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
