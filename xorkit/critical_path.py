"""Critical-path gate loads

The critical path of a cell is taken as the longest chain of gate stages
from an input pin to an output pin. A stage runs from a node to every node
that a device gated by it touches with its channel, directly or through a
series node (a node that is no port and drives no gate). Rails and input pins
end a stage. In the four 8T XOR-XNOR cells this chain starts at A and runs
through the input inverter (or, in the 2019 Kim circuit, the first stage),
through the pass stage to the first output and through the output inverter
to the second output. That is the path along which "Implementation of a High
Performance XOR-XNOR Circuit" (section III, Table 1) counts its internal load,
and it is one gate longer than any path from B. Where two inputs give chains
of the same length, the input listed first among the ports is taken.

Two counts are made. The internal count takes every gate on the nodes between
the input and the last output. The count with the input stage adds the gates
of the path's own first stage on the input pin (for example P1 and N1 of the
input inverter, but not a pass device that A also drives). The paper's Table 1
figures correspond to the second count.

Gate capacitance is the oxide capacitance over the drawn gate area, W times L
times epsroxo times epsilon0 over toxo, with toxo and epsroxo from the kit's
sg13g2_moslv_parm.lib at mos_tt (toxo 2.2404 nm for sg13_lv_nmos and 1.9704 nm
for sg13_lv_pmos, epsroxo 3.9). That gives 15.41 fF/um2 for NMOS and 17.53 fF/um2
for PMOS. Overlap and fringe capacitance are left out. An ngspice AC run at
1 MHz on 10 um by 10 um devices in strong inversion (mos_tt) gave 12.7 fF/um2
for NMOS and 12.2 fF/um2 for PMOS, lower because of poly depletion and the
inversion-layer capacitance, so the figures here are an upper bound of the
intrinsic gate load and a lower bound once overlap is added.
"""

import argparse
import sys
from dataclasses import dataclass

from xorkit.switch import GROUND, OUTPUT_FUNCTIONS, SUPPLY, MissingNodeError, SwitchError, read_netlist

EPSILON_0 = 8.8541878128e-12
EPSROXO = 3.9
TOXO = {"nmos": 2.2404e-9, "pmos": 1.9704e-9}
COX_FF_PER_UM2 = {kind: EPSILON_0 * EPSROXO / thickness * 1e3 for kind, thickness in TOXO.items()}
PAPER_TABLE = {
    "xk_xorxnor2_kim22_1": (2, 3),
    "xk_xorxnor2_kk14_1": (3, 2),
    "xk_xorxnor2_kn17_1": (3, 2),
    "xk_xorxnor2_kim19_1": (3, 3),
}


class CriticalPathError(SwitchError):
    """A path that cannot be found or does not follow the netlist."""


def gate_capacitance(device):
    """Oxide capacitance of one device's gate in fF."""
    width = device.param("w") * 1e6
    length = device.param("l") * 1e6
    multiplier = 1.0
    for key, _ in device.params:
        if key == "m":
            multiplier = device.param("m")
    return width * length * multiplier * COX_FF_PER_UM2[device.kind]


def _roles(circuit, inputs=None, outputs=None):
    rails = {SUPPLY, GROUND}
    circuit.require_ports(rails)
    outputs = list(outputs) if outputs else [port for port in circuit.ports if port in OUTPUT_FUNCTIONS]
    if not outputs:
        raise MissingNodeError(f"{circuit.name}: no output port X or XN")
    circuit.require_ports(outputs)
    inputs = list(inputs) if inputs else [port for port in circuit.ports if port not in rails and port not in outputs]
    circuit.require_ports(inputs)
    return rails, inputs, outputs


def _series_nodes(circuit):
    driven = {device.gate for device in circuit.devices}
    return {node for node in circuit.nodes if node not in circuit.ports and node not in driven}


def _reach(circuit, device, ends):
    """Nodes that device's channel touches, looking through series nodes."""
    series = _series_nodes(circuit)
    found = set()
    seen = set()
    stack = list(device.channel)
    while stack:
        node = stack.pop()
        if node in seen or node in ends:
            continue
        seen.add(node)
        if node not in series:
            found.add(node)
            continue
        for other in circuit.devices:
            if node in other.channel:
                stack.extend(other.channel)
    return found


def stage_edges(circuit, inputs=None, outputs=None):
    """Return {node: set of nodes one gate stage further}."""
    rails, inputs, _ = _roles(circuit, inputs, outputs)
    edges = {}
    for device in circuit.devices:
        edges.setdefault(device.gate, set()).update(_reach(circuit, device, rails | set(inputs)))
    return edges


def longest_path(circuit, inputs=None, outputs=None):
    """The longest chain of gate stages from an input pin to an output pin."""
    _, inputs, outputs = _roles(circuit, inputs, outputs)
    edges = stage_edges(circuit, inputs, outputs)
    best = []
    for start in inputs:
        chains = []
        stack = [(start,)]
        while stack:
            chain = stack.pop()
            if chain[-1] in outputs and len(chain) > 1:
                chains.append(chain)
            for node in sorted(edges.get(chain[-1], ())):
                if node not in chain:
                    stack.append(chain + (node,))
        if not chains:
            continue
        length = max(len(chain) for chain in chains)
        longest = sorted(chain for chain in chains if len(chain) == length)
        if len(longest) > 1:
            listed = "; ".join(" > ".join(chain) for chain in longest)
            raise CriticalPathError(f"{circuit.name}: several longest paths from {start} ({listed}), name one")
        if len(longest[0]) > len(best):
            best = list(longest[0])
    if not best:
        raise CriticalPathError(f"{circuit.name}: no chain of gate stages from an input to an output")
    return best


@dataclass(frozen=True)
class PathLoad:
    cell: str
    path: tuple
    internal: tuple
    input_stage: tuple

    @staticmethod
    def _count(devices):
        return (sum(device.kind == "pmos" for device in devices), sum(device.kind == "nmos" for device in devices))

    @property
    def internal_devices(self):
        return [device for _, devices in self.internal for device in devices]

    @property
    def internal_count(self):
        return self._count(self.internal_devices)

    @property
    def full_count(self):
        return self._count(self.internal_devices + list(self.input_stage))

    @property
    def internal_ff(self):
        return sum(gate_capacitance(device) for device in self.internal_devices)

    @property
    def full_ff(self):
        return self.internal_ff + sum(gate_capacitance(device) for device in self.input_stage)


def count_loads(circuit, path=None):
    """Gate loads on the critical path's internal nodes and on its first stage."""
    path = tuple(node.upper() for node in path) if path else tuple(longest_path(circuit))
    if len(path) < 2:
        raise CriticalPathError(f"{circuit.name}: a path needs an input and at least one more node")
    circuit.require_nodes(path)
    rails, inputs, _ = _roles(circuit)

    # check every step is a gate stage
    for here, there in zip(path, path[1:]):
        if not any(there in _reach(circuit, device, rails | set(inputs)) for device in circuit.gate_loads(here)):
            raise CriticalPathError(f"{circuit.name}: no device gated by {here} drives {there}")

    internal = tuple((node, tuple(circuit.gate_loads(node))) for node in path[1:-1])
    first = tuple(device for device in circuit.gate_loads(path[0])
                  if path[1] in _reach(circuit, device, rails | set(inputs)))
    return PathLoad(circuit.name, path, internal, first)


def _terms(count):
    return f"{count[0]}Cgp+{count[1]}Cgn"


def table_rows(loads):
    rows = []
    for load in loads:
        paper = PAPER_TABLE.get(load.cell)
        rows.append([
            load.cell,
            " > ".join(load.path),
            ", ".join(f"{node} ({' '.join(device.name for device in devices) or 'none'})"
                      for node, devices in load.internal),
            _terms(load.internal_count),
            f"{load.internal_ff:.2f}",
            ", ".join(device.name for device in load.input_stage),
            _terms(load.full_count),
            f"{load.full_ff:.2f}",
            _terms(paper) if paper else "",
        ])
    return rows


HEADERS = ["Cell", "Path", "Gates on internal nodes", "Internal", "Internal fF", "First stage",
           "With first stage", "With first stage fF", "Table 1"]


def format_rst(rows, headers=None):
    headers = headers or HEADERS
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(header.ljust(width) for header, width in zip(headers, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def extracted_capacitance(path, node, cell=None):
    """Sum of the capacitors on a node of an extracted netlist, in fF (names compared
    without case, since extraction writes internal nets in lower case). With a cell, only
    the capacitors inside that .subckt count."""
    from pathlib import Path

    from xorkit.switch import _logical_lines, parse_value

    path = Path(path)
    if not path.is_file():
        raise CriticalPathError(f"{path}: no extracted netlist")
    total, seen = 0.0, False
    key = node.lower()
    inside = cell is None
    for number, line in _logical_lines(path.read_text(), str(path)):
        fields = line.split()
        if cell is not None and fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if cell is not None and fields and fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not fields or fields[0][0].upper() != "C" or fields[0].startswith("."):
            if any(field.lower() == key for field in fields[1:5]):
                seen = True
            continue
        if len(fields) < 4:
            raise CriticalPathError(f"{path}:{number}: capacitor without a value: {line!r}")
        if key in (fields[1].lower(), fields[2].lower()):
            try:
                total += parse_value(fields[3]) * 1e15
            except ValueError as error:
                raise CriticalPathError(f"{path}:{number}: {error}") from error
            seen = True
    if not seen:
        raise CriticalPathError(f"{path}: no net {node}")
    return total


NODE_HEADERS = ["Cell", "Node", "Gates", "Gate fF", "Extracted wiring fF"]


def node_rows(load, extracted):
    """Gate load and extracted wiring capacitance of each node of the path but the last."""
    rows = []
    nodes = [(load.path[0], load.input_stage)] + list(load.internal)
    for node, devices in nodes:
        rows.append([load.cell, node, " ".join(device.name for device in devices),
                     f"{sum(gate_capacitance(device) for device in devices):.2f}",
                     f"{extracted_capacitance(extracted, node, load.cell):.2f}"])
    return rows


def node_figures(rows, prefix):
    """The node table as figures for a sign-off bench."""
    lines = []
    for _, node, _, gate_ff, wiring_ff in rows:
        lines.append(f"{prefix}_{node.lower()}_gate_ff = {gate_ff}")
        lines.append(f"{prefix}_{node.lower()}_wiring_ff = {wiring_ff}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.critical_path",
                                     description="Gate loads on the critical path of cell netlists")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--path", nargs="+", help="path to count instead of the longest chain (one netlist only)")
    parser.add_argument("--extracted", help="extracted netlist of the one cell, for its node capacitance")
    parser.add_argument("--figures", metavar="PREFIX", help="print the node table as 'name = number' figures")
    args = parser.parse_args(argv)
    if (args.path or args.extracted) and len(args.netlists) > 1:
        parser.error("--path and --extracted need exactly one netlist")

    loads = []
    try:
        for netlist in args.netlists:
            print(f"counting {netlist}", file=sys.stderr)
            loads.append(count_loads(read_netlist(netlist), args.path))
    except SwitchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"Cox {COX_FF_PER_UM2['nmos']:.2f} fF/um2 (NMOS), {COX_FF_PER_UM2['pmos']:.2f} fF/um2 (PMOS)", file=sys.stderr)
    if args.extracted:
        try:
            rows = node_rows(loads[0], args.extracted)
            print("\n".join(node_figures(rows, args.figures)) if args.figures else format_rst(rows, NODE_HEADERS))
        except SwitchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        return 0
    print(format_rst(table_rows(loads)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
