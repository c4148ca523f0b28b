"""Cell characteriser

Figures follow the kit's Liberty. Delays run from the input's to the output's 50% point,
and slews from 20% to 80% of the output's swing. The swing is 0 to VDD, except on an edge
of an output with stated levels that stops short of the rail, where it runs between the
stated levels. Times are in ns, capacitances in pF, energies in pJ and leakage in pW.

Internal energy of an edge is VDD times the mean of the charge drawn from VDD and the
charge sunk into VSS over the edge, less half the energy VDD * C_L * dV that each load
takes on that edge, less leakage over the same window. This is the kit's split, found by
simulating the kit's own inverters against their tables. Over a rising and a falling edge
it adds up to the energy drawn from VDD less C_L * VDD^2 for the loads, less leakage. Charge
that a pass device takes from a side input counts as drawn from VDD where that input is
held high and as sunk into VSS where it is held low. Charge that the switching input passes
on beyond its own pin capacitance counts on the same split as charge drawn from a supply,
so that a pass-transistor output charged from an input does not come out negative.

An edge that switches several outputs is booked so that the outputs' internal energies at
their own loads add up to the edge's internal energy. The edge at the smallest loads is
shared equally, and each output adds what its own load costs beyond that, taken from its
own arc with the other outputs' loads held. Outputs are taken to add independently.

Every output but the one measured carries the grid's smallest load, except that an output
driven from another output's node (XN from X) is characterised with that output at its
max_capacitance, which bounds its delay from above.

An arc whose sense depends on the other inputs gets one timing group for each of their
states, with `when`, and a default group that holds, at each point and edge, the delay and
slew of the slowest state. An arc of one sense over several states gets only that default
group. Default internal power is the mean over the states.

Input capacitance is the charge that the driving source delivers over the whole edge at
the smallest loads, less the pin's static gate current, divided by the swing. The pin takes
the side state that gives the most. Its ranges cover every state and slew, and the top of
each range is also measured with every pass-driven output at its max_capacitance, because
the pin's driver then charges that load through the pass devices. OpenSTA takes the top of
the range in a max-delay analysis. Leakage is the power that every source delivers in a DC
operating point, so gate current into an input held high counts.
"""

import argparse
import ast
import itertools
import math
import operator
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from xorkit import ROOT, catalog, liberty

CONFIG = "signoff/xorkit.toml"
KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"

# kit header fields copied as they are
HEADER_KEYS = [
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance",
    "default_max_fanout", "default_max_transition", "default_output_pin_cap",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]

# stimulus timing
EDGE_START_NS = 0.05
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 12.0
SETTLE_EXTENSIONS = 3
STEPS_PER_EDGE = 20
SETTLED_SHARE = 0.02

# The first step is a twentieth of the input ramp or of the fastest output edge at the
# load, whichever is shorter. After it the truncation error sets the step, with its
# tolerance cut from 7 to 0.05 and the largest step a twentieth of the window. On the
# inverter's deck a fixed step that small gave the same tables within 1.4% in 2.6 times the
# time, and the default tolerance with steps of a twentieth of the ramp gave slews up to 40%
# wrong.
FASTEST_EDGE_NS = 0.04
FASTEST_EDGE_NS_PER_PF = 0.8
TRUNCATION_TOLERANCE = 0.05
WINDOW_STEPS = 20

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("typ_1p20V_25C", "mos_tt", 1.20, 25),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40),
)}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise CharError(f"{kit}: no such kit")
    return kit


# output functions

OPERATORS = {"|": 1, "^": 2, "&": 3}
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|1'b([01])|([01])|([~!&|^()]))")


def parse_function(text):
    """Verilog expression to a tree of tuples."""
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CharError(f"cannot read function {text!r} at {text[position:]!r}")
        name, sized, bit, symbol = match.groups()
        tokens.append(("var", name) if name else ("const", int(sized or bit)) if (sized or bit) else ("op", symbol))
        position = match.end()

    def primary(k):
        if k >= len(tokens):
            raise CharError(f"function {text!r} ends early")
        kind, value = tokens[k]
        if kind == "op" and value in "~!":
            node, k = primary(k + 1)
            return ("not", node), k
        if kind == "op" and value == "(":
            node, k = binary(k + 1, 1)
            if k >= len(tokens) or tokens[k] != ("op", ")"):
                raise CharError(f"function {text!r} has an unclosed parenthesis")
            return node, k + 1
        if kind in ("var", "const"):
            return (kind, value), k + 1
        raise CharError(f"function {text!r}: unexpected {value!r}")

    def binary(k, level):
        left, k = primary(k)
        while k < len(tokens) and tokens[k][0] == "op" and OPERATORS.get(tokens[k][1], 0) >= level:
            symbol = tokens[k][1]
            right, k = binary(k + 1, OPERATORS[symbol] + 1)
            left = (symbol, left, right)
        return left, k

    node, end = binary(0, 1)
    if end != len(tokens):
        raise CharError(f"function {text!r} has trailing text")
    return node


def evaluate(node, values):
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise CharError(f"function names {node[1]}, which is no input")
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def liberty_function(node, outer=True):
    kind = node[0]
    if kind == "var":
        return node[1]
    if kind == "const":
        return str(node[1])
    if kind == "not":
        return "!" + liberty_function(node[1], False)
    text = f"{liberty_function(node[1], False)}{kind}{liberty_function(node[2], False)}"
    return text if outer else f"({text})"


# arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple          # ((input, level), ...)
    sense: str           # positive_unate or negative_unate
    toggles: int         # outputs that switch with the pin in this side state

    @property
    def name(self):
        return "_".join([self.pin, self.output, *(f"{n}{v}" for n, v in self.side)])

    @property
    def when(self):
        return "&".join(n if v else f"!{n}" for n, v in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{n} == 1'b{v}" for n, v in self.side)

    @property
    def label(self):
        return f"{self.pin}->{self.output}" + (f" when {self.when}" if self.side else "")


@dataclass
class ArcGroup:
    pin: str
    output: str
    arcs: list

    @property
    def split(self):
        return len({arc.sense for arc in self.arcs}) > 1


def plan_arcs(info):
    """Arc groups from each input to each output, in catalog order."""
    trees = {out: parse_function(info.functions[out]) for out in info.outputs}
    groups = []
    for out in info.outputs:
        for pin in info.inputs:
            others = [name for name in info.inputs if name != pin]
            arcs = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = dict(side, **{pin: 0})
                high = dict(side, **{pin: 1})
                if evaluate(trees[out], low) == evaluate(trees[out], high):
                    continue
                toggles = sum(evaluate(trees[o], low) != evaluate(trees[o], high) for o in info.outputs)
                sense = "positive_unate" if evaluate(trees[out], high) else "negative_unate"
                arcs.append(Arc(pin, out, side, sense, toggles))
            if arcs:
                groups.append(ArcGroup(pin, out, arcs))
    return groups


# set-up

LEVEL_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def level(value, vdd):
    """A stated level in volts, as a number or an expression in vdd."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in LEVEL_OPERATORS:
            return LEVEL_OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise CharError(f"level {value!r} may hold only numbers, vdd and + - * /")

    if isinstance(value, (int, float)):
        return float(value)
    try:
        return walk(ast.parse(str(value), mode="eval"))
    except SyntaxError as error:
        raise CharError(f"level {value!r} cannot be read") from error


@dataclass
class Setup:
    corner: Corner
    kit: liberty.Group
    slews: list
    loads: list
    pct: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return self.corner.vdd


def prepare(corner_name, slews=None, loads=None):
    """Kit header, thresholds and grid for a corner."""
    if corner_name not in CORNERS:
        raise CharError(f"unknown corner {corner_name}; known: {', '.join(CORNERS)}")
    corner = CORNERS[corner_name]
    path = kit_root() / KIT_LIBRARY.format(corner=corner.name)
    kit = liberty.read_header(path)
    conditions = kit.find("operating_conditions")
    if not (math.isclose(float(conditions.value("voltage")), corner.vdd)
            and math.isclose(float(conditions.value("temperature")), corner.temp)):
        raise CharError(f"{path}: operating conditions differ from corner {corner.name}")
    try:
        template = kit.find("lu_table_template", DELAY_TEMPLATE)
        grid = [[float(v) for v in liberty.unquote(template.value(key)[0]).split(",")] for key in ("index_1", "index_2")]
    except (liberty.LibertyError, ValueError) as error:
        raise CharError(f"{path}: template {DELAY_TEMPLATE} has no grid ({error})") from error
    pct = {key: float(kit.value(key)) for key in HEADER_KEYS if "threshold_pct" in key}
    return Setup(corner, kit, list(slews or grid[0]), list(loads or grid[1]), pct)


def read_ports(netlist, info):
    """Port order of the cell's .subckt, checking that the netlist is whole."""
    cell = info.name
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"{cell}: no netlist {path}")
    lines = path.read_text().splitlines()
    starts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    header = [fields for fields in starts if len(fields) > 1 and fields[1] == cell]
    if len(header) != 1 or len(ends) != len(starts):
        raise CharError(f"{cell}: {path} holds no single whole .subckt {cell}")
    ports = header[0][2:]
    expected = info.ports
    if sorted(p.upper() for p in ports) != sorted(expected):
        raise CharError(f"{cell}: {path} has ports {' '.join(ports)}, the catalog {' '.join(expected)}")
    devices = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and any(f in MOS_MODELS for f in fields):
            model = next(f for f in fields if f in MOS_MODELS)
            devices.append(f"n.xdut.{fields[0].lower()}.n{model}")
    return ports, devices


# decks

def seconds(value):
    return f"{value:.10g}"


def deck_head(setup, cell, netlist, ports, title, params):
    corner = setup.corner
    lines = [
        f"* {cell} {title} at {corner.name}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option seed=1",
        f".option trtol={TRUNCATION_TOLERANCE:g}",
        ".param " + " ".join(f"{k}={v}" for k, v in params.items()),
        f"xdut {' '.join(p.lower() for p in ports)} {cell}",
        f"vvdd vdd 0 {setup.vdd:g}",
        "vvss vss 0 0",
    ]
    return lines


def probe_lines(devices):
    # name the model of one device so that the log shows whether PSP was loaded
    return [f"showmod {devices[0]} : type"] if devices else []


@dataclass(frozen=True)
class Point:
    i: int
    j: int
    edge: str             # input edge: rise or fall
    slew: float           # ns
    load: float           # pF
    stop: float           # ns
    step: float           # ns

    @property
    def key(self):
        return f"{self.edge[0]}{self.i}_{self.j}"

    @property
    def where(self):
        return f"slew {self.slew:g} ns, load {self.load:g} pF, input {self.edge}"


def thresholds(setup, info, output):
    low, high = 0.0, setup.vdd
    if output in info.levels:
        low, high = (level(v, setup.vdd) for v in info.levels[output])
        if not 0 <= low < high <= setup.vdd:
            raise CharError(f"{info.name}: levels of {output} must rise within 0 to VDD")
    return low, high


def grid_load(setup, info, output):
    """An output's max_capacitance, which must be a load of the grid."""
    value = info.max_capacitance.get(output, max(setup.loads))
    if not any(math.isclose(value, load) for load in setup.loads):
        raise CharError(f"{info.name}: max_capacitance {value:g} pF of {output} is no load of the grid "
                        f"({', '.join(f'{load:g}' for load in setup.loads)})")
    return value


def side_loads(setup, info, output):
    """Loads in pF on the outputs not measured in an arc of this output."""
    for name in [*info.driven_from, *info.driven_from.values(), *info.pass_driven, *info.max_capacitance]:
        if name not in info.outputs:
            raise CharError(f"{info.name}: {name} is no output")
    loads = {}
    for other in info.outputs:
        if other == output:
            continue
        if info.driven_from.get(output) == other:
            if other not in info.max_capacitance:
                raise CharError(f"{info.name}: {output} is driven from {other}, which has no max_capacitance")
            loads[other] = grid_load(setup, info, other)
        else:
            loads[other] = min(setup.loads)
    if output in info.driven_from and info.driven_from[output] not in loads:
        raise CharError(f"{info.name}: {output} is driven from {info.driven_from[output]}, which is no other output")
    return loads


def arc_deck(setup, info, netlist, ports, devices, arc):
    """Deck for one arc, both input edges at every grid point."""
    pin, out = arc.pin.lower(), arc.output.lower()
    vdd = setup.vdd
    low, high = thresholds(setup, info, arc.output)
    lines = deck_head(setup, info.name, netlist, ports, f"{arc.label}", {"slew": "1e-11", "load": "1e-15", "v0": "0", "v1": "0"})
    lines.append(f"vin {pin} 0 pwl(0 'v0' {seconds(EDGE_START_NS * 1e-9)} 'v0' '{seconds(EDGE_START_NS * 1e-9)}+slew/0.6' 'v1')")
    for name, value in arc.side:
        lines.append(f"vs_{name.lower()} {name.lower()} 0 {value * vdd:g}")
    lines.append(f"cload {out} 0 'load'")
    others = side_loads(setup, info, arc.output)
    for name, load in others.items():
        lines.append(f"cside_{name.lower()} {name.lower()} 0 {seconds(load * 1e-12)}")

    # integrate source charges in the simulator itself, because meas integ takes
    # trapezoids where ngspice took Euler steps at breakpoints and misses 1% of the charge
    for tag, source, _ in sources(arc):
        lines += [f"fq{tag} 0 q{tag} {source} 1", f"cq{tag} q{tag} 0 1"]
    lines += [".ic " + " ".join(f"v(q{tag})=0" for tag, _, _ in sources(arc)), ".control", "set num_threads=1"]
    points = []
    for i, slew in enumerate(setup.slews):
        for j, load in enumerate(setup.loads):
            ramp = slew / 0.6
            fastest = FASTEST_EDGE_NS + FASTEST_EDGE_NS_PER_PF * load
            for edge in ("rise", "fall"):
                settle = SETTLE_NS + SETTLE_NS_PER_PF * (load + sum(others.values()))
                point = Point(i, j, edge, slew, load, EDGE_START_NS + ramp + settle,
                              min(ramp, fastest) / STEPS_PER_EDGE)
                points.append(point)
                rising_out = (edge == "rise") == (arc.sense == "positive_unate")
                out_edge = "rise" if rising_out else "fall"
                levels = {
                    "lower": low + (high - low) * setup.pct[f"slew_lower_threshold_pct_{out_edge}"] / 100,
                    "upper": low + (high - low) * setup.pct[f"slew_upper_threshold_pct_{out_edge}"] / 100,
                    "rails": (vdd * setup.pct[f"slew_lower_threshold_pct_{out_edge}"] / 100,
                              vdd * setup.pct[f"slew_upper_threshold_pct_{out_edge}"] / 100)
                    if arc.output in info.levels else None,
                    "in": vdd * setup.pct[f"input_threshold_pct_{edge}"] / 100,
                    "out": vdd * setup.pct[f"output_threshold_pct_{out_edge}"] / 100,
                    "target": high if rising_out else low,
                    "tolerance": SETTLED_SHARE * (high - low),
                }
                lines += [
                    f"alterparam slew={seconds(slew * 1e-9)}",
                    f"alterparam load={seconds(load * 1e-12)}",
                    f"alterparam v0={0 if edge == 'rise' else vdd:g}",
                    f"alterparam v1={vdd if edge == 'rise' else 0:g}",
                    "reset",
                ]
                lines += attempt_lines(point, arc, edge, out_edge, levels, 0, list(others))
                if len(points) == 1:
                    lines += probe_lines(devices)
                lines += ["destroy all"]
            lines.append(f"echo @@ point {i} {j}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", points


def sources(arc):
    """Sources of an arc's deck as (tag, name, side): VDD and side inputs held high count
    the charge they deliver, VSS and side inputs held low the charge they take."""
    found = [("dd", "vvdd", "high"), ("ss", "vvss", "low"), ("in", "vin", "pin")]
    return found + [(f"x{name.lower()}", f"vs_{name.lower()}", "high" if value else "low") for name, value in arc.side]


def arc_probes(arc, others=()):
    return (["dly", "tlo", "thi", "y0", "y1"] + [f"{kind}{tag}{n}" for tag, _, _ in sources(arc)
                                                 for kind, n in (("i", 0), ("q", 0), ("q", 1))]
            + [f"o{name.lower()}{n}" for name in others for n in (0, 1)])


def attempt_lines(point, arc, edge, out_edge, levels, attempt, others=()):
    """One transient of a point, and a longer one nested in it for an output that has not settled."""
    pin, out = arc.pin.lower(), arc.output.lower()
    stop = point.stop * 2 ** attempt
    k, t_end = point.key, seconds(stop * 1e-9)
    largest = max(point.step, stop / WINDOW_STEPS)
    lines = [
        f"echo @@ try {k} {t_end}",
        f"tran {seconds(point.step * 1e-9)} {seconds((stop + point.step) * 1e-9)} 0 {seconds(largest * 1e-9)}",
        f"meas tran {k}_dly trig v({pin}) val={levels['in']:g} {edge}=1 targ v({out}) val={levels['out']:g} {out_edge}=LAST",
        f"meas tran {k}_tlo when v({out})={levels['lower']:.6g} {out_edge}=LAST",
        f"meas tran {k}_thi when v({out})={levels['upper']:.6g} {out_edge}=LAST",
    ]
    if levels["rails"]:
        # a reduced-swing output's edges that reach the rail are also measured between
        # the library's thresholds; these fail quietly on a degraded edge
        lines += [f"meas tran {k}_rlo when v({out})={levels['rails'][0]:.6g} {out_edge}=LAST",
                  f"meas tran {k}_rhi when v({out})={levels['rails'][1]:.6g} {out_edge}=LAST"]
    lines += [
        f"meas tran {k}_y0 find v({out}) at=0",
        f"meas tran {k}_y1 find v({out}) at={t_end}",
    ]
    for tag, source, _ in sources(arc):
        lines += [f"meas tran {k}_i{tag}0 find i({source}) at=0",
                  f"meas tran {k}_q{tag}0 find v(q{tag}) at=0",
                  f"meas tran {k}_q{tag}1 find v(q{tag}) at={t_end}"]
    for name in others:
        lines += [f"meas tran {k}_o{name.lower()}0 find v({name.lower()}) at=0",
                  f"meas tran {k}_o{name.lower()}1 find v({name.lower()}) at={t_end}"]
    if attempt < SETTLE_EXTENSIONS:
        short = f"{k}_y1 - {levels['target']:.6g}" if out_edge == "fall" else f"{levels['target']:.6g} - {k}_y1"
        lines.append(f"if {short} > {levels['tolerance']:.6g}")
        lines += ["  " + line for line in ["destroy all", *attempt_lines(point, arc, edge, out_edge, levels, attempt + 1, others)]]
        lines.append("end")
    return lines


def input_states(info):
    return [dict(zip(info.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(info.inputs))]


def leakage_deck(setup, info, netlist, ports, devices):
    """DC operating point of every input state."""
    vdd = setup.vdd
    params = {f"l_{pin.lower()}": "0" for pin in info.inputs} or {"l_none": "0"}
    lines = deck_head(setup, info.name, netlist, ports, "leakage", params)
    for pin in info.inputs:
        lines.append(f"vs_{pin.lower()} {pin.lower()} 0 'l_{pin.lower()}'")
    lines += [".control", "set num_threads=1"]
    for k, state in enumerate(input_states(info)):
        lines += [f"alterparam l_{pin.lower()}={state[pin] * vdd:g}" for pin in info.inputs]
        lines += ["reset", "op"]
        power = [f"{vdd:g}*i(vvdd)"] + [f"{vdd:g}*i(vs_{pin.lower()})" for pin in info.inputs if state[pin]]
        lines += [f"let s{k}_p = -({' + '.join(power)})", f"print s{k}_p"]
        if k == 0:
            lines += probe_lines(devices)
        lines += ["destroy all", f"echo @@ point {k}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running

PRINT_LOCK = threading.Lock()
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I)


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def run_ngspice(folder, deck, cell, label, total):
    """Run one deck in its own folder; returns the log and the values it printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log, done = [], 0
    with subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        for line in process.stdout:
            log.append(line)
            if line.startswith("@@ point"):
                done += 1
                if done % 7 == 0 or done == total:
                    say(f"{cell} {label}: {done}/{total} points")
    text = "".join(log)
    (folder / "deck.log").write_text(text)

    # keep only the values of each point's last transient
    values = {}
    for line in log:
        if line.startswith("@@ try"):
            _, _, key, stop = line.split()
            for name in [name for name in values if name.startswith(f"{key}_")]:
                del values[name]
            values[f"{key}_stop"] = float(stop)
            continue
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return process.returncode, text, values


def check_log(cell, label, folder, returncode, text, devices):
    # a measurement that failed in a window that was then lengthened is no error, and one
    # that failed in the last window shows up as a missing value
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*error", line, re.I) and not re.match(r"\s*error: measure ", line, re.I)]
    if returncode != 0:
        raise CharError(f"{cell} {label}: ngspice exited with {returncode}: {'; '.join(errors[:3])} (log {folder}/deck.log)")
    if devices and "PSP103" not in text:
        raise CharError(f"{cell} {label}: the PSP models were not loaded (log {folder}/deck.log)")
    return errors


def run_arc(setup, info, netlist, ports, devices, arc, folder):
    deck, points = arc_deck(setup, info, netlist, ports, devices, arc)
    grid = len(setup.slews) * len(setup.loads)
    returncode, text, values = run_ngspice(folder, deck, info.name, arc.label, grid)
    errors = check_log(info.name, arc.label, folder, returncode, text, devices)
    others = side_loads(setup, info, arc.output)
    for point in points:
        for probe in arc_probes(arc, others):
            if f"{point.key}_{probe}" not in values:
                raise CharError(f"{info.name} {arc.label} at {point.where}: measurement {probe} failed (log {folder}/deck.log)")
    if errors:
        raise CharError(f"{info.name} {arc.label}: ngspice reported {'; '.join(errors[:3])} (log {folder}/deck.log)")
    return figures(setup, info, arc, points, values)


def figures(setup, info, arc, points, values):
    """Delay and slew tables of one arc by output edge; per point, the internal energy
    before the pin's own charge is taken out and the charge through the pin."""
    vdd = setup.vdd
    low, high = thresholds(setup, info, arc.output)
    others = side_loads(setup, info, arc.output)
    shape = (len(setup.slews), len(setup.loads))
    tables = {key: {edge: [[None] * shape[1] for _ in range(shape[0])] for edge in ("rise", "fall")}
              for key in ("delay", "slew", "energy")}
    caps = {"rise": [], "fall": []}
    loaded_caps = {"rise": [], "fall": []}
    loaded = arc.output in info.pass_driven and grid_load(setup, info, arc.output)
    energies = []
    for point in points:
        v = {probe: values[f"{point.key}_{probe}"] for probe in arc_probes(arc, others)}
        rising_out = (point.edge == "rise") == (arc.sense == "positive_unate")
        out_edge = "rise" if rising_out else "fall"
        where = f"{info.name} {arc.label} at {point.where}"
        target = high if rising_out else low
        # an output settles once it is past its stated level; a reduced-swing output can
        # creep beyond it
        short = target - v["y1"] if rising_out else v["y1"] - target
        if short > SETTLED_SHARE * (high - low):
            stop = values[f"{point.key}_stop"] * 1e9
            raise CharError(f"{where}: output at {v['y1']:.4g} V by {stop:.4g} ns, not settled at {target:.4g} V")
        slew = (v["thi"] - v["tlo"]) if rising_out else (v["tlo"] - v["thi"])
        rails = [values.get(f"{point.key}_{probe}") for probe in ("rlo", "rhi")]
        reached = v["y1"] >= vdd * (1 - SETTLED_SHARE) if rising_out else v["y1"] <= vdd * SETTLED_SHARE
        if arc.output in info.levels and reached and None not in rails:
            slew = (rails[1] - rails[0]) if rising_out else (rails[0] - rails[1])
        if slew <= 0:
            raise CharError(f"{where}: output crosses its slew thresholds out of order")
        window = values[f"{point.key}_stop"]
        switch = (EDGE_START_NS + point.slew / 0.6 * setup.pct[f"input_threshold_pct_{point.edge}"] / 100) * 1e-9 + v["dly"]
        switch = min(max(switch, 0.0), window)

        # Charge each source delivers beyond its static current. The static current after
        # the edge is the one before the opposite edge, because source currents at the end
        # of a transient still carry integration noise.
        other = "f" if point.edge == "rise" else "r"
        delivered = {}
        for tag, _, _ in sources(arc):
            after = values[f"{other}{point.key[1:]}_i{tag}0"]
            delivered[tag] = -(v[f"q{tag}1"] - v[f"q{tag}0"]) + v[f"i{tag}0"] * switch + after * (window - switch)
        drawn = sum(delivered[tag] if side == "high" else -delivered[tag] for tag, _, side in sources(arc) if side != "pin")
        energy = vdd * drawn / 2 - 0.5 * vdd * point.load * 1e-12 * abs(v["y1"] - v["y0"])
        for name, load in others.items():
            energy -= 0.5 * vdd * load * 1e-12 * abs(v[f"o{name.lower()}1"] - v[f"o{name.lower()}0"])
        through_pin = delivered["in"] if point.edge == "rise" else -delivered["in"]
        tables["delay"][out_edge][point.i][point.j] = v["dly"] * 1e9
        tables["slew"][out_edge][point.i][point.j] = slew * 1e9
        energies.append((point, out_edge, energy, through_pin))
        if point.load == min(setup.loads):
            caps[point.edge].append(through_pin / vdd * 1e12)
        if loaded and math.isclose(point.load, loaded):
            loaded_caps[point.edge].append(through_pin / vdd * 1e12)
    return {"tables": tables, "caps": caps, "loaded_caps": loaded_caps, "energies": energies}


def book_energy(setup, run):
    """Energy tables of every arc, in pJ, from each arc's internal energy per point."""
    vdd = setup.vdd
    info = run.info
    by_state = {}
    for arc in run.arcs:
        by_state.setdefault((arc.pin, arc.side), []).append(arc)

    # the pin's own charge per edge, from arcs at the smallest loads
    own = {}
    for state, arcs in by_state.items():
        light = [arc for arc in arcs if arc.output not in info.driven_from]
        if not light:
            raise CharError(f"{info.name} {arcs[0].label}: every output switched by this edge is driven from another")
        caps = run.arcs[light[0]]["caps"]
        own[state] = {edge: sum(caps[edge]) / len(caps[edge]) * 1e-12 * vdd for edge in ("rise", "fall")}

    # charge that the pin passes on beyond its own capacitance goes to a load, so it counts
    # as drawn from a supply on the same split
    internal = {}
    for arc, result in run.arcs.items():
        pin_charge = own[(arc.pin, arc.side)]
        internal[arc] = {(point.i, point.j, point.edge): (energy + vdd * (through_pin - pin_charge[point.edge]) / 2, out_edge)
                         for point, out_edge, energy, through_pin in result["energies"]}

    # share the edge at the smallest loads, then add each output's own load
    for state, arcs in by_state.items():
        if len(arcs) != arcs[0].toggles:
            raise CharError(f"{info.name} {arcs[0].label}: {arcs[0].toggles} outputs switch, {len(arcs)} arcs were run")
        reference = next(arc for arc in arcs if arc.output not in info.driven_from)
        share = 1 / len(arcs)
        for arc in arcs:
            table = run.arcs[arc]["tables"]["energy"]
            for (i, j, edge), (energy, out_edge) in internal[arc].items():
                base = internal[reference][(i, 0, edge)][0]
                if arc is reference:
                    booked = energy - (1 - share) * base
                else:
                    booked = energy - internal[arc][(i, 0, edge)][0] + share * base
                table[out_edge][i][j] = booked * 1e12


def run_leakage(setup, info, netlist, ports, devices, folder):
    states = input_states(info)
    deck = leakage_deck(setup, info, netlist, ports, devices)
    returncode, text, values = run_ngspice(folder, deck, info.name, "leakage", len(states))
    errors = check_log(info.name, "leakage", folder, returncode, text, devices)
    powers = []
    for k, state in enumerate(states):
        if f"s{k}_p" not in values:
            state_text = " ".join(f"{pin}={value}" for pin, value in state.items()) or "the only state"
            raise CharError(f"{info.name} leakage at {state_text}: operating point failed (log {folder}/deck.log)")
        powers.append(values[f"s{k}_p"] * 1e12)
    if errors:
        raise CharError(f"{info.name} leakage: ngspice reported {'; '.join(errors[:3])} (log {folder}/deck.log)")
    return list(zip(states, powers))


def extract(cell):
    """signoff extract for one cell; returns the extracted netlist."""
    result = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    say(f"{cell} extract: {result.stdout.strip()}")
    if result.returncode != 0:
        raise CharError(f"{cell}: signoff extract exited with {result.returncode}")
    return ROOT / "build" / "extracted" / f"{cell}.spice"


# merging side states

def slowest(results):
    """Per point and output edge, the delay and slew of the slowest side state."""
    first = results[0]["tables"]
    merged = {key: {edge: [row[:] for row in first[key][edge]] for edge in ("rise", "fall")} for key in ("delay", "slew")}
    for edge in ("rise", "fall"):
        for i, row in enumerate(first["delay"][edge]):
            for j in range(len(row)):
                pick = max(range(len(results)), key=lambda k: (results[k]["tables"]["delay"][edge][i][j], -k))
                for key in ("delay", "slew"):
                    merged[key][edge][i][j] = results[pick]["tables"][key][edge][i][j]
    return merged


def mean_energy(results):
    first = results[0]["tables"]["energy"]
    return {edge: [[sum(r["tables"]["energy"][edge][i][j] for r in results) / len(results)
                    for j in range(len(row))] for i, row in enumerate(first[edge])] for edge in ("rise", "fall")}


# characterising cells

@dataclass
class CellRun:
    info: catalog.CellInfo
    netlist: Path = None
    ports: list = None
    devices: list = None
    groups: list = field(default_factory=list)
    arcs: dict = field(default_factory=dict)
    leakage: list = None
    error: str = None
    seconds: float = 0.0
    extract_seconds: float = 0.0
    decks: int = 0


def characterise(cells, setup, jobs=None, run_root=None, netlists=None):
    """Characterise cells (names or CellInfo) in a pool; returns {name: CellRun}, with error set on failure."""
    jobs = jobs or len(os.sched_getaffinity(0))
    run_root = Path(run_root or ROOT / "build" / "char" / setup.corner.name)
    netlists = netlists or {}
    infos = [cell if isinstance(cell, catalog.CellInfo) else catalog.cell(cell) for cell in cells]
    runs = {info.name: CellRun(info) for info in infos}
    lock = threading.Lock()

    def fail(run, error):
        with lock:
            if run.error is None:
                run.error = str(error)
        say(f"FAIL {error}")

    def prepare_cell(run):
        start = time.monotonic()
        try:
            name = run.info.name
            run.netlist = Path(netlists[name]) if name in netlists else extract(name)
            run.ports, run.devices = read_ports(run.netlist, run.info)
            run.groups = [] if run.info.physical else plan_arcs(run.info)
        except CharError as error:
            fail(run, error)
        run.extract_seconds = time.monotonic() - start

    def deck(run, arc):
        if run.error:
            return
        start = time.monotonic()
        folder = run_root / run.info.name / (arc.name if arc else "leakage")
        try:
            if arc is None:
                run.leakage = run_leakage(setup, run.info, run.netlist, run.ports, run.devices, folder)
            else:
                run.arcs[arc] = run_arc(setup, run.info, run.netlist, run.ports, run.devices, arc, folder)
        except CharError as error:
            fail(run, error)
        with lock:
            run.seconds += time.monotonic() - start
            run.decks += 1

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(prepare_cell, runs.values()))
        work = [(run, arc) for run in runs.values() if not run.error
                for arc in [a for group in run.groups for a in group.arcs] + [None]]
        list(pool.map(lambda item: deck(*item), work))
    for run in runs.values():
        if not run.error and run.arcs:
            try:
                book_energy(setup, run)
            except CharError as error:
                fail(run, error)
    return runs


# Liberty

def read_area(cell, lef=None):
    path = Path(lef or ROOT / "build" / "lef" / "xorkit.lef")
    if not path.is_file():
        raise CharError(f"{cell}: no LEF {path} for the area")
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    size = match and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise CharError(f"{cell}: no MACRO with a SIZE in the LEF")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def tables_of(setup, group, kinds, data):
    for kind, edge, key in kinds:
        group.table(kind, DELAY_TEMPLATE if key != "energy" else POWER_TEMPLATE,
                    setup.slews, setup.loads, data[key][edge])


TIMING_TABLES = [("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                 ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")]
POWER_TABLES = [("rise_power", "rise", "energy"), ("fall_power", "fall", "energy")]


def output_pin(setup, cell, run, output):
    info = run.info
    pin = cell.group("pin", output)
    pin.text("direction", "output")
    pin.text("function", liberty_function(parse_function(info.functions[output])))
    pin.text("related_power_pin", "VDD")
    pin.text("related_ground_pin", "VSS")
    pin.attr("max_capacitance", grid_load(setup, info, output))
    pin.attr("min_capacitance", min(setup.loads))
    power = []
    for group in [g for g in run.groups if g.output == output]:
        results = [run.arcs[arc] for arc in group.arcs]
        if group.split:
            for arc, result in zip(group.arcs, results):
                timing_group(setup, pin, arc.pin, arc.sense, arc, result["tables"])
                power.append((arc.pin, arc, result["tables"]))
        timing_group(setup, pin, group.pin, "non_unate" if group.split else group.arcs[0].sense, None, slowest(results))
        power.append((group.pin, None, {"energy": mean_energy(results)}))
    for related, arc, data in power:
        group = pin.group("internal_power")
        group.text("related_pin", related)
        if arc is not None:
            group.text("when", arc.when)
        tables_of(setup, group, POWER_TABLES, data)


def timing_group(setup, pin, related, sense, arc, data):
    group = pin.group("timing")
    group.text("related_pin", related)
    if arc is not None:
        group.text("sdf_cond", arc.sdf_cond)
    group.attr("timing_sense", sense)
    group.attr("timing_type", "combinational")
    if arc is not None:
        group.text("when", arc.when)
    tables_of(setup, group, TIMING_TABLES, data)


def pin_capacitance(results, loaded=()):
    """Per input edge of a pin, from (side state, charges) pairs: the largest mean over one
    side state, and the range of every point, whose top also covers the loaded charges."""
    by_state = {}
    for side, caps in results:
        entry = by_state.setdefault(side, {"rise": [], "fall": []})
        for edge in entry:
            entry[edge] += caps[edge]
    figures = {}
    for edge in ("rise", "fall"):
        means = [sum(state[edge]) / len(state[edge]) for state in by_state.values()]
        values = [c for state in by_state.values() for c in state[edge]]
        heavy = [c for caps in loaded for c in caps[edge]]
        figures[edge] = (max(means), min(values), max(values + heavy))
    return figures


def input_pin(setup, cell, run, name):
    info = run.info
    results = [(arc.side, result["caps"]) for arc, result in run.arcs.items()
               if arc.pin == name and arc.output not in info.driven_from]
    if not results:
        raise CharError(f"{info.name}: input {name} has no arc, so no capacitance")
    loaded = [result["loaded_caps"] for arc, result in run.arcs.items() if arc.pin == name and arc.output in info.pass_driven]
    if any(not caps["rise"] or not caps["fall"] for caps in loaded):
        raise CharError(f"{info.name}: input {name} has no charge at the max_capacitance of a pass-driven output")
    caps = pin_capacitance(results, loaded)
    pin = cell.group("pin", name)
    pin.text("direction", "input")
    pin.text("related_power_pin", "VDD")
    pin.text("related_ground_pin", "VSS")
    pin.attr("capacitance", (caps["rise"][0] + caps["fall"][0]) / 2)
    pin.attr("rise_capacitance", caps["rise"][0])
    pin.complex("rise_capacitance_range", *caps["rise"][1:])
    pin.attr("fall_capacitance", caps["fall"][0])
    pin.complex("fall_capacitance_range", *caps["fall"][1:])
    pin.attr("max_transition", max(setup.slews))


def cell_group(setup, library, run, lef=None):
    info = run.info
    cell = library.group("cell", info.name)
    cell.attr("area", read_area(info.name, lef))
    powers = [power for _, power in run.leakage]
    cell.attr("cell_leakage_power", sum(powers) / len(powers))
    if info.physical:
        cell.attr("dont_touch", "true")
        cell.attr("dont_use", "true")
        if "_fill_" in info.name:
            cell.attr("is_filler_cell", "true")
        if "_decap_" in info.name:
            cell.attr("is_decap_cell", "true")
    if info.inputs:
        for state, power in run.leakage:
            group = cell.group("leakage_power")
            group.attr("value", power)
            group.text("when", "&".join(p if state[p] else f"!{p}" for p in info.inputs))
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = cell.group("pg_pin", name)
        pg.attr("pg_type", kind)
        pg.attr("voltage_name", name)
    for name in info.inputs:
        input_pin(setup, cell, run, name)
    for name in info.outputs:
        output_pin(setup, cell, run, name)
    return cell


def build_library(setup, runs, lef=None):
    corner = setup.corner
    name = f"xorkit_{corner.name}"
    library = liberty.Group("library", name)
    for key in HEADER_KEYS:
        item = next((i for i in setup.kit.items if getattr(i, "key", None) == key), None)
        if item is None:
            raise CharError(f"the kit's Liberty has no {key}")
        library.add(item)
    library.complex("voltage_map", "VDD", setup.vdd)
    library.complex("voltage_map", "VSS", 0)
    conditions = library.group("operating_conditions", name)
    for key in ("process", "temperature", "voltage"):
        conditions.attr(key, setup.kit.find("operating_conditions").value(key))
    library.attr("default_operating_conditions", name)
    library.add(setup.kit.find("lu_table_template", DELAY_TEMPLATE))
    library.add(setup.kit.find("power_lut_template", POWER_TEMPLATE))
    for run in sorted(runs, key=lambda run: run.info.name):
        cell_group(setup, library, run, lef)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.characterise", description="Characterise cells into Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out")
    parser.add_argument("--lef", help="LEF that gives the cells' areas (default build/lef/xorkit.lef)")
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "lib" / f"xorkit_{args.corner}.lib")
    unknown = [name for name in args.cells if name not in catalog.CELLS]
    if unknown:
        parser.error(f"not in the catalog: {' '.join(unknown)}")

    start = time.monotonic()
    setup = prepare(args.corner)
    say(f"characterising {' '.join(args.cells)} at {args.corner} on {args.jobs} workers, "
        f"{len(setup.slews)}x{len(setup.loads)} grid")
    runs = characterise(args.cells, setup, args.jobs)

    # report and write
    for name, run in runs.items():
        state = "FAIL" if run.error else "done"
        say(f"{state} {name}: extraction {run.extract_seconds:.1f} s, {run.decks} decks, {run.seconds:.1f} s of ngspice")
    failed = [name for name, run in runs.items() if run.error]
    if failed:
        say(f"failed: {' '.join(failed)}; {out} not written")
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(build_library(setup, list(runs.values()), args.lef), out)
    say(f"wrote {out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
