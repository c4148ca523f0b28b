"""Characteriser and Liberty writer tests"""

import os
import re
import shutil
import subprocess

import pytest

from xorkit import ROOT, catalog, liberty
from xorkit import characterise as ch

CASES = ROOT / "tests" / "cases"
CORNER = "typ_1p20V_25C"
VDD = 1.2
SLEWS = [0.0186, 0.3294]
LOADS = [0.001, 0.021, 0.3]
EXTRA_PF = 0.02   # LOADS[1] - LOADS[0]


def simulate(folder, text):
    """Run a second-method deck of its own; returns the values it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ch.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    assert "PSP103" in result.stdout or "showmod" not in text
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*([@a-z][\w.\[\]@()]*)\s*=\s*(\S+)", line, re.I)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def head(netlist, title):
    return [f"* {title}", ".lib cornerMOSlv.lib mos_tt", f".include {netlist}", ".temp 25",
            "xdut a y vdd vss xk_inv_4", "vvdd vdd 0 1.2", "vvss vss 0 0"]


def table(group, kind):
    values = group.find(kind).value("values")
    return [[float(x) for x in liberty.unquote(row).split(",")] for row in values]


@pytest.fixture(scope="module")
def netlist():
    print("extracting xk_inv_4")
    return ch.extract("xk_inv_4")


@pytest.fixture(scope="module")
def written(netlist, tmp_path_factory):
    """xk_inv_4 and xk_fill_1 on a small grid, written as Liberty."""
    runs_dir = tmp_path_factory.mktemp("char")
    setup = ch.prepare(CORNER, SLEWS, LOADS)
    netlists = {"xk_inv_4": netlist, "xk_fill_1": ch.extract("xk_fill_1")}
    runs = ch.characterise(["xk_inv_4", "xk_fill_1"], setup, jobs=2, run_root=runs_dir, netlists=netlists)
    assert not any(run.error for run in runs.values())
    path = runs_dir / "xorkit.lib"
    liberty.write(ch.build_library(setup, list(runs.values())), path)
    return path


@pytest.fixture(scope="module")
def lib(written):
    return liberty.parse(written.read_text())[0].find("cell", "xk_inv_4")


# second methods

def test_delay_against_rc_estimate(lib, netlist, tmp_path):
    # R is VDD/2 over the mean drain current of the extracted cell at VDS = VDD and VDD/2
    # with the gate at the rail, so that t50 = R * C for a step; C is the grid's load
    lines = head(netlist, "xk_inv_4 drive currents")
    lines += [".param la=1.2 ly=1.2", "va a 0 'la'", "vy y 0 'ly'", ".control", "set num_threads=1"]
    for k, (a, y) in enumerate([(1.2, 1.2), (1.2, 0.6), (0, 0), (0, 0.6)]):
        lines += [f"alterparam la={a}", f"alterparam ly={y}", "reset", "op", f"let i{k} = abs(i(vy))", f"print i{k}"]
    values = simulate(tmp_path, "\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    r_fall = (VDD / 2) / ((values["i0"] + values["i1"]) / 2)
    r_rise = (VDD / 2) / ((values["i2"] + values["i3"]) / 2)
    timing = lib.find("pin", "Y").find("timing")
    for kind, r in (("cell_fall", r_fall), ("cell_rise", r_rise)):
        delays = table(timing, kind)[0]
        estimate = r * LOADS[2] * 1e-12 * 1e9
        slope = r * (LOADS[2] - LOADS[0]) * 1e-12 * 1e9
        print(f"{kind}: R = {r:.1f} ohm, at 0.3 pF {delays[2]:.4f} ns against R*C {estimate:.4f} ns, "
              f"0.001 to 0.3 pF {delays[2] - delays[0]:.4f} ns against R*dC {slope:.4f} ns")
        assert delays[2] == pytest.approx(estimate, rel=0.15)
        # the slope leaves out the intrinsic delay, so it is tight enough to tell rise from fall
        assert delays[2] - delays[0] == pytest.approx(slope, rel=0.03)
    assert abs(r_rise - r_fall) / r_fall > 0.04


def test_capacitance_against_slow_ramp(lib, netlist, tmp_path):
    ramp = 20e-9
    lines = head(netlist, "xk_inv_4 input charge") + [
        ".param v0=0 v1=1.2", f"va a 0 pwl(0 'v0' 1n 'v0' {1e-9 + ramp:g} 'v1')", "cy y 0 1f",
        ".control", "set num_threads=1"]
    for edge, (v0, v1) in (("rise", (0, 1.2)), ("fall", (1.2, 0))):
        lines += [f"alterparam v0={v0}", f"alterparam v1={v1}", "reset", f"tran 10p {2e-9 + ramp:g} 0 10p",
                  f"meas tran {edge}_q integ i(va) from=0 to={2e-9 + ramp:g}",
                  f"meas tran {edge}_i0 find i(va) at=0.5n", f"meas tran {edge}_i1 find i(va) at={1.5e-9 + ramp:g}"]
    values = simulate(tmp_path, "\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    pin = lib.find("pin", "A")
    for edge, sign in (("rise", 1), ("fall", -1)):
        static = (values[f"{edge}_i0"] + values[f"{edge}_i1"]) / 2 * (2e-9 + ramp)
        slow = sign * (-values[f"{edge}_q"] + static) / VDD * 1e12
        table_value = float(pin.value(f"{edge}_capacitance"))
        print(f"{edge}_capacitance {table_value:.5f} pF, slow ramp charge over swing {slow:.5f} pF")
        assert table_value == pytest.approx(slow, rel=0.03)


def energy_with(netlist, folder, line):
    """Energy tables of xk_inv_4 at the first grid point, with one more line in the netlist."""
    variant = folder / "xk_inv_4.spice"
    folder.mkdir()
    variant.write_text(netlist.read_text().replace(".ends", f"{line}\n.ends", 1))
    setup = ch.prepare(CORNER, SLEWS[:1], LOADS[:1])
    runs = ch.characterise(["xk_inv_4"], setup, jobs=1, run_root=folder / "runs", netlists={"xk_inv_4": variant})
    assert runs["xk_inv_4"].error is None, runs["xk_inv_4"].error
    energy = list(runs["xk_inv_4"].arcs.values())[0]["tables"]["energy"]
    return {edge: energy[edge][0][0] for edge in ("rise", "fall")}


def test_energy_against_known_load(lib, netlist, tmp_path):
    power = lib.find("pin", "Y").find("internal_power")
    cv2 = EXTRA_PF * VDD ** 2
    none = {edge: table(power, f"{edge}_power")[0][0] for edge in ("rise", "fall")}
    as_load = {edge: table(power, f"{edge}_power")[0][1] for edge in ("rise", "fall")}

    # the load's own capacitor counted inside the cell: C V^2 / 2 more on each edge
    grounded = energy_with(netlist, tmp_path / "ground", f"Cknown Y 0 {EXTRA_PF}p")
    for edge in ("rise", "fall"):
        print(f"{edge}_power: {EXTRA_PF} pF inside {grounded[edge]:.5f} pJ, as load {as_load[edge]:.5f} pJ, "
              f"C V^2 / 2 = {cv2 / 2:.5f} pJ")
        assert grounded[edge] - as_load[edge] == pytest.approx(cv2 / 2, rel=0.02)

    # a capacitor to VSS charges from VDD and returns its charge through VSS on the rising
    # edge, so in the kit's split all of its C V^2 falls on rise_power
    to_vss = energy_with(netlist, tmp_path / "vss", f"Cknown Y VSS {EXTRA_PF}p")
    print(f"{EXTRA_PF} pF from Y to VSS adds {to_vss['rise'] - none['rise']:.5f} pJ to rise_power and "
          f"{to_vss['fall'] - none['fall']:.5f} pJ to fall_power; C V^2 = {cv2:.5f} pJ")
    assert to_vss["rise"] - none["rise"] == pytest.approx(cv2, rel=0.06)
    assert abs(to_vss["fall"] - none["fall"]) < 0.06 * cv2


def test_leakage_against_device_currents(lib, netlist, tmp_path):
    # a 0 V source on every device terminal gives each device's power, V times I, in a DC
    # operating point; the model's own terminal currents are unusable because PSP reorders
    # source and drain by potential
    metered, devices = [], []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X" and fields[5] in ch.MOS_MODELS:
            name = fields[0].lower()
            inner = [f"{name}_{t}" for t in "dgsb"]
            metered += [f"v{node} {outer} {node} 0" for outer, node in zip(fields[1:5], inner)]
            metered.append(" ".join([fields[0], *inner, *fields[5:]]))
            devices.append((name, [n.lower() for n in fields[1:5]], fields[5]))
        elif not (fields and fields[0][0] == "C"):
            metered.append(line)
    copy = tmp_path / "metered.spice"
    copy.write_text("\n".join(metered) + "\n")
    leaks = {liberty.unquote(g.value("when")): float(g.value("value"))
             for g in lib.items if isinstance(g, liberty.Group) and g.kind == "leakage_power"}
    for state, level in (("!A", 0), ("A", 1.2)):
        lines = head(copy, f"xk_inv_4 device currents at {state}")
        lines += [f"va a 0 {level}", ".control", "set num_threads=1", "op"]
        for name, _, _ in devices:
            lines += [f"print i(v.xdut.v{name}_{t})" for t in "dgsb"]
        lines += [f"print v({n})" for n in ("a", "y", "vdd", "vss")] + ["quit", ".endc", ".end"]
        values = simulate(tmp_path / state.replace("!", "not_"), "\n".join(lines) + "\n")
        total, off = 0.0, 0.0
        for name, nodes, model in devices:
            volts = [values[f"v({n})"] for n in nodes]
            currents = [values[f"i(v.xdut.v{name}_{t})"] for t in "dgsb"]
            total += sum(v * i for v, i in zip(volts, currents))
            if (volts[1] > VDD / 2) != model.endswith("nmos"):
                off += abs(currents[0])
        print(f"leakage {state}: table {leaks[state]:.2f} pW, device power sum {total * 1e12:.2f} pW "
              f"(VDD times the off devices' drain currents alone {VDD * off * 1e12:.2f} pW)")
        assert leaks[state] == pytest.approx(total * 1e12, rel=0.02)


# failures

def run_one(tmp_path, netlist, slews=SLEWS[:1], loads=LOADS[:1]):
    setup = ch.prepare(CORNER, slews, loads)
    runs = ch.characterise(["xk_inv_4"], setup, jobs=1, run_root=tmp_path, netlists={"xk_inv_4": netlist})
    return runs["xk_inv_4"].error


def test_failed_measurement_names_the_point(tmp_path):
    error = run_one(tmp_path, CASES / "char_stuck_inv.spice")
    print(error)
    assert error and "xk_inv_4 A->Y" in error and "slew 0.0186 ns, load 0.001 pF" in error
    assert "measurement" in error


def test_slow_output_gets_a_longer_window(tmp_path):
    error = run_one(tmp_path, CASES / "char_slow_inv.spice", SLEWS[1:], LOADS[2:])
    tries = (tmp_path / "xk_inv_4" / "A_Y" / "deck.log").read_text().count("@@ try")
    print(f"{tries} transients for 2 edges")
    assert error is None and tries > 2


def test_unsettled_output_fails(tmp_path):
    error = run_one(tmp_path, CASES / "char_unsettled_inv.spice", SLEWS[1:], LOADS[2:])
    print(error)
    assert error and "slew 0.3294 ns, load 0.3 pF" in error and "not settled" in error


@pytest.mark.parametrize("case", ["char_truncated_inv.spice", "char_bad_model_inv.spice"])
def test_garbled_netlist_fails(tmp_path, case):
    error = run_one(tmp_path, CASES / case)
    print(error)
    assert error and "xk_inv_4" in error


def test_failed_model_load_fails(tmp_path, netlist, monkeypatch):
    kit = ch.kit_root()
    fake = tmp_path / "kit" / "ihp-sg13g2"
    (fake / "libs.tech" / "ngspice").mkdir(parents=True)
    (fake / "libs.ref").symlink_to(kit / "libs.ref")
    init = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (fake / "libs.tech/ngspice/.spiceinit").write_text(
        "\n".join(line for line in init.splitlines() if not line.startswith("osdi")).replace("$PDK_ROOT/$PDK", str(kit)))
    monkeypatch.setattr(ch, "kit_root", lambda: fake)
    error = run_one(tmp_path / "runs", netlist)
    print(error)
    assert error and "xk_inv_4" in error


# arcs and tables

def test_xor_arcs_split_by_side_state():
    info = catalog.CellInfo("xor_probe", ["A", "B"], ["X", "XN"], {"X": "A ^ B", "XN": "~(A ^ B)"})
    groups = ch.plan_arcs(info)
    found = {(g.pin, g.output): [(a.when, a.sense, a.toggles) for a in g.arcs] for g in groups}
    print(found)
    assert found[("A", "X")] == [("!B", "positive_unate", 2), ("B", "negative_unate", 2)]
    assert found[("B", "XN")] == [("!A", "negative_unate", 2), ("A", "positive_unate", 2)]
    assert all(g.split for g in groups)
    inverter = ch.plan_arcs(catalog.cell("xk_inv_4"))
    assert [(g.pin, g.output, g.split, [(a.when, a.sense) for a in g.arcs]) for g in inverter] == \
        [("A", "Y", False, [("", "negative_unate")])]
    assert ch.liberty_function(ch.parse_function("~(A ^ B)")) == "!(A^B)"
    assert ch.liberty_function(ch.parse_function("A & B | C")) == "(A&B)|C"


def test_dual_output_cell_in_opensta(tmp_path):
    info = catalog.CellInfo("char_xorxnor2", ["A", "B"], ["X", "XN"], {"X": "A ^ B", "XN": "~(A ^ B)"})
    setup = ch.prepare(CORNER, SLEWS[:1], LOADS[1:2])
    runs = ch.characterise([info], setup, jobs=4, run_root=tmp_path / "runs",
                           netlists={info.name: CASES / "char_xorxnor2.spice"})
    assert runs[info.name].error is None, runs[info.name].error
    path = tmp_path / "xor.lib"
    liberty.write(ch.build_library(setup, list(runs.values()), lef=CASES / "char_xorxnor2.lef"), path)
    cell = liberty.parse(path.read_text())[0].find("cell", info.name)
    timings = [g for g in cell.find("pin", "X").items if isinstance(g, liberty.Group) and g.kind == "timing"]
    found = [(liberty.unquote(g.value("related_pin")), g.value("timing_sense"),
              liberty.unquote(g.value("when")) if any(getattr(i, "key", "") == "when" for i in g.items) else "")
             for g in timings]
    print(found)
    assert found[:3] == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"), ("A", "non_unate", "")]
    slow = [max(table(g, "cell_rise")[0][0] for g in timings[:2])]
    assert table(timings[2], "cell_rise")[0] == slow
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell xorkit_{CORNER}/{info.name}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(sta.stdout)
    assert sta.returncode == 0 and "Warning" not in sta.stdout and "B -> XN" in sta.stdout


def test_stated_levels_set_slew_thresholds(netlist):
    info = catalog.CellInfo("xk_inv_4", ["A"], ["Y"], {"Y": "~A"}, levels={"Y": (0.1, "vdd - 0.2")})
    setup = ch.prepare(CORNER, SLEWS[:1], LOADS[:1])
    ports, devices = ch.read_ports(netlist, info)
    deck, _ = ch.arc_deck(setup, info, netlist, ports, devices, ch.plan_arcs(info)[0].arcs[0])
    found = sorted(set(re.findall(r"when v\(y\)=([\d.]+)", deck)))
    print(found)
    # the stated band, and the library's 20% and 80% of VDD for edges that reach the rail
    assert found == ["0.24", "0.28", "0.82", "0.96"]


def slew_of_edge(final):
    """Slew in ns that figures() takes for a rising output that ends at `final` volts,
    with 10 ps between the stated band's thresholds and 30 ps between the rails'."""
    info = catalog.CellInfo("xk_inv_4", ["A"], ["Y"], {"Y": "A"}, levels={"Y": (0.1, "vdd - 0.2")})
    setup = ch.prepare(CORNER, SLEWS[:1], LOADS[:1])
    arc = ch.plan_arcs(info)[0].arcs[0]
    points = [ch.Point(0, 0, edge, SLEWS[0], LOADS[0], 1.0, 0.001) for edge in ("rise", "fall")]
    values = {}
    for point in points:
        for probe in ch.arc_probes(arc):
            values[f"{point.key}_{probe}"] = 0.0
        rising = point.edge == "rise"
        values.update({f"{point.key}_dly": 3e-11, f"{point.key}_stop": 1.0,
                       f"{point.key}_y0": 0.0 if rising else VDD, f"{point.key}_y1": final if rising else 0.0,
                       f"{point.key}_tlo": 1.00e-10 if rising else 1.1e-10, f"{point.key}_thi": 1.1e-10 if rising else 1.0e-10,
                       f"{point.key}_rlo": 0.90e-10 if rising else 1.2e-10, f"{point.key}_rhi": 1.2e-10 if rising else 0.9e-10})
    result = ch.figures(setup, info, arc, points, values)
    return result["tables"]["slew"]["rise"][0][0]


def test_reduced_swing_edge_takes_the_rails_only_when_it_reaches_them():
    # the rail counts as reached within 2% of VDD
    assert slew_of_edge(VDD * 0.981) == pytest.approx(0.030)
    assert slew_of_edge(VDD * 0.979) == pytest.approx(0.010)


def test_slowest_side_state_in_either_order():
    def result(delay, slew):
        return {"tables": {"delay": {"rise": [[delay[0]]], "fall": [[delay[1]]]},
                           "slew": {"rise": [[slew[0]]], "fall": [[slew[1]]]}}}
    low_b = result((0.30, 0.10), (0.50, 0.05))
    high_b = result((0.20, 0.40), (0.90, 0.07))
    for order in ([low_b, high_b], [high_b, low_b]):
        merged = ch.slowest(order)
        print(merged)
        assert merged["delay"]["rise"][0][0] == 0.30 and merged["slew"]["rise"][0][0] == 0.50
        assert merged["delay"]["fall"][0][0] == 0.40 and merged["slew"]["fall"][0][0] == 0.07


def test_largest_pin_capacitance_in_either_order():
    low_b = ((("B", 0),), {"rise": [0.010, 0.012], "fall": [0.020, 0.020]})
    high_b = ((("B", 1),), {"rise": [0.015, 0.015], "fall": [0.009, 0.011]})
    for order in ([low_b, high_b], [high_b, low_b]):
        caps = ch.pin_capacitance(order)
        print(caps)
        assert caps["rise"] == (pytest.approx(0.015), 0.010, 0.015)
        assert caps["fall"] == (pytest.approx(0.020), 0.009, 0.020)


def test_same_library_on_one_and_two_workers(netlist, tmp_path):
    texts = []
    netlists = {"xk_inv_4": netlist, "xk_fill_1": ch.extract("xk_fill_1")}
    for jobs in (1, 2):
        setup = ch.prepare(CORNER, SLEWS, LOADS[1:2])
        runs = ch.characterise(["xk_inv_4", "xk_fill_1"], setup, jobs=jobs, run_root=tmp_path / f"j{jobs}", netlists=netlists)
        assert not any(run.error for run in runs.values())
        texts.append(liberty.write(ch.build_library(setup, list(runs.values())), tmp_path / f"j{jobs}.lib"))
        print(f"{jobs} workers: {len(texts[-1])} characters")
    assert texts[0] == texts[1]
    assert texts[0].startswith("/* Generated by xorkit/characterise.py; do not edit. */\n")


def test_library_reads_in_opensta_and_yosys(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nreport_lib_cell xorkit_{CORNER}/xk_fill_1\n"
                      f"report_lib_cell xorkit_{CORNER}/xk_inv_4\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(sta.stdout)
    assert sta.returncode == 0 and "Cell xk_fill_1" in sta.stdout and "A -> Y" in sta.stdout
    assert "Warning" not in sta.stdout and "Error" not in sta.stdout
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {written}"], text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(yosys.stdout[-400:])
    assert yosys.returncode == 0 and "ERROR" not in yosys.stdout and "Warning" not in yosys.stdout


# dual-output and pass-driven cells

DUAL = catalog.CellInfo("char_xorxnor2", ["A", "B"], ["X", "XN"], {"X": "A ^ B", "XN": "~(A ^ B)"},
                        max_capacitance={"X": 0.021}, driven_from={"XN": "X"}, pass_driven=("X",))


def test_driven_output_sees_its_driver_at_max_capacitance():
    setup = ch.prepare(CORNER, SLEWS, LOADS)
    assert ch.side_loads(setup, DUAL, "XN") == {"X": 0.021}
    assert ch.side_loads(setup, DUAL, "X") == {"XN": 0.001}
    arc = next(a for g in ch.plan_arcs(DUAL) if g.output == "XN" for a in g.arcs)
    deck, _ = ch.arc_deck(setup, DUAL, CASES / "char_xorxnor2.spice", ["A", "B", "X", "XN", "VDD", "VSS"], [], arc)
    print([line for line in deck.splitlines() if line.startswith("cside")])
    assert "cside_x x 0 2.1e-14" in deck.splitlines()


@pytest.mark.parametrize("value", [0.0211, 0.0209])
def test_max_capacitance_off_the_grid_fails(value):
    setup = ch.prepare(CORNER, SLEWS, LOADS)
    info = catalog.CellInfo(DUAL.name, DUAL.inputs, DUAL.outputs, DUAL.functions, max_capacitance={"X": value},
                            driven_from={"XN": "X"})
    with pytest.raises(ch.CharError, match=f"max_capacitance {value:g} pF of X is no load of the grid"):
        ch.side_loads(setup, info, "XN")


def test_driver_without_max_capacitance_fails():
    setup = ch.prepare(CORNER, SLEWS, LOADS)
    info = catalog.CellInfo(DUAL.name, DUAL.inputs, DUAL.outputs, DUAL.functions, driven_from={"XN": "X"})
    with pytest.raises(ch.CharError, match="XN is driven from X, which has no max_capacitance"):
        ch.side_loads(setup, info, "XN")
    info = catalog.CellInfo(DUAL.name, DUAL.inputs, DUAL.outputs, DUAL.functions, driven_from={"XN": "Z"})
    with pytest.raises(ch.CharError, match="Z is no output"):
        ch.side_loads(setup, info, "XN")


def test_loaded_pin_charge_tops_the_range_in_either_order():
    light = [((("B", 0),), {"rise": [0.010, 0.012], "fall": [0.011, 0.011]})]
    heavy = {"rise": [0.030, 0.020], "fall": [0.009, 0.010]}
    lighter = {"rise": [0.011], "fall": [0.031]}
    for loaded in ([heavy, lighter], [lighter, heavy]):
        caps = ch.pin_capacitance(light, loaded)
        print(caps)
        assert caps["rise"] == (pytest.approx(0.011), 0.010, 0.030)
        assert caps["fall"] == (pytest.approx(0.011), 0.011, 0.031)


def booking_run(order):
    """A run of two arcs of one edge with made-up internal energies in J, in the given order."""
    info = DUAL
    arcs = {arc.output: arc for group in ch.plan_arcs(info) for arc in group.arcs if arc.pin == "A" and arc.side == (("B", 0),)}
    point = lambda j: ch.Point(0, j, "rise", 0.0186, LOADS[j], 1.0, 0.001)
    internal = {"X": [10e-15, 14e-15, 30e-15], "XN": [25e-15, 21e-15, 40e-15]}
    run = ch.CellRun(info)
    for output in order:
        energies = [(point(j), "rise", internal[output][j], 0.0) for j in range(3)]
        tables = {key: {edge: [[None] * 3] for edge in ("rise", "fall")} for key in ("delay", "slew", "energy")}
        run.arcs[arcs[output]] = {"tables": tables, "caps": {"rise": [0.0], "fall": [0.0]}, "energies": energies}
    return run, arcs


def test_two_output_edge_booked_to_add_up_in_either_order():
    # X: base 10 fJ at the smallest loads shared equally; XN adds 21 - 25 and 40 - 25 fJ
    for order in (["X", "XN"], ["XN", "X"]):
        run, arcs = booking_run(order)
        ch.book_energy(ch.prepare(CORNER, SLEWS[:1], LOADS), run)
        x = run.arcs[arcs["X"]]["tables"]["energy"]["rise"][0]
        xn = run.arcs[arcs["XN"]]["tables"]["energy"]["rise"][0]
        print(order, x, xn)
        assert x == pytest.approx([5e-3, 9e-3, 25e-3])
        assert xn == pytest.approx([5e-3, 1e-3, 20e-3])
        assert x[0] + xn[0] == pytest.approx(10e-3)


def test_edge_with_a_missing_output_arc_fails():
    run, arcs = booking_run(["X", "XN"])
    del run.arcs[arcs["XN"]]
    with pytest.raises(ch.CharError, match="2 outputs switch, 1 arcs were run"):
        ch.book_energy(ch.prepare(CORNER, SLEWS[:1], LOADS), run)


def test_kit_template_without_an_axis_fails(tmp_path, monkeypatch):
    kit = ch.kit_root()
    fake = tmp_path / "kit" / "ihp-sg13g2"
    path = fake / ch.KIT_LIBRARY.format(corner=CORNER)
    path.parent.mkdir(parents=True)
    text = (kit / ch.KIT_LIBRARY.format(corner=CORNER)).read_text()
    start = text.index(f"lu_table_template ({ch.DELAY_TEMPLATE})")
    end = text.index("index_2", start)
    path.write_text(text[:end] + "nokit_axis" + text[end + len("index_2"):])
    monkeypatch.setattr(ch, "kit_root", lambda: fake)
    with pytest.raises(ch.CharError, match=f"template {ch.DELAY_TEMPLATE} has no grid"):
        ch.prepare(CORNER)


def test_missing_netlist_names_the_cell(tmp_path):
    error = run_one(tmp_path, tmp_path / "nokit.spice")
    print(error)
    assert error == f"xk_inv_4: no netlist {tmp_path / 'nokit.spice'}"
