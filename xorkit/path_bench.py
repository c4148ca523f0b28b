"""Parity-tree path bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from xorkit import ROOT

CONFIG = "signoff/xorkit.toml"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "prbs_parity" / "base"
RUN = ROOT / "build" / "path"
STA_SCRIPT = ROOT / "benches" / "path" / "sta_path.tcl"
XORKIT_LIBERTY = ROOT / "build" / "lib" / "xorkit_typ_1p20V_25C.lib"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DESIGN = "prbs_parity"

# corner
CORNER = "typ_1p20V_25C"
SECTION = "mos_tt"
VDD = 1.2
TEMPERATURE = 25
LIMIT = 0.10

# the path
TREE_CELL = "xk_xorxnor2_kim22_1"
FLIP_FLOP = "sg13g2_dfrbp_1"
BUFFER_PREFIX = "sg13g2_buf_"
CAPTURE = "kim22_parity_reg"
PATH_PIN = "A"
SIDE_PIN = "B"
SIDE_STATE = 0
OUTPUT_PINS = {"X", "XN", "Y", "Q", "Q_N"}
CLOCK_PIN = "CLK"
RESET_PIN = "RESET_B"
DATA_PIN = "D"
MAX_STAGES = 16
EDGES = ("rise", "fall")
ARROWS = {"rise": "^", "fall": "v"}

# stimulus in ns
RESET_RELEASE_NS = 0.05
RESET_RAMP_NS = 0.02
FIRST_EDGE_NS = 0.4
EDGE_GAP_NS = 2.0
CLOCK_HIGH_NS = 1.0
DATA_FALL_NS = 1.5
DATA_RAMP_NS = 0.05
AFTER_LAST_EDGE_NS = 1.4
STEP_NS = 0.002
WINDOW_BEFORE_NS = 0.1
SETTLED_SHARE = 0.1


class PathError(RuntimeError):
    pass


def say(text):
    print(f"path_bench: {text}", flush=True)


def safe(name):
    """A SPICE node or instance name for a Verilog name."""
    return re.sub(r"\W+", "_", name).strip("_").lower()


# routed netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


INSTANCE = re.compile(r"^(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "supply0", "supply1"}


def verilog_name(text):
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def read_verilog(text, module=DESIGN):
    """Instances of one module of a flat structural netlist, by name."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise PathError(f"routed netlist has no module {module}")
    instances = {}
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement or statement.startswith("(") or statement.split()[0] in DECLARATIONS:
            continue
        if statement.startswith("assign"):
            raise PathError(f"routed netlist has an assign, which the bench does not follow: {statement}")
        match = INSTANCE.match(statement)
        if not match:
            raise PathError(f"cannot read routed netlist statement: {statement[:80]}")
        cell, name, connections = match.groups()
        pins = {pin: verilog_name(net) for pin, net in CONNECTION.findall(connections) if net.strip()}
        instances[verilog_name(name)] = Instance(verilog_name(name), cell, pins)
    return instances


# path through the netlist

@dataclass
class Stage:
    instance: Instance
    input: str
    output: str
    side: str = None


@dataclass
class TimingPath:
    launch: Instance
    stages: list
    capture: Instance
    nets: list
    sides: dict
    loads: list = field(default_factory=list)
    driven: set = field(default_factory=set)

    def instances(self):
        return [self.launch] + [stage.instance for stage in self.stages] + self.loads + [self.capture]

    def launch_pin(self):
        return f"{self.launch.name}/{CLOCK_PIN}"

    def capture_pin(self):
        return f"{self.capture.name}/{DATA_PIN}"

    def pins(self):
        """Pins of the path in order, from the launching CLK to the capture D."""
        pins = [self.launch_pin(), f"{self.launch.name}/Q"]
        for stage in self.stages:
            pins += [f"{stage.instance.name}/{stage.input}", f"{stage.instance.name}/{stage.output}"]
        return pins + [self.capture_pin()]


def drivers(instances):
    found = {}
    for instance in instances.values():
        for pin, net in instance.pins.items():
            if pin in OUTPUT_PINS:
                found.setdefault(net, []).append((instance, pin))
    return found


def trace(instances, capture=CAPTURE):
    """The path from the flip-flop that launches into the capture D pin, back through
    tree cells (by PATH_PIN) and kit buffers."""
    if capture not in instances:
        raise PathError(f"routed netlist has no instance {capture}")
    end = instances[capture]
    if end.cell != FLIP_FLOP:
        raise PathError(f"{capture} is a {end.cell}, not a {FLIP_FLOP}")
    net = end.pins.get(DATA_PIN)
    if not net:
        raise PathError(f"{capture}/{DATA_PIN} is not connected")
    driving = drivers(instances)
    stages, nets = [], [net]
    for _ in range(MAX_STAGES):
        found = driving.get(net, [])
        if len(found) != 1:
            raise PathError(f"net {net} has {len(found)} drivers in the routed netlist")
        instance, pin = found[0]
        if instance.cell == FLIP_FLOP and pin == "Q":
            launch = instance
            break
        if instance.cell == TREE_CELL and pin == "X":
            stage = Stage(instance, PATH_PIN, "X", SIDE_PIN)
        elif instance.cell.startswith(BUFFER_PREFIX) and pin == "X":
            stage = Stage(instance, "A", "X")
        else:
            raise PathError(f"cannot follow {instance.cell} {instance.name} pin {pin} on the path")
        net = instance.pins.get(stage.input)
        if not net:
            raise PathError(f"{instance.name}/{stage.input} is not connected")
        stages.insert(0, stage)
        nets.insert(0, net)
    else:
        raise PathError(f"no launching {FLIP_FLOP} within {MAX_STAGES} stages of {capture}")
    if not any(stage.instance.cell == TREE_CELL for stage in stages):
        raise PathError(f"no {TREE_CELL} between {launch.name} and {capture}")

    # side nets
    sides = {}
    for stage in stages:
        if stage.side:
            side = stage.instance.pins.get(stage.side)
            if not side:
                raise PathError(f"{stage.instance.name}/{stage.side} is not connected")
            if side in nets:
                raise PathError(f"side net {side} of {stage.instance.name} is on the path")
            sides[side] = SIDE_STATE
    path = TimingPath(launch, stages, end, nets, sides)
    path.driven = {(launch.name, "Q")} | {(stage.instance.name, stage.output) for stage in stages}

    # other loads on the path nets
    on_path = {(stage.instance.name, stage.input) for stage in stages} | {(capture, DATA_PIN)}
    members = {instance.name for instance in path.instances()}
    for instance in instances.values():
        for pin, net in instance.pins.items():
            if net in nets and pin not in OUTPUT_PINS and (instance.name, pin) not in on_path:
                if instance.name in members:
                    raise PathError(f"{instance.name}/{pin} is on path net {net} beside its own path pin")
                path.loads.append(instance)
                members.add(instance.name)
                break
    return path


# SPEF

CAPACITANCE_UNITS = {"PF": 1.0, "FF": 1e-3, "F": 1e12, "NF": 1e3}


def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(text):
    """Total capacitance of each net from its *D_NET line, in pF."""
    scale, names, totals, in_map = None, {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in CAPACITANCE_UNITS:
                raise PathError(f"cannot read SPEF line {number}: {line.strip()}")
            scale = float(fields[1]) * CAPACITANCE_UNITS[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", fields[0]) and len(fields) == 2:
            names[fields[0]] = spef_name(fields[1])
        elif fields[0] == "*D_NET":
            in_map = False
            if scale is None:
                raise PathError("SPEF has no *C_UNIT line before its first *D_NET")
            try:
                total = float(fields[2])
            except (IndexError, ValueError):
                raise PathError(f"cannot read SPEF line {number}: {line.strip()}") from None
            totals[names.get(fields[1], spef_name(fields[1]))] = total * scale
        elif fields[0].startswith("*") and not re.fullmatch(r"\*\d+", fields[0]):
            in_map = False
    return totals


def net_capacitance(totals, net):
    if net not in totals:
        raise PathError(f"SPEF has no *D_NET for net {net}")
    return totals[net]


# OpenSTA

@dataclass
class Arrival:
    edge: str
    clock_slew: float      # ns, 20% to 80%
    clock_arrival: float   # ns
    data_arrival: float    # ns
    points: dict           # pin: time in ns

    @property
    def delay(self):
        return self.data_arrival - self.clock_arrival


def tcl_list(items):
    return " ".join("{" + item + "}" for item in items)


def sta_wrapper(path, kit, results, liberty):
    through = [f"{stage.instance.name}/{stage.input}" for stage in path.stages]
    sides = []
    for stage in path.stages:
        if stage.side:
            sides += [f"{stage.instance.name}/{stage.side}", str(SIDE_STATE)]
    arcs = [path.launch_pin(), f"{path.launch.name}/Q"]
    for stage in path.stages:
        arcs += [f"{stage.instance.name}/{stage.input}", f"{stage.instance.name}/{stage.output}"]
    lines = [
        "# Whole-path arrival, written by xorkit.path_bench",
        f"set kit_lib {{{kit / KIT_LIBERTY}}}",
        f"set xorkit_lib {{{liberty}}}",
        f"set netlist {{{results / '6_final.v'}}}",
        f"set sdc {{{results / '6_final.sdc'}}}",
        f"set spef {{{results / '6_final.spef'}}}",
        f"set design {DESIGN}",
        f"set launch_pin {{{path.launch_pin()}}}",
        f"set through_pins [list {tcl_list(through)}]",
        f"set side_pins [list {tcl_list(sides)}]",
        f"set capture_pin {{{path.capture_pin()}}}",
        f"set stage_arcs [list {tcl_list(arcs)}]",
        f"source {{{STA_SCRIPT}}}",
    ]
    return "\n".join(lines) + "\n"


def sta_sections(text):
    """Report text after each "sta_path: NAME ..." marker, keyed by the marker's words."""
    sections, key = {}, None
    for line in text.splitlines():
        if line.startswith("sta_path:"):
            key = line[len("sta_path:"):].strip()
            sections[key] = []
        elif key is not None:
            sections[key].append(line)
    return {key: "\n".join(lines) for key, lines in sections.items()}


NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")


def parse_report(text, edge, pins):
    """Arrival of one edge from a report_checks path: the data section must run through
    exactly the given pins, the clock pin rising and the rest on the edge."""
    if "No paths found" in text:
        raise PathError(f"OpenSTA found no {edge} path from {pins[0]} to {pins[-1]}")
    lines = text.splitlines()
    ends = [number for number, line in enumerate(lines) if ARRIVAL_LINE.match(line)]
    if not ends:
        raise PathError(f"STA report of the {edge} edge has no data arrival time line")
    arrival = float(ARRIVAL_LINE.match(lines[ends[0]]).group(1))

    # pins of the data section
    points = []
    for line in lines[:ends[0]]:
        match = PIN_LINE.match(line)
        if match:
            numbers = [float(value) for value in match.group(1).split()]
            if len(numbers) < 3:
                raise PathError(f"cannot read STA report line: {line.strip()}")
            points.append((match.group(3), match.group(2), numbers[-3], numbers[-1]))
    found = [point[0] for point in points]
    if found != pins:
        raise PathError(f"STA report of the {edge} edge runs through {' '.join(found) or 'no pins'}, "
                        f"not {' '.join(pins)}")
    arrows = ["^"] + [ARROWS[edge]] * (len(pins) - 1)
    wrong = [f"{pin} {arrow}" for (pin, arrow, _, _), want in zip(points, arrows) if arrow != want]
    if wrong:
        raise PathError(f"STA report of the {edge} edge has the wrong edge at {', '.join(wrong)}")
    _, _, clock_slew, clock_arrival = points[0]
    if abs(points[-1][3] - arrival) > 1e-4:
        raise PathError(f"STA report of the {edge} edge: {pins[-1]} at {points[-1][3]} ns but data arrival {arrival} ns")
    return Arrival(edge, clock_slew, clock_arrival, arrival, {pin: time for pin, _, _, time in points})


EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) (\S+)\s*$")
EDGE_LINE = re.compile(r"^\s*([\^v]) -> ([\^v])\s+\S+(\s+disabled)?\s*$")


def parse_edges(text, source, edge):
    """Conditions of the enabled arc sets from report_edges that carry an input edge to
    the same output edge; "default" for a set without a condition."""
    sets, current = [], None
    for line in text.splitlines():
        if EDGE_HEAD.match(line):
            current = {"condition": "default", "disabled": False, "edges": set()}
            sets.append(current)
        elif current is None or not line.strip():
            continue
        elif line.strip().startswith("Disabled by"):
            current["disabled"] = True
        elif line.strip().startswith("Condition:"):
            current["condition"] = line.split(":", 1)[1].strip()
        else:
            match = EDGE_LINE.match(line)
            if not match:
                raise PathError(f"cannot read report_edges line of {source}: {line.strip()}")
            if not match.group(3):
                current["edges"].add((match.group(1), match.group(2)))
    if not sets:
        raise PathError(f"OpenSTA reported no arcs for {source}")
    arrow = ARROWS[edge]
    return [arc["condition"] for arc in sets if not arc["disabled"] and (arrow, arrow) in arc["edges"]]


def run_sta(path, kit, results, liberty, folder):
    wrapper = folder / "sta_run.tcl"
    wrapper.write_text(sta_wrapper(path, kit, results, liberty))
    command = ["sta", "-no_init", "-exit", wrapper.name]
    say(f"running {' '.join(command)} in {folder}")
    try:
        result = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not on PATH") from None
    (folder / "sta.log").write_text(result.stdout)
    errors = [line.strip() for line in result.stdout.splitlines()
              if line.startswith("Error") or line.startswith("sta_path: error")]
    if result.returncode != 0 or errors:
        raise PathError(f"OpenSTA exited with {result.returncode}: {'; '.join(errors[:3])} (log {folder}/sta.log)")
    if "sta_path: done" not in result.stdout:
        raise PathError(f"OpenSTA stopped before the end of {STA_SCRIPT.name} (log {folder}/sta.log)")
    return result.stdout


def sta_figures(text, path):
    """Arrival of each edge and the conditions of the arcs used at each stage."""
    sections = sta_sections(text)
    arrivals = {}
    for edge in EDGES:
        if f"report {edge}" not in sections:
            raise PathError(f"STA log has no report of the {edge} edge")
        arrivals[edge] = parse_report(sections[f"report {edge}"], edge, path.pins())
    arcs = {}
    for stage in path.stages:
        source = f"{stage.instance.name}/{stage.input}"
        key = f"edges {source} {stage.instance.name}/{stage.output}"
        if key not in sections:
            raise PathError(f"STA log has no arcs of {source}")
        for edge in EDGES:
            conditions = parse_edges(sections[key], source, edge)
            if len(conditions) != 1:
                raise PathError(f"OpenSTA has {len(conditions)} enabled {edge} arcs at {source} "
                                f"({', '.join(conditions) or 'none'}), not one")
            if stage.side and conditions[0] != expected_condition(stage):
                raise PathError(f"OpenSTA takes the {conditions[0]} arc at {source}, not {expected_condition(stage)}")
            arcs[(source, edge)] = conditions[0]
    if "violations" not in sections:
        raise PathError("STA log has no design rule report")
    return arrivals, arcs, parse_violations(sections["violations"])


CHECK_TITLE = re.compile(r"^max (capacitance|slew|fanout)$")
VIOLATION_LINE = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\(VIOLATED\)$")


def parse_violations(text):
    """Rows of report_check_types -violators as (check, pin, limit, value)."""
    rows, check = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Pin ") or set(line) == {"-"}:
            continue
        title = CHECK_TITLE.match(line)
        if title:
            check = f"max {title.group(1)}"
            continue
        match = VIOLATION_LINE.match(line)
        if not match or check is None:
            raise PathError(f"cannot read design rule line: {line}")
        rows.append((check, match.group(1), float(match.group(2)), float(match.group(3))))
    return rows


def expected_condition(stage):
    return stage.side if SIDE_STATE else f"!{stage.side}"


# ngspice

def subcircuit_ports(netlist, cell):
    if not netlist.exists():
        raise PathError(f"no extracted netlist {netlist}")
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [port.upper() for port in fields[2:]]
    raise PathError(f"{netlist} has no .subckt {cell}")


def extract(cells, folder):
    """Extracted netlist of each cell, by signoff extract into the run folder."""
    command = ["signoff", "extract", CONFIG, *cells, "--to", str(folder)]
    say(f"running {' '.join(command)}")
    try:
        result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise PathError("signoff is not on PATH") from None
    print(result.stdout.rstrip(), flush=True)
    if result.returncode != 0:
        raise PathError(f"signoff extract exited with {result.returncode}")
    return {cell: folder / f"{cell}.spice" for cell in cells}


def node(path, instance, pin):
    """Deck node of one pin of an instance of the path."""
    if pin == "VDD":
        return "vdd"
    if pin == "VSS":
        return "0"
    if pin == CLOCK_PIN:
        return "clk"
    if pin == RESET_PIN:
        return "reset"
    if instance is path.launch and pin == DATA_PIN:
        return "data"
    net = instance.pins.get(pin)
    if pin in OUTPUT_PINS:
        if (instance.name, pin) in path.driven:
            return f"n_{safe(net)}"
        return f"open_{safe(instance.name)}_{safe(pin)}"
    if net in path.nets or net in path.sides:
        return f"n_{safe(net)}"
    raise PathError(f"{instance.name}/{pin} is on net {net or 'none'}, which the bench does not drive")


def clock_source(slews):
    """Two rising clock edges, each with OpenSTA's 20% to 80% slew as a linear ramp."""
    points = [(0.0, 0.0)]
    for number, slew in enumerate(slews):
        start = FIRST_EDGE_NS + number * EDGE_GAP_NS
        ramp = slew / 0.6
        points += [(start, 0.0), (start + ramp, VDD), (start + CLOCK_HIGH_NS, VDD), (start + CLOCK_HIGH_NS + ramp, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6g}n {level:g}" for moment, level in points) + ")"


def measure_lines(path, edge, number):
    """Delays from the clock edge of that number to each path net."""
    start = FIRST_EDGE_NS + number * EDGE_GAP_NS - WINDOW_BEFORE_NS
    lines = []
    for index, net in enumerate(path.nets):
        lines.append(f"meas tran {edge}_{index} trig v(clk) val={VDD / 2:g} td={start:.6g}n rise=1 "
                     f"targ v(n_{safe(net)}) val={VDD / 2:g} td={start:.6g}n {edge}=1")
    return lines


def stop_ns():
    return FIRST_EDGE_NS + EDGE_GAP_NS + AFTER_LAST_EDGE_NS


def deck(path, netlists, capacitances, slews):
    """ngspice deck of the whole path; slews are OpenSTA's at the launching CLK, rise then fall.
    Each net carries its SPEF total lumped at the driver, coupling counted as to ground. Side
    nets are held by ideal sources, so their wiring takes no part in the delay."""
    end = f"n_{safe(path.nets[-1])}"
    second = FIRST_EDGE_NS + EDGE_GAP_NS
    lines = [
        f"* {DESIGN} path {path.launch.name} to {path.capture.name} at {CORNER}",
        f".lib cornerMOSlv.lib {SECTION}",
    ]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists.values()]
    lines += [
        f".temp {TEMPERATURE:g}",
        ".option seed=1",
        "",
        "* supply and stimulus",
        f"vvdd vdd 0 {VDD:g}",
        f"vclk clk 0 {clock_source(slews)}",
        f"vreset reset 0 pwl(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + RESET_RAMP_NS:g}n {VDD:g})",
        f"vdata data 0 pwl(0 {VDD:g} {DATA_FALL_NS:g}n {VDD:g} {DATA_FALL_NS + DATA_RAMP_NS:g}n 0)",
        "",
        "* side nets held at their states",
    ]
    for net, state in path.sides.items():
        lines += [f"vside_{safe(net)} n_{safe(net)} 0 {state * VDD:g}",
                  f"cwire_{safe(net)} n_{safe(net)} 0 {capacitances[net] * 1e-12:.6g}"]
    lines += ["", "* routed wiring of the path nets, lumped at the driver"]
    for net in path.nets:
        lines.append(f"cwire_{safe(net)} n_{safe(net)} 0 {capacitances[net] * 1e-12:.6g}")
    labels = [(path.launch, "launching flip-flop")]
    labels += [(stage.instance, f"stage {number}") for number, stage in enumerate(path.stages, 1)]
    labels += [(load, "load on a path net") for load in path.loads]
    labels += [(path.capture, "capturing flip-flop")]
    for instance, label in labels:
        ports = subcircuit_ports(netlists[instance.cell], instance.cell)
        lines += ["", f"* {label} {instance.name}",
                  f"x{safe(instance.name)} {' '.join(node(path, instance, port) for port in ports)} {instance.cell}"]
    first_device = f"n.x{safe(path.stages[0].instance.name)}.x0.nsg13_lv_nmos"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_NS:g}n {stop_ns():g}n 0 {STEP_NS:g}n",
        f"showmod {first_device} : type",
    ]
    for number, edge in enumerate(EDGES):
        lines += measure_lines(path, edge, number)
    lines += [
        f"meas tran level_before find v({end}) at={FIRST_EDGE_NS - WINDOW_BEFORE_NS:g}n",
        f"meas tran level_between find v({end}) at={second - WINDOW_BEFORE_NS:g}n",
        f"meas tran level_after find v({end}) at={stop_ns():g}n",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(rf"^\s*([a-z]\w*)\s*=\s*({NUMBER})", re.I)


def read_measurements(text, names):
    """Values that ngspice printed for the named measurements."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise PathError(f"ngspice log has no measurement {', '.join(missing)}")
    return {name: values[name] for name in names}


def run_ngspice(text, folder):
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "path.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    say(f"running ngspice -b path.sp in {folder}")
    try:
        result = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise PathError("ngspice is not on PATH") from None
    (folder / "path.log").write_text(result.stdout)
    errors = [line.strip() for line in result.stdout.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise PathError(f"ngspice exited with {result.returncode}: {'; '.join(errors[:3])} (log {folder}/path.log)")
    if "PSP103" not in result.stdout:
        raise PathError(f"the PSP models were not loaded (log {folder}/path.log)")
    return result.stdout


def check_levels(levels):
    """The path end low before the first edge, high before the second and low at the stop."""
    wants = {"level_before": 0, "level_between": 1, "level_after": 0}
    for name, want in wants.items():
        if abs(levels[name] - want * VDD) > SETTLED_SHARE * VDD:
            raise PathError(f"the path end is at {levels[name]:.3f} V at {name}, not {want * VDD:g} V: "
                            "the path did not switch or settle")


# comparison

@dataclass
class Figure:
    edge: str
    ngspice: float    # ns
    opensta: float    # ns

    @property
    def difference(self):
        if self.ngspice <= 0:
            raise PathError(f"ngspice delay of the {self.edge} edge is {self.ngspice} ns")
        return (self.opensta - self.ngspice) / self.ngspice


def worst(figures):
    """The figure with the largest difference either way."""
    if not figures:
        raise PathError("no figures to compare")
    return max(figures, key=lambda figure: abs(figure.difference))


def within_limit(figures, limit=LIMIT):
    return abs(worst(figures).difference) <= limit


# run

@dataclass
class Result:
    path: TimingPath
    figures: list
    arcs: dict
    points: list
    violations: str
    seconds: float


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PathError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise PathError(f"{kit}: no such kit")
    return kit


def require(file, how):
    if not Path(file).exists():
        raise PathError(f"no {file}; {how}")
    return Path(file)


def run(results=RESULTS, folder=RUN, liberty=XORKIT_LIBERTY):
    start = time.monotonic()
    kit = kit_root()
    build = "run make -f block/prbs_parity/block.mk block"
    netlist = require(results / "6_final.v", build)
    spef = require(results / "6_final.spef", build)
    require(results / "6_final.sdc", build)
    require(liberty, "run make lib")
    require(kit / KIT_LIBERTY, "the kit's typical Liberty is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # trace the path
    say(f"reading {netlist}")
    path = trace(read_verilog(netlist.read_text()))
    say(f"launch {path.launch.name}, stages {' '.join(stage.instance.name for stage in path.stages)}, capture {path.capture.name}")
    say(f"path nets {' '.join(path.nets)}")
    say(f"side nets {' '.join(f'{net}={state}' for net, state in path.sides.items())}")
    say(f"other loads {' '.join(f'{load.name} ({load.cell})' for load in path.loads) or 'none'}")

    # routed wiring
    say(f"reading {spef}")
    totals = read_spef(spef.read_text())
    capacitances = {net: net_capacitance(totals, net) for net in [*path.nets, *path.sides]}
    for net, value in capacitances.items():
        say(f"wiring of {net}: {value * 1e3:.3f} fF")

    # OpenSTA
    sta_log = run_sta(path, kit, results, liberty, folder)
    arrivals, arcs, violations = sta_figures(sta_log, path)
    for (source, edge), condition in arcs.items():
        say(f"OpenSTA arc at {source}, {edge}: when {condition}")

    # ngspice
    cells = sorted({instance.cell for instance in path.instances()})
    netlists = extract(cells, folder / "extracted")
    slews = [arrivals[edge].clock_slew for edge in EDGES]
    say(f"launching CLK slew from OpenSTA: {', '.join(f'{slew * 1e3:.1f} ps' for slew in slews)}")
    log = run_ngspice(deck(path, netlists, capacitances, slews), folder)
    names = [f"{edge}_{index}" for edge in EDGES for index in range(len(path.nets))]
    levels = read_measurements(log, ["level_before", "level_between", "level_after"])
    check_levels(levels)
    values = read_measurements(log, names)

    # figures
    figures, points = [], []
    pins = path.pins()
    probes = [pins[1]] + [f"{stage.instance.name}/{stage.input}" for stage in path.stages[1:]] + [pins[-1]]
    for edge in EDGES:
        arrival = arrivals[edge]
        figures.append(Figure(edge, values[f"{edge}_{len(path.nets) - 1}"] * 1e9, arrival.delay))
        for index, pin in enumerate(probes):
            points.append((edge, pin, path.nets[index], values[f"{edge}_{index}"] * 1e9,
                           arrival.points[pin] - arrival.clock_arrival))
    return Result(path, figures, arcs, points, violations, time.monotonic() - start)


def report(result):
    print(f"{'edge':<6}{'pin':<24}{'net':<20}{'ngspice ns':>12}{'OpenSTA ns':>12}{'difference':>12}")
    for edge, pin, net, simulated, timed in result.points:
        share = (timed - simulated) / simulated * 100 if simulated > 0 else float("nan")
        print(f"{edge:<6}{pin:<24}{net:<20}{simulated:>12.4f}{timed:>12.4f}{share:>11.1f}%")
    for figure in result.figures:
        say(f"{figure.edge}: ngspice {figure.ngspice:.4f} ns, OpenSTA {figure.opensta:.4f} ns, "
            f"difference {figure.difference * 100:+.1f}%")
    pins = set(result.path.pins())
    for check, pin, limit, value in result.violations:
        where = "on the path" if pin in pins else "off the path"
        say(f"OpenSTA {check} violation {where}: {pin} {value:g} against {limit:g}")
    if not result.violations:
        say("OpenSTA design rule violations: none")
    say(f"took {result.seconds:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of the routed block")
    parser.add_argument("--liberty", type=Path, default=XORKIT_LIBERTY, help="typical xorkit Liberty")
    args = parser.parse_args(argv)
    try:
        result = run(args.results, liberty=args.liberty.resolve())
    except PathError as error:
        say(f"cannot run: {error}")
        return 1
    report(result)
    figure = worst(result.figures)
    verdict = "within" if within_limit(result.figures) else "beyond"
    say(f"worst difference {figure.difference * 100:+.1f}% on the {figure.edge} edge, {verdict} the {LIMIT * 100:g}% limit")
    return 0 if within_limit(result.figures) else 1


if __name__ == "__main__":
    sys.exit(main())
