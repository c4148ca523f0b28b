"""Toggle-rate search"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

LOW_GHZ = 0.1
HIGH_GHZ = 20.0
STEPS = 8

# The first periods still carry the DC start, which can reach both levels at any rate,
# so only the last two of the run are judged.
PERIODS = 8
JUDGED_PERIODS = 2
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
FANOUT = 4
BUFFER = "sg13g2_buf_2"
INPUTS = ("A", "B")
SUPPLIES = ("VDD", "VSS")

# stimulus and step
EDGE_PS = 10.0

# The step is held to a hundredth of the period, because at a fiftieth the peaks of
# xk_xor2_1 came out 6 mV low and its rates one bisection step low.
POINTS_PER_PERIOD = 100

# load-state run
LOAD_EDGE_NS = 0.1
LOAD_RISE_NS = 0.2
LOAD_FALL_NS = 2.2
LOAD_STOP_NS = 4.2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?=\s|$)", re.I)
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                       r"unable to open|undefined parameter|unknown subckt|could not find|failed!", re.I)
PRINT_LOCK = threading.Lock()


class ToggleError(RuntimeError):
    pass


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


@dataclass(frozen=True)
class Case:
    toggled: str
    held: str
    level: int

    @property
    def name(self):
        return f"{self.toggled.lower()}_{self.held.lower()}{self.level}"

    @property
    def words(self):
        return f"{self.toggled} toggling with {self.held} at {self.level}"


CASES = tuple(Case(toggled, held, level) for toggled, held in (("A", "B"), ("B", "A")) for level in (0, 1))


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port.upper() not in (*INPUTS, *SUPPLIES))


@dataclass(frozen=True)
class Result:
    bound: int              # -1 below LOW_GHZ, 0 found, 1 above HIGH_GHZ
    ghz: float = None       # highest rate that passed
    failed_ghz: float = None

    @property
    def words(self):
        if self.bound < 0:
            return f"below {LOW_GHZ:g} GHz"
        if self.bound > 0:
            return f"above {HIGH_GHZ:g} GHz"
        return f"{self.ghz:.4g} GHz (fails at {self.failed_ghz:.4g} GHz)"


# search

def search(passes, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS):
    """Highest rate in GHz at which passes(rate) holds, by bounds and then log bisection."""
    low_passes, high_passes = passes(low), passes(high)
    if low_passes and high_passes:
        return Result(1)
    if not low_passes and not high_passes:
        return Result(-1)
    if high_passes:
        raise ToggleError(f"the output passes at {high:g} GHz and fails at {low:g} GHz")
    passed, failed = low, high
    for _ in range(steps):
        middle = math.sqrt(passed * failed)
        if passes(middle):
            passed = middle
        else:
            failed = middle
    return Result(0, passed, failed)


def judge(levels, output, vdd):
    """Whether the output reaches both levels in each of the judged periods."""
    periods = levels[output]
    if len(periods) < PERIODS:
        raise ToggleError(f"{output}: {len(periods)} periods measured, {PERIODS} needed")
    return all(high >= HIGH_SHARE * vdd and low <= LOW_SHARE * vdd for low, high in periods[-JUDGED_PERIODS:])


# netlist

def read_cell(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not found:
        raise ToggleError(f"{netlist}: no subcircuit {name}")
    ports = tuple(word for word in found.group(1).split() if "=" not in word)
    upper = [port.upper() for port in ports]
    missing = [port for port in (*INPUTS, *SUPPLIES) if port not in upper]
    if missing:
        raise ToggleError(f"{name} has no port {', '.join(missing)}")
    cell = Cell(name, ports)
    if not cell.outputs:
        raise ToggleError(f"{name} has no output")
    if not re.search(rf"(?im)^\s*\.subckt\s+{BUFFER}\s", text):
        raise ToggleError(f"{netlist}: no subcircuit {BUFFER}")
    return cell


def node(port):
    upper = port.upper()
    if upper == "VDD":
        return "vdd"
    if upper == "VSS":
        return "0"
    return port.lower() if upper in INPUTS else f"out_{port.lower()}"


def instance(label, cell, nodes):
    return f"x{label} " + " ".join(nodes.get(port.upper(), f"{label}_{port.lower()}") for port in cell.ports) + f" {cell.name}"


def load_copies(cell, driven, side, label):
    return [instance(f"{label}{k}", cell, {"A": driven, "B": side, "VDD": "vdd", "VSS": "0"})
            for k in range(1, FANOUT + 1)]


# decks

def seconds(value):
    return f"{value:.6e}"


def step_deck(cell, case, ghz, side, header, netlist):
    period = 1e-9 / ghz
    edge = EDGE_PS * 1e-12
    stop = PERIODS * period
    lines = [f"* xorkit.toggle: {cell.name}, {case.words}, {ghz:.6g} GHz",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}",
             "vbuf vbuf 0 {vdd}",
             "vside side 0 " + ("{vdd}" if side else "0"),
             f"vin_{case.toggled.lower()} in_{case.toggled.lower()} 0 pulse(0 {{vdd}} 0 {seconds(edge)} {seconds(edge)} "
             f"{seconds(period / 2 - edge)} {seconds(period)})",
             f"vin_{case.held.lower()} in_{case.held.lower()} 0 " + ("{vdd}" if case.level else "0")]

    # drivers on their own supply
    lines += [f"xbuf_{port.lower()} {port.lower()} in_{port.lower()} vbuf 0 {BUFFER}" for port in INPUTS]
    lines.append(instance("dut", cell, {port.upper(): node(port) for port in cell.ports}))

    # FO4 on each output
    for output in cell.outputs:
        lines += load_copies(cell, node(output), "side", f"load_{output.lower()}")

    lines += [".control", "set num_threads=1",
              f"tran {seconds(period / POINTS_PER_PERIOD)} {seconds(stop)} 0 {seconds(period / POINTS_PER_PERIOD)}",
              f"meas tran vdd_level avg v(vdd) from=0 to={seconds(stop)}"]
    for output in cell.outputs:
        for k in range(PERIODS):
            window = f"from={seconds(k * period)} to={seconds((k + 1) * period)}"
            lines += [f"meas tran {output.lower()}_min{k} min v({node(output)}) {window}",
                      f"meas tran {output.lower()}_max{k} max v({node(output)}) {window}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(cell, header, netlist):
    def ramp(up, down):
        return (f"pwl(0 0 {up}n 0 {up + LOAD_EDGE_NS:.4g}n {{vdd}} {down}n {{vdd}} "
                f"{down + LOAD_EDGE_NS:.4g}n 0)")

    lines = [f"* xorkit.toggle: {cell.name}, FO4 load charge at each side state",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}",
             "vside1 side1 0 {vdd}",
             "vside0 side0 0 0"]
    for side in (0, 1):
        lines.append(f"vdrive{side} drive{side} 0 {ramp(LOAD_RISE_NS, LOAD_FALL_NS)}")
        lines += load_copies(cell, f"drive{side}", f"side{side}", f"load{side}_")
    middle = (LOAD_RISE_NS + LOAD_FALL_NS) / 2
    lines += [".control", "set num_threads=1", f"tran 1p {LOAD_STOP_NS}n", "meas tran vdd_level avg v(vdd)"]
    for side in (0, 1):
        lines += [f"meas tran rise{side} integ i(vdrive{side}) from=0 to={middle:.4g}n",
                  f"meas tran fall{side} integ i(vdrive{side}) from={middle:.4g}n to={LOAD_STOP_NS}n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

def read_values(text, wanted):
    """The wanted 'name = number' values of an ngspice log; anything missing or not finite fails."""
    errors = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise ToggleError("ngspice reported " + "; ".join(errors[:3]))
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ToggleError(f"ngspice printed no value for {', '.join(missing[:4])}")
    broken = [name for name in wanted if not math.isfinite(values[name])]
    if broken:
        raise ToggleError(f"ngspice printed no finite value for {', '.join(broken[:4])}")
    return {name: values[name] for name in wanted}


def run_ngspice(folder, deck):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # outside signoff, take the kit's start-up file
    if "SPICE_USERINIT_DIR" not in env and os.environ.get("PDK_ROOT"):
        spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if spiceinit.is_file():
            shutil.copy(spiceinit, folder / ".spiceinit")
            env["PDK"] = "ihp-sg13g2"
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "deck.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ToggleError(f"ngspice exited with {done.returncode} (log {folder}/deck.log)")
    return done.stdout


def period_levels(values, cell):
    levels = {output: [(values[f"{output.lower()}_min{k}"], values[f"{output.lower()}_max{k}"]) for k in range(PERIODS)]
              for output in cell.outputs}
    return levels, values["vdd_level"]


def step_names(cell):
    return ["vdd_level"] + [f"{output.lower()}_{kind}{k}" for output in cell.outputs
                            for k in range(PERIODS) for kind in ("min", "max")]


class Bench:
    """Runs the steps of one cell. A step that several searches ask for runs once, and the
    searches' threads only wait, so at most jobs ngspice runs go at a time."""

    def __init__(self, cell, header, netlist, folder, jobs, prefix, side=None):
        self.cell, self.header, self.netlist = cell, header, netlist
        self.folder, self.prefix = Path(folder), prefix
        self.slots = threading.Semaphore(max(1, jobs))
        self.lock = threading.Lock()
        self.steps = {}
        self.fixed_side = side
        self.side = side or 0

    def load_side(self):
        with self.slots:
            text = run_ngspice(self.folder / "load", load_deck(self.cell, self.header, self.netlist))
        try:
            values = read_values(text, ["vdd_level", "rise0", "fall0", "rise1", "fall1"])
        except ToggleError as error:
            raise ToggleError(f"{self.cell.name} load run: {error} (log {self.folder}/load/deck.log)") from None
        vdd = values["vdd_level"]
        farads = {side: (values[f"fall{side}"] - values[f"rise{side}"]) / (2 * vdd) for side in (0, 1)}
        if self.fixed_side is None:
            self.side = 1 if farads[1] > farads[0] else 0
        return farads

    def levels(self, case, ghz):
        key = (case, ghz)
        with self.lock:
            future = self.steps.get(key)
            owner = future is None
            if owner:
                future = self.steps[key] = Future()
        if owner:
            try:
                future.set_result(self.simulate(case, ghz))
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def simulate(self, case, ghz):
        folder = self.folder / f"{case.name}_{ghz:.6g}ghz"
        with self.slots:
            text = run_ngspice(folder, step_deck(self.cell, case, ghz, self.side, self.header, self.netlist))
        try:
            values = read_values(text, step_names(self.cell))
        except ToggleError as error:
            raise ToggleError(f"{self.cell.name} {case.name} at {ghz:.6g} GHz: {error} (log {folder}/deck.log)") from None
        levels, vdd = period_levels(values, self.cell)
        report = ", ".join(f"{output} {levels[output][-1][0]:.3f} to {levels[output][-1][1]:.3f} V "
                           + ("passes" if judge(levels, output, vdd) else "fails") for output in self.cell.outputs)
        say(f"{self.prefix} {case.name} at {ghz:.4g} GHz: {report}")
        return levels, vdd

    def search(self, case, output):
        def passes(ghz):
            levels, vdd = self.levels(case, ghz)
            return judge(levels, output, vdd)

        return search(passes)


# report

def figure_name(prefix, output, case):
    return f"{prefix}_{output.lower()}_{case.name}"


def run(cell_name, header, netlist, folder, jobs, prefix, side=None):
    """Every search of a cell; returns the figure lines and the verdicts in words."""
    cell = read_cell(netlist, cell_name)
    bench = Bench(cell, header, netlist, folder, jobs, prefix, side)
    say(f"{prefix}: {cell.name}, outputs {' '.join(cell.outputs)}, {len(CASES)} stimuli, {jobs} workers")

    # load copies' side state
    farads = bench.load_side()
    say(f"{prefix}: FO4 load of {farads[0] * 1e15:.2f} fF with the side input at 0 and "
        f"{farads[1] * 1e15:.2f} fF at 1; the loads hold it at {bench.side}" + " as told" * (side is not None))

    # searches side by side
    pairs = [(case, output) for case in CASES for output in cell.outputs]
    with ThreadPoolExecutor(len(pairs)) as pool:
        futures = {pair: pool.submit(bench.search, *pair) for pair in pairs}
    errors = [future.exception() for future in futures.values() if future.exception()]
    if errors:
        raise errors[0]

    lines = [f"{prefix}_load_b0_ff = {farads[0] * 1e15:.4g}",
             f"{prefix}_load_b1_ff = {farads[1] * 1e15:.4g}",
             f"{prefix}_load_side = {bench.side}"]
    words = []
    for (case, output), future in futures.items():
        result = future.result()
        name = figure_name(prefix, output, case)
        if result.bound == 0:
            lines.append(f"{name}_ghz = {result.ghz:.4g}")
        lines.append(f"{name}_bound = {result.bound}")
        words.append(f"{prefix} {output}, {case.words}: {result.words}")
    return lines, words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m xorkit.toggle", description="Toggle-rate search of one cell at FO4")
    parser.add_argument("cell")
    parser.add_argument("--prefix", help="start of the figure names (default: the cell's name)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help=f"the cell and {BUFFER} (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs side by side")
    parser.add_argument("--side", type=int, choices=(0, 1), help="load copies' B state (default: the one that draws more charge)")
    args = parser.parse_args(argv)
    missing = [name for name in ("header", "netlist", "dir") if not getattr(args, name)]
    if missing:
        parser.error(f"give --{', --'.join(missing)}, or run under signoff")
    try:
        lines, words = run(args.cell, args.header, args.netlist, Path(args.dir) / "toggle", args.jobs,
                           args.prefix or args.cell, args.side)
    except ToggleError as error:
        print(f"toggle failed: {error}", file=sys.stderr, flush=True)
        return 1
    for line in words:
        say(line)
    for line in lines:
        say(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
