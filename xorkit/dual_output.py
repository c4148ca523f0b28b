"""Dual-output delay against OpenSTA"""

import argparse
import itertools
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from xorkit import ROOT, catalog
from xorkit import characterise as ch

SLEW_INDICES = (1, 6)
TOLERANCE_SHARE = 0.05
TOLERANCE_NS = 0.002


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    side: tuple          # ((input, level), ...)
    edge: str            # input edge
    output: str          # the driven output
    driver: str          # the output it is driven from
    driver_load: float   # pF
    output_load: float   # pF
    slew: float          # ns

    @property
    def key(self):
        side = "".join(f"{name}{level}" for name, level in self.side)
        return (f"{self.cell}:{self.pin}{self.edge[0]}_{side}_s{self.slew * 1000:g}:{self.driver.lower()}"
                f"{self.driver_load * 1000:g}f_{self.output.lower()}{self.output_load * 1000:g}f")

    @property
    def label(self):
        side = " ".join(f"{name}={level}" for name, level in self.side)
        return (f"{self.cell} {self.pin} {self.edge} to {self.output} with {side} at {self.slew * 1000:g} ps slew, "
                f"{self.driver} at {self.driver_load * 1000:g} fF and {self.output} at {self.output_load * 1000:g} fF")


def load_pairs(setup, info, output):
    """(driver load, output load) pairs: the driver light with the output at the grid's
    largest load, the driver at the lower of its max_capacitance and that load with the
    output light, and both light, where the characterised bound is furthest off."""
    driver = info.driven_from[output]
    light, heavy = min(setup.loads), max(setup.loads)
    bound = min(ch.grid_load(setup, info, driver), heavy)
    return [(light, heavy), (bound, light), (light, light)]


def plan_rows(setup, info):
    rows = []
    for output, driver in info.driven_from.items():
        for pin in info.inputs:
            others = [name for name in info.inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                for edge in ("rise", "fall"):
                    for slew in [setup.slews[index] for index in SLEW_INDICES]:
                        for driver_load, output_load in load_pairs(setup, info, output):
                            rows.append(Row(info.name, pin, side, edge, output, driver, driver_load, output_load, slew))
    if not rows:
        raise BenchError(f"{info.name}: no output is driven from another")
    return rows


# OpenSTA

def sta_script(library, info, rows):
    ports = ", ".join(f".{name}({name.lower()})" for name in info.inputs + info.outputs)
    verilog = (f"module top ({', '.join(name.lower() for name in info.inputs + info.outputs)});\n"
               + "".join(f"  input {name.lower()};\n" for name in info.inputs)
               + "".join(f"  output {name.lower()};\n" for name in info.outputs)
               + f"  {info.name} dut ({ports});\nendmodule\n")
    # Under case analysis the default group, which holds the slowest state, would stay
    # enabled beside the state's own group and set the slew at the output.
    lines = [f"read_liberty {library}", "read_verilog top.v", "link_design top", "set sta_cond_default_arcs_enabled 0"]
    for row in rows:
        lines += [f"puts \"@@ row {row.key}\"", f"set_input_transition {row.slew:g} [get_ports {row.pin.lower()}]"]
        lines += [f"set_load {row.driver_load:g} [get_ports {row.driver.lower()}]",
                  f"set_load {row.output_load:g} [get_ports {row.output.lower()}]"]
        # OpenSTA 3.1.0 still sends the slew of a port held by case analysis through its
        # disabled arcs into the output's slew, so a held port gets no transition
        lines += [f"set_input_transition 0 [get_ports {name.lower()}]" for name, _ in row.side]
        lines += [f"set_case_analysis {level} [get_ports {name.lower()}]" for name, level in row.side]
        lines += [f"report_checks -{row.edge}_from [get_ports {row.pin.lower()}] -to [get_ports {row.output.lower()}] "
                  "-unconstrained -format full -fields {slew} -digits 5"]
        lines += [f"unset_case_analysis [get_ports {name.lower()}]" for name, _ in row.side]
    return verilog, "\n".join(lines + ["exit"]) + "\n"


def sta_arrivals(text, rows):
    """{row key: (arrival, slew) in ns at the driven output} from the report."""
    outputs = {row.key: row.output for row in rows}
    arrivals, key = {}, None
    for line in text.splitlines():
        match = re.match(r"@@ row (\S+)$", line)
        if match:
            key = match.group(1)
            if key not in outputs:
                raise BenchError(f"OpenSTA report names an unknown row {key}")
            continue
        match = re.match(r"\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) [\^v] dut/(\w+) ", line)
        if match and key is not None and match.group(4) == outputs[key]:
            if key in arrivals:
                raise BenchError(f"OpenSTA report has two arrivals for {key}")
            arrivals[key] = (float(match.group(3)), float(match.group(1)))
    missing = [row.label for row in rows if row.key not in arrivals]
    if missing:
        raise BenchError(f"OpenSTA report has no arrival for {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return arrivals


def run_sta(folder, library, info, rows):
    folder.mkdir(parents=True, exist_ok=True)
    verilog, script = sta_script(library, info, rows)
    (folder / "top.v").write_text(verilog)
    (folder / "bench.tcl").write_text(script)
    print(f"dual_output: OpenSTA on {folder / 'bench.tcl'}", flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "bench.tcl"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "sta.log").write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout, re.M):
        raise BenchError(f"OpenSTA failed or warned (log {folder / 'sta.log'})")
    return sta_arrivals(result.stdout, rows)


# ngspice

def spice_deck(setup, info, netlist, ports, devices, rows):
    vdd = setup.vdd
    params = {"slew": "1e-10"}
    params.update({f"{pin.lower()}{n}": "0" for pin in info.inputs for n in (0, 1)})
    params.update({f"c_{name.lower()}": "1e-15" for name in info.outputs})
    lines = ch.deck_head(setup, info.name, netlist, ports, "delay to a driven output under unequal loads", params)
    start = ch.EDGE_START_NS * 1e-9
    for pin in info.inputs:
        name = pin.lower()
        lines.append(f"v_{name} {name} 0 pwl(0 '{name}0' {start:g} '{name}0' '{start:g}+slew/0.6' '{name}1')")
    lines += [f"c_{name.lower()} {name.lower()} 0 'c_{name.lower()}'" for name in info.outputs]
    lines += [".control", "set num_threads=1"]
    for k, row in enumerate(rows):
        slew = row.slew
        stop = ch.EDGE_START_NS + slew / 0.6 + ch.SETTLE_NS + ch.SETTLE_NS_PER_PF * max(row.driver_load, row.output_load)
        step = min(slew / 0.6, ch.FASTEST_EDGE_NS) / ch.STEPS_PER_EDGE
        lower, upper = (vdd * setup.pct[f"slew_{end}_threshold_pct_rise"] / 100 for end in ("lower", "upper"))
        levels = dict(row.side)
        for pin in info.inputs:
            if pin == row.pin:
                first, last = (0, vdd) if row.edge == "rise" else (vdd, 0)
            else:
                first = last = levels[pin] * vdd
            lines += [f"alterparam {pin.lower()}0={first:g}", f"alterparam {pin.lower()}1={last:g}"]
        lines += [f"alterparam slew={slew * 1e-9:g}",
                  f"alterparam c_{row.driver.lower()}={row.driver_load * 1e-12:g}",
                  f"alterparam c_{row.output.lower()}={row.output_load * 1e-12:g}", "reset",
                  f"tran {step * 1e-9:g} {stop * 1e-9:g} 0 {stop / ch.WINDOW_STEPS * 1e-9:g}",
                  f"meas tran r{k}_dly trig v({row.pin.lower()}) val={vdd / 2:g} {row.edge}=1 "
                  f"targ v({row.output.lower()}) val={vdd / 2:g} cross=LAST",
                  f"meas tran r{k}_tlo when v({row.output.lower()})={lower:g} cross=LAST",
                  f"meas tran r{k}_thi when v({row.output.lower()})={upper:g} cross=LAST"]
        if k == 0:
            lines += ch.probe_lines(devices)
        lines += ["destroy all", f"echo @@ point {k}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_spice(folder, setup, info, netlist, rows):
    ports, devices = ch.read_ports(netlist, info)
    deck = spice_deck(setup, info, netlist, ports, devices, rows)
    returncode, text, values = ch.run_ngspice(folder, deck, info.name, "driven output", len(rows))
    errors = ch.check_log(info.name, "driven output", folder, returncode, text, devices)
    if errors:
        raise BenchError(f"{info.name}: ngspice reported {'; '.join(errors[:3])} (log {folder}/deck.log)")
    delays = {}
    for k, row in enumerate(rows):
        for probe in ("dly", "tlo", "thi"):
            if f"r{k}_{probe}" not in values:
                raise BenchError(f"{row.label}: the output never crossed its {probe} threshold (log {folder}/deck.log)")
        delays[row.key] = (values[f"r{k}_dly"] * 1e9, abs(values[f"r{k}_thi"] - values[f"r{k}_tlo"]) * 1e9)
    return delays


# comparison

def agrees(table_ns, spice_ns):
    """Within 5% of ngspice or 2 ps."""
    difference = abs(table_ns - spice_ns)
    return difference <= TOLERANCE_NS or difference <= TOLERANCE_SHARE * abs(spice_ns)


@dataclass(frozen=True)
class Result:
    row: Row
    sta: float          # delay in ns
    spice: float
    sta_slew: float     # ns
    spice_slew: float

    @property
    def good(self):
        return agrees(self.sta, self.spice)


def compare(rows, arrivals, delays):
    results = []
    for row in rows:
        if row.key not in arrivals or row.key not in delays:
            raise BenchError(f"{row.label}: no figure from {'OpenSTA' if row.key not in arrivals else 'ngspice'}")
        (sta, sta_slew), (spice, spice_slew) = arrivals[row.key], delays[row.key]
        if spice <= 0 or spice_slew <= 0:
            raise BenchError(f"{row.label}: ngspice delay {spice:g} ns or slew {spice_slew:g} ns is not positive")
        results.append(Result(row, sta, spice, sta_slew, spice_slew))
    return results


def run(cell, corner="typ_1p20V_25C", library=None, netlist=None, folder=None):
    info = catalog.cell(cell)
    setup = ch.prepare(corner)
    library = Path(library or ROOT / "build" / "lib" / f"xorkit_{corner}.lib")
    if not library.is_file():
        raise BenchError(f"no Liberty {library}")
    netlist = Path(netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    folder = Path(folder or ROOT / "build" / "dual_output" / corner / cell)
    rows = plan_rows(setup, info)
    arrivals = run_sta(folder / "sta", library.resolve(), info, rows)
    delays = run_spice(folder / "spice", setup, info, netlist, rows)
    return compare(rows, arrivals, delays)


def report(results):
    lines = [f"{'row':64s} {'OpenSTA ps':>10s} {'ngspice ps':>10s} {'diff':>7s} {'slew ps':>15s}"]
    for result in results:
        lines.append(f"{result.row.key:64s} {result.sta * 1000:10.1f} {result.spice * 1000:10.1f} "
                     f"{(result.sta - result.spice) / result.spice * 100:6.1f}% "
                     f"{result.sta_slew * 1000:7.1f}/{result.spice_slew * 1000:<7.1f}"
                     + ("" if result.good else "  outside 5% and 2 ps"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m xorkit.dual_output", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(ch.CORNERS))
    args = parser.parse_args(argv)
    cells = args.cells or [name for name, info in catalog.CELLS.items() if info.driven_from]
    status = 0
    for cell in cells:
        try:
            results = run(cell, args.corner)
        except (BenchError, ch.CharError) as error:
            print(f"dual_output: {error}")
            return 1
        print(report(results))
        status |= not all(result.good for result in results)
    return status


if __name__ == "__main__":
    sys.exit(main())
