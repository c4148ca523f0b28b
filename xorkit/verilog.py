"""Verilog models with specify delays from the Liberty"""

import argparse
import re
import sys
from pathlib import Path

from xorkit import ROOT, catalog

# grid point of the typical tables that the specify delays are taken at
SLEW_INDEX = 1
LOAD_INDEX = 1


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.args and group.args[0] == name:
                return group
        raise LibertyError(f"no {kind} ({name}) in {self.kind} ({', '.join(self.args)})")


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text, source):
    text = text.replace("\\\n", " ")
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
            return
        position = match.end()
        comment, string, punct, word = match.groups()
        if comment:
            continue
        if string is not None:
            yield ("str", string[1:-1], text.count("\n", 0, match.start()) + 1)
        elif punct:
            yield ("punct", punct, text.count("\n", 0, match.start()) + 1)
        elif word:
            yield ("word", word, text.count("\n", 0, match.start()) + 1)


def parse(text, source="<liberty>"):
    """Parse the Liberty subset that xorkit writes: groups, simple and complex attributes."""
    tokens = list(_tokens(text, source))
    index = 0

    def error(message):
        line = tokens[min(index, len(tokens) - 1)][2] if tokens else 0
        raise LibertyError(f"{source}:{line}: {message}")

    def take(kind=None, value=None):
        nonlocal index
        if index >= len(tokens):
            error("unexpected end of file")
        token = tokens[index]
        if (kind and token[0] != kind) or (value and token[1] != value):
            error(f"expected {value or kind}, found {token[1]!r}")
        index += 1
        return token

    def arguments():
        take("punct", "(")
        values = []
        while tokens[index][1] != ")":
            values.append(take()[1])
            if tokens[index][1] == ",":
                take("punct", ",")
        take("punct", ")")
        return values

    def body(group):
        nonlocal index
        while True:
            if index >= len(tokens):
                error(f"{group.kind} is not closed")
            if tokens[index][1] == "}":
                index += 1
                return
            name = take("word")[1]
            if tokens[index][1] == ":":
                take("punct", ":")
                value = take()
                if value[0] == "punct":
                    error(f"{name} has no value")
                take("punct", ";")
                group.attributes[name] = value[1]
            elif tokens[index][1] == "(":
                args = arguments()
                if index < len(tokens) and tokens[index][1] == "{":
                    take("punct", "{")
                    child = Group(name, args)
                    body(child)
                    group.groups.append(child)
                else:
                    take("punct", ";")
                    group.complex[name] = args
            else:
                error(f"expected : or ( after {name}")

    take("word", "library")
    library = Group("library", arguments())
    take("punct", "{")
    body(library)
    return library


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    return parse(path.read_text(), str(path))


def table_value(timing, kind, slew_index=SLEW_INDEX, load_index=LOAD_INDEX):
    """Value of a timing table at a grid point, with the point's slew and load."""
    table = timing.each(kind)
    if len(table) != 1:
        raise LibertyError(f"timing of {timing.attributes.get('related_pin')} has {len(table)} {kind} tables")
    table = table[0]
    slews = [float(v) for v in table.complex["index_1"][0].split(",")]
    loads = [float(v) for v in table.complex["index_2"][0].split(",")]
    rows = [[float(v) for v in row.split(",")] for row in table.complex["values"]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{kind} table is not {len(slews)} by {len(loads)}")
    return rows[slew_index][load_index], slews[slew_index], loads[load_index]


def condition(when):
    """Liberty `when` as a Verilog specify condition."""
    text = when.strip().strip('"')
    single = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", text)
    if single:
        return f"{single.group(2)} == 1'b{0 if single.group(1) else 1}"
    return re.sub(r"!", "~", text)


SENSE = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def module(cell, library):
    info = catalog.cell(cell)
    lines = [f"module {cell} ({', '.join(info.ports)});"]
    lines += [f"  input {name};" for name in info.inputs]
    lines += [f"  output {name};" for name in info.outputs]
    lines += ["  inout VDD;", "  inout VSS;"]
    for output in info.outputs:
        lines.append(f"  assign {output} = {info.functions[output]};")
    arcs = []
    if info.outputs:
        group = library.find("cell", cell)
        for output in info.outputs:
            timings = group.find("pin", output).each("timing")
            split = {t.attributes["related_pin"].strip('"') for t in timings if "when" in t.attributes}
            for timing in timings:
                related = timing.attributes["related_pin"].strip('"')
                sense = timing.attributes.get("timing_sense", "non_unate")
                rise, _, _ = table_value(timing, "cell_rise")
                fall, _, _ = table_value(timing, "cell_fall")
                path = f"({related} {SENSE[sense]} {output}) = ({rise:.4f}, {fall:.4f});"
                when = timing.attributes.get("when")
                if when:
                    arcs.append(f"    if ({condition(when)}) {path}")
                elif related in split:
                    # the arc without a condition is the default of the split ones
                    arcs.append(f"    ifnone {path}")
                else:
                    arcs.append(f"    {path}")
    if arcs:
        lines += ["  specify"] + arcs + ["  endspecify"]
    lines.append("endmodule")
    return lines


def write(library_path, cells):
    library = read_library(library_path)
    slews, loads = None, None
    for template in library.each("lu_table_template"):
        slews = template.complex["index_1"][0].split(",")
        loads = template.complex["index_2"][0].split(",")
    if slews is None:
        raise LibertyError(f"{library_path}: no lu_table_template")
    head = [
        f"// Generated by xorkit/verilog.py from {Path(library_path).name}; do not edit.",
        f"// Specify delays are cell_rise and cell_fall of the typical tables at input slew",
        f"// {float(slews[SLEW_INDEX]):g} ns and output load {float(loads[LOAD_INDEX]):g} pF.",
        "`timescale 1ns / 1ps",
        "",
    ]
    body = []
    for cell in cells:
        body += module(cell, library) + [""]
    return "\n".join(head + body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.verilog", description=__doc__)
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib" / "xorkit_typ_1p20V_25C.lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog" / "xorkit.v"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = write(args.lib, args.cells)
    except (LibertyError, KeyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"verilog: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
