"""Switch-level MOS model"""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NMOS_MODELS = frozenset({"sg13_lv_nmos"})
PMOS_MODELS = frozenset({"sg13_lv_pmos"})
SUPPLY = "VDD"
GROUND = "VSS"
STRONG = "strong"
DEGRADED = "degraded"
CONFLICT = "X"
OUTPUT_FUNCTIONS = {"X": "xor", "XN": "xnor"}
SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
NUMERIC_PARAMS = ("w", "l", "ng", "m")


class SwitchError(Exception):
    """Base class of the switch-level model's errors."""


class NetlistSyntaxError(SwitchError):
    """A netlist line that cannot be read."""

    def __init__(self, source, line, message):
        super().__init__(f"{source}:{line}: {message}")
        self.source = source
        self.line = line


class UnknownDeviceError(SwitchError):
    """An element that is not one of the kit's low-voltage MOS devices."""

    def __init__(self, source, line, message):
        super().__init__(f"{source}:{line}: {message}")
        self.source = source
        self.line = line


class MissingNodeError(SwitchError):
    """A node, port, device or cell that the caller named is not in the netlist."""


class NotSettledError(SwitchError):
    """Node values still change after the iteration limit."""


def parse_value(text):
    """Return a SPICE number such as 1.55u or 130.00n as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SI_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass(frozen=True)
class Device:
    instance: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: tuple
    line: int

    @property
    def name(self):
        """Device name without the element letter (XP1 gives P1)."""
        return self.instance[1:]

    @property
    def channel(self):
        return (self.drain, self.source)

    def param(self, key):
        for name, text in self.params:
            if name == key:
                return parse_value(text)
        raise MissingNodeError(f"{self.instance} (line {self.line}) has no parameter {key}")

    def passes_strongly(self, value):
        return (self.kind == "nmos" and value == "0") or (self.kind == "pmos" and value == "1")


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple
    source: str

    @property
    def nodes(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.body))
        return names

    def device(self, name):
        key = name.upper()
        for device in self.devices:
            if key in (device.name, device.instance):
                return device
        raise MissingNodeError(f"{self.name}: no device {name}")

    def require_ports(self, names):
        missing = [name for name in names if name not in self.ports]
        if missing:
            raise MissingNodeError(
                f"{self.name}: port {', '.join(missing)} missing from .subckt ({' '.join(self.ports)})")

    def require_nodes(self, names):
        known = self.nodes
        missing = [name for name in names if name not in known]
        if missing:
            raise MissingNodeError(f"{self.name}: no node {', '.join(missing)}")

    def gate_loads(self, node):
        return [device for device in self.devices if device.gate == node]


# read netlists

def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$", line, maxsplit=1)[0]


def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        body = _strip_comment(raw).strip()
        if not body:
            continue
        if body.startswith("+"):
            if not lines:
                raise NetlistSyntaxError(source, number, "continuation line with no line before it")
            lines[-1][1] += " " + body[1:]
            continue
        lines.append([number, body])
    return lines


def _read_device(tokens, number, source):
    positional = []
    params = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistSyntaxError(source, number, f"parameter {token!r} has no name or value")
            params.append((key.lower(), value))
        elif params:
            raise NetlistSyntaxError(source, number, f"field {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistSyntaxError(source, number, f"{tokens[0]} has too few fields")

    model = positional[-1].lower()
    if model in NMOS_MODELS:
        kind = "nmos"
    elif model in PMOS_MODELS:
        kind = "pmos"
    else:
        known = ", ".join(sorted(NMOS_MODELS | PMOS_MODELS))
        raise UnknownDeviceError(
            source, number, f"{tokens[0]} has unknown device type {positional[-1]!r} (known: {known})")

    nodes = [node.upper() for node in positional[:-1]]
    if len(nodes) != 4:
        raise NetlistSyntaxError(
            source, number, f"{tokens[0]} needs drain, gate, source and body before {model}, found {len(nodes)} nodes")
    for key, value in params:
        if key in NUMERIC_PARAMS:
            try:
                parse_value(value)
            except ValueError:
                raise NetlistSyntaxError(source, number, f"{tokens[0]} parameter {key}={value} is not a number") from None
    drain, gate, channel_source, body = nodes
    return Device(tokens[0].upper(), kind, drain, gate, channel_source, body, model, tuple(params), number)


def parse_netlist(text, source="<netlist>"):
    """Return every .subckt in the text as {name: Circuit}."""
    circuits = {}
    current = None
    for number, body in _logical_lines(text, source):
        tokens = re.sub(r"\s*=\s*", "=", body).split()
        head = tokens[0].lower()

        # control lines
        if head.startswith("."):
            if head == ".subckt":
                if current is not None:
                    raise NetlistSyntaxError(source, number, f".subckt inside .subckt {current['name']}")
                if len(tokens) < 2:
                    raise NetlistSyntaxError(source, number, ".subckt without a name")
                ports = [token.upper() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
                if len(set(ports)) != len(ports):
                    raise NetlistSyntaxError(source, number, f".subckt {tokens[1]} lists a port twice")
                current = {"name": tokens[1], "ports": tuple(ports), "devices": [], "names": set(), "line": number}
            elif head == ".ends":
                if current is None:
                    raise NetlistSyntaxError(source, number, ".ends without .subckt")
                if len(tokens) > 1 and tokens[1].lower() != current["name"].lower():
                    raise NetlistSyntaxError(source, number, f".ends {tokens[1]} closes .subckt {current['name']}")
                if current["name"] in circuits:
                    raise NetlistSyntaxError(source, current["line"], f".subckt {current['name']} defined twice")
                circuits[current["name"]] = Circuit(current["name"], current["ports"], tuple(current["devices"]), source)
                current = None
            elif head == ".end":
                break
            else:
                raise NetlistSyntaxError(source, number, f"unsupported control line {tokens[0]}")
            continue

        # device lines
        if head[0] in "xm":
            if current is None:
                raise NetlistSyntaxError(source, number, f"{tokens[0]} outside any .subckt")
            device = _read_device(tokens, number, source)
            if device.name in current["names"]:
                raise NetlistSyntaxError(source, number, f"device {device.name} defined twice")
            current["names"].add(device.name)
            current["devices"].append(device)
        elif head[0].isalpha():
            raise UnknownDeviceError(source, number, f"{tokens[0]} is not a MOS device (only X and M lines are read)")
        else:
            raise NetlistSyntaxError(source, number, f"cannot read {body!r}")

    if current is not None:
        raise NetlistSyntaxError(source, current["line"], f".subckt {current['name']} has no .ends")
    return circuits


def read_netlist(path, cell=None):
    """Return one Circuit from a SPICE file, the named one or the only one."""
    path = Path(path)
    if not path.is_file():
        raise SwitchError(f"{path}: no such netlist")
    circuits = parse_netlist(path.read_text(), str(path))
    if not circuits:
        raise SwitchError(f"{path}: no .subckt found")
    if cell is not None:
        if cell not in circuits:
            raise MissingNodeError(f"{path}: no .subckt {cell} (found {', '.join(circuits)})")
        return circuits[cell]
    if len(circuits) > 1:
        raise SwitchError(f"{path}: several subcircuits ({', '.join(circuits)}), name one")
    return next(iter(circuits.values()))


# node values

@dataclass(frozen=True)
class Level:
    value: str | None
    strength: str | None

    @property
    def floating(self):
        return self.value is None

    def __str__(self):
        return "floating" if self.value is None else f"{self.value} {self.strength}"


FLOATING = Level(None, None)


@dataclass(frozen=True)
class Evaluation:
    circuit: Circuit
    vector: dict
    states: dict
    levels: dict
    iterations: int
    shorts: tuple = ()

    @property
    def label(self):
        return "".join(self.vector) + "=" + "".join(str(bit) for bit in self.vector.values())

    def state(self, name):
        return self.states[self.circuit.device(name).name]

    def level(self, node):
        key = node.upper()
        if key not in self.levels:
            raise MissingNodeError(f"{self.circuit.name}: no node {node}")
        return self.levels[key]

    @property
    def floating_nodes(self):
        return sorted(node for node, level in self.levels.items() if level.floating)


def _device_state(device, level):
    if level.value == "1":
        return "on" if device.kind == "nmos" else "off"
    if level.value == "0":
        return "off" if device.kind == "nmos" else "on"
    return "unknown"


def _resolve(circuit, fixed, conducting):
    neighbours = {}
    for device in conducting:
        neighbours.setdefault(device.drain, []).append((device, device.source))
        neighbours.setdefault(device.source, []).append((device, device.drain))

    # spread strong values
    strong = {}
    for value in ("0", "1"):
        reached = set()
        stack = [node for node, fixed_value in fixed.items() if fixed_value == value]
        while stack:
            node = stack.pop()
            for device, other in neighbours.get(node, ()):
                if other in fixed or other in reached or not device.passes_strongly(value):
                    continue
                reached.add(other)
                stack.append(other)
        strong[value] = reached

    levels = {node: Level(value, STRONG) for node, value in fixed.items()}
    for node in strong["0"] | strong["1"]:
        both = node in strong["0"] and node in strong["1"]
        levels[node] = Level(CONFLICT if both else ("0" if node in strong["0"] else "1"), STRONG)

    # spread degraded values
    settled = set(levels)
    degraded = {}
    for value in ("0", "1", CONFLICT):
        reached = set()
        stack = [node for node in settled if levels[node].value == value]
        while stack:
            node = stack.pop()
            for device, other in neighbours.get(node, ()):
                if other in settled or other in reached:
                    continue
                reached.add(other)
                stack.append(other)
        degraded[value] = reached

    for node in circuit.nodes - settled:
        values = [value for value in ("0", "1", CONFLICT) if node in degraded[value]]
        if not values:
            levels[node] = FLOATING
        elif len(values) == 1:
            levels[node] = Level(values[0], DEGRADED)
        else:
            levels[node] = Level(CONFLICT, DEGRADED)
    return levels


def _shorts(fixed, conducting):
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    # group internal nodes
    for device in conducting:
        if device.drain not in fixed and device.source not in fixed:
            parent[root(device.drain)] = root(device.source)

    # collect rails and inputs met by each group
    groups = {}
    for device in conducting:
        for end, other in (device.channel, reversed(device.channel)):
            if end in fixed:
                key = ("device", device.name) if other in fixed else root(other)
                groups.setdefault(key, {"fixed": set(), "devices": set()})
                groups[key]["fixed"].add(end)
    for device in conducting:
        inside = [end for end in device.channel if end not in fixed]
        key = root(inside[0]) if inside else ("device", device.name)
        if key in groups:
            groups[key]["devices"].add(device.name)

    shorts = []
    for group in groups.values():
        values = {fixed[node] for node in group["fixed"]}
        if len(values) > 1:
            shorts.append((tuple(sorted(group["fixed"])), tuple(sorted(group["devices"]))))
    return tuple(sorted(shorts))


def evaluate(circuit, vector, supply=SUPPLY, ground=GROUND, max_iterations=None):
    """Settle the circuit for one input vector {port: 0 or 1}.

    Device states and node values are recomputed in turn until the device
    states repeat. The count is limited to max_iterations, by default the
    device count plus two.
    """
    vector = {name.upper(): bit for name, bit in vector.items()}
    circuit.require_ports([supply, ground, *vector])
    for name, bit in vector.items():
        if bit not in (0, 1):
            raise SwitchError(f"{circuit.name}: input {name} must be 0 or 1, not {bit!r}")
    fixed = {supply: "1", ground: "0", **{name: str(bit) for name, bit in vector.items()}}
    limit = max_iterations if max_iterations is not None else len(circuit.devices) + 2

    levels = {node: FLOATING for node in circuit.nodes}
    levels.update({node: Level(value, STRONG) for node, value in fixed.items()})
    states = {device.name: _device_state(device, levels[device.gate]) for device in circuit.devices}
    for iteration in range(1, limit + 1):
        conducting = [device for device in circuit.devices if states[device.name] == "on"]
        levels = _resolve(circuit, fixed, conducting)
        new_states = {device.name: _device_state(device, levels[device.gate]) for device in circuit.devices}
        if new_states == states:
            return Evaluation(circuit, vector, states, levels, iteration, _shorts(fixed, conducting))
        changing = sorted(name for name in states if states[name] != new_states[name])
        states = new_states

    label = "".join(vector) + "=" + "".join(str(bit) for bit in vector.values())
    raise NotSettledError(
        f"{circuit.name}: {label} did not settle within {limit} iterations (still switching: {', '.join(changing)})")


def input_vectors(inputs):
    """Every input vector in binary order, first input most significant."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


# output checks

@dataclass(frozen=True)
class OutputCheck:
    node: str
    expected: str
    level: Level
    verdict: str


def check_outputs(evaluation, outputs=("X", "XN")):
    """Compare each output with the XOR or XNOR of the inputs.

    A vector in which conducting devices join rails or inputs of opposite
    values is judged a short for every output.
    """
    evaluation.circuit.require_ports(outputs)
    parity = sum(evaluation.vector.values()) % 2
    checks = []
    for node in outputs:
        function = OUTPUT_FUNCTIONS.get(node)
        if function is None:
            raise SwitchError(f"no logic function known for output {node} (known: {', '.join(OUTPUT_FUNCTIONS)})")
        expected = str(parity if function == "xor" else 1 - parity)
        level = evaluation.level(node)
        if evaluation.shorts:
            verdict = "short"
        elif level.floating:
            verdict = "floating"
        elif level.value == CONFLICT:
            verdict = "conflict"
        elif level.value != expected:
            verdict = "wrong"
        elif level.strength == DEGRADED:
            verdict = "degraded"
        else:
            verdict = "full"
        checks.append(OutputCheck(node, expected, level, verdict))
    return checks


def strongest_path(evaluation, node):
    """Return the drive of a node at full level as (width in um, devices, start).

    Series devices combine as 1/w = 1/w1 + 1/w2 + ..., and a path starts at a rail or an
    input pin. The width is that of every path that passes the node's value at full
    strength together, so that two series pairs in parallel count twice; the devices and
    the start are those of the strongest single path. Returns None when no device passes
    the node's value at full strength.
    """
    circuit = evaluation.circuit
    level = evaluation.level(node)
    if level.floating or level.strength != STRONG or level.value not in ("0", "1"):
        return None
    value = level.value
    starts = {name for name, bit in evaluation.vector.items() if str(bit) == value}
    starts.add(SUPPLY if value == "1" else GROUND)
    conducting = [device for device in circuit.devices
                  if evaluation.states[device.name] == "on" and device.passes_strongly(value)]

    best = None

    def walk(at, seen, inverse, chain):
        nonlocal best
        for device in conducting:
            if at not in device.channel:
                continue
            other = device.source if device.drain == at else device.drain
            if other in seen:
                continue
            total = inverse + 1.0 / (device.param("w") * 1e6)
            if other in starts:
                width = 1.0 / total
                if best is None or width > best[0]:
                    best = (width, tuple(reversed(chain + [device.name])), other)
            elif other not in evaluation.vector and evaluation.levels[other].value == value:
                walk(other, seen | {other}, total, chain + [device.name])

    walk(node.upper(), {node.upper()}, 0.0, [])
    if best is None:
        return None
    return (network_width(evaluation, node.upper(), starts, conducting, value), best[1], best[2])


def network_width(evaluation, node, starts, conducting, value):
    """Width of the network of conducting devices between node and every start, in um.

    Each device is a conductance of its width; the starts are one terminal and the inner
    nodes carry the node's own value."""
    inner = {node}
    changed = True
    while changed:
        changed = False
        for device in conducting:
            for end, other in (device.channel, tuple(reversed(device.channel))):
                if end in inner and other not in inner and other not in starts \
                        and other not in evaluation.vector and evaluation.levels[other].value == value:
                    inner.add(other)
                    changed = True
    names = sorted(inner - {node})
    index = {name: i for i, name in enumerate(names)}
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    drive = [0.0] * size
    total = 0.0
    for device in conducting:
        a, b = device.channel
        width = device.param("w") * 1e6
        for end, other in ((a, b), (b, a)):
            if end in index:
                i = index[end]
                matrix[i][i] += width
                if other in index:
                    matrix[i][index[other]] -= width
                elif other == node:
                    drive[i] += width
        if node in (a, b):
            other = b if a == node else a
            if other in starts or other in index:
                total += width
    # node at 1, starts at 0: solve the inner potentials, then the current out of node
    potentials = _solve(matrix, drive)
    for device in conducting:
        a, b = device.channel
        if node in (a, b):
            other = b if a == node else a
            if other in index:
                total -= device.param("w") * 1e6 * potentials[index[other]]
    return round(total, 6)


def _solve(matrix, rhs):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(rhs)
    rows = [row[:] + [value] for row, value in zip(matrix, rhs)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise SwitchError("a node of the conducting network has no path to a start")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column and rows[r][column]:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


# command line

def _print_evaluation(evaluation, outputs):
    circuit = evaluation.circuit
    print(f"vector {evaluation.label} (settled after {evaluation.iterations} iterations)")
    print(f"  {'device':<8}{'type':<6}{'gate':<6}{'gate level':<14}state")
    for device in circuit.devices:
        gate = evaluation.levels[device.gate]
        print(f"  {device.name:<8}{device.kind:<6}{device.gate:<6}{str(gate):<14}{evaluation.states[device.name]}")
    print(f"  {'node':<8}{'value':<7}strength")
    for node in sorted(evaluation.levels):
        level = evaluation.levels[node]
        if level.floating:
            print(f"  {node:<8}{'-':<7}floating")
        else:
            print(f"  {node:<8}{level.value:<7}{level.strength}")
    for ends, devices in evaluation.shorts:
        print(f"  short between {' and '.join(ends)} through {', '.join(devices)}")
    checks = check_outputs(evaluation, outputs)
    for check in checks:
        print(f"  {check.node} = {check.level}, expected {check.expected}: {check.verdict}")
    return all(check.verdict == "full" for check in checks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.switch", description="Switch-level states of a cell netlist")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="subcircuit name when the file holds several")
    parser.add_argument("--inputs", nargs="+", help="input ports, by default every port that is no rail and no output")
    parser.add_argument("--max-iterations", type=int)
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.netlist}")
        circuit = read_netlist(args.netlist, args.cell)
        outputs = [port for port in circuit.ports if port in OUTPUT_FUNCTIONS]
        if not outputs:
            raise MissingNodeError(f"{circuit.name}: no output port X or XN")
        inputs = [name.upper() for name in args.inputs] if args.inputs else [
            port for port in circuit.ports if port not in outputs and port not in (SUPPLY, GROUND)]
        print(f"cell {circuit.name}: {len(circuit.devices)} devices, "
              f"inputs {' '.join(inputs)}, outputs {' '.join(outputs)}")
        full = 0
        vectors = input_vectors(inputs)
        for vector in vectors:
            full += _print_evaluation(evaluate(circuit, vector, max_iterations=args.max_iterations), outputs)
    except SwitchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    names = " and ".join(outputs)
    functions = " and ".join(OUTPUT_FUNCTIONS[node].upper() for node in outputs)
    verb = "give" if len(outputs) > 1 else "gives"
    print(f"{circuit.name}: {names} {verb} {functions} at full strength in {full} of {len(vectors)} vectors")
    return 0 if full == len(vectors) else 1


if __name__ == "__main__":
    sys.exit(main())
