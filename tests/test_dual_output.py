# Dual-output and pass-driven Liberty tests

import os
import re
import shutil
import subprocess

import pytest

from conftest import miss
from xorkit import ROOT, catalog, liberty
from xorkit import characterise as ch
from xorkit import dual_output as dual

CORNER = "typ_1p20V_25C"
CELL = "xk_xorxnor2_kim22_1"
LIBRARY = ROOT / "build" / "lib" / f"xorkit_{CORNER}.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
ROWS = dual.plan_rows(ch.prepare(CORNER), catalog.cell(CELL))
GROUPS = sorted({(row.key.rsplit(":", 1)[1], row.slew) for row in ROWS})


def pair_key(pair):
    return f"xnload:{CELL}:{pair}"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert LIBRARY.is_file(), f"no Liberty {LIBRARY}; run make lib"
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}; run make lib"
    folder = tmp_path_factory.mktemp("dual_output")
    print(f"running the dual-output bench of {CELL} in {folder}")
    found = dual.run(CELL, CORNER, folder=folder)
    print(dual.report(found))
    assert len(found) == len(ROWS)
    return found


# OpenSTA against ngspice

@pytest.mark.parametrize("pair, slew", [pytest.param(pair, slew, id=f"{pair}_s{slew * 1000:g}", marks=miss(pair_key(pair)))
                                        for pair, slew in GROUPS])
def test_driven_output_delay_in_opensta_and_ngspice(results, pair, slew):
    group = [result for result in results if result.row.key.endswith(f":{pair}") and result.row.slew == slew]
    assert len(group) == 8
    for result in group:
        print(f"{result.row.label}: OpenSTA {result.sta * 1000:.1f} ps, ngspice {result.spice * 1000:.1f} ps"
              + ("" if result.good else ", outside 5% and 2 ps"))
    assert all(result.good for result in group)


def test_driven_output_table_bounds_ngspice_delay_from_above(results):
    # the table holds X at its max_capacitance, so no lighter X may make XN slower
    for result in results:
        print(f"{result.row.key}: OpenSTA {result.sta * 1000:.1f} ps, ngspice {result.spice * 1000:.1f} ps")
        assert result.sta >= result.spice - dual.TOLERANCE_NS, result.row.key


@pytest.mark.parametrize("key", [pytest.param(f"xnslew:{CELL}", marks=miss(f"xnslew:{CELL}"))])
def test_driven_output_slew_bounds_ngspice_from_above(results, key):
    short = []
    for result in results:
        print(f"{result.row.key}: OpenSTA slew {result.sta_slew * 1000:.1f} ps, ngspice {result.spice_slew * 1000:.1f} ps")
        if result.sta_slew < result.spice_slew - dual.TOLERANCE_NS:
            short.append(result.row.key)
    print(f"{len(short)} of {len(results)} rows under ngspice: {short}")
    assert not short


def test_load_pairs_take_the_lower_of_max_capacitance_and_the_grid():
    setup = ch.prepare(CORNER)
    info = catalog.cell(CELL)
    assert dual.load_pairs(setup, info, "XN") == [(0.001, 0.3), (0.0234, 0.001), (0.001, 0.001)]
    wide = catalog.CellInfo(CELL, info.inputs, info.outputs, info.functions, max_capacitance={"X": 0.3},
                            driven_from={"XN": "X"})
    assert dual.load_pairs(setup, wide, "XN") == [(0.001, 0.3), (0.3, 0.001), (0.001, 0.001)]


# comparison and parsing

@pytest.mark.parametrize("table, spice, good", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False), (0.0081, 0.010, True), (0.0079, 0.010, False),
])
def test_agreement_limits_on_both_sides(table, spice, good):
    assert dual.agrees(table, spice) is good


def fake_rows():
    return [dual.Row(CELL, "A", (("B", 0),), "rise", "XN", "X", 0.001, 0.3, 0.0966),
            dual.Row(CELL, "A", (("B", 0),), "rise", "XN", "X", 0.0234, 0.001, 0.0966)]


def test_arrivals_read_from_a_report():
    rows = fake_rows()
    text = "\n".join([f"@@ row {rows[0].key}", "   0.7054    0.8042    0.8042 ^ dut/XN (xk_xorxnor2_kim22_1)",
                      f"@@ row {rows[1].key}", "   0.0328    0.2237    0.2237 v dut/XN (xk_xorxnor2_kim22_1)"])
    assert dual.sta_arrivals(text, rows) == {rows[0].key: (0.8042, 0.7054), rows[1].key: (0.2237, 0.0328)}


@pytest.mark.parametrize("text, message", [
    ("@@ row {0}\n   0.7    0.8042    0.8042 ^ dut/XN (cell)\n", "no arrival for"),
    ("@@ row {0}\n   0.7    0.8042    0.8042 ^ dut/XN (cell)\n   0.7    0.9    0.9 ^ dut/XN (cell)\n", "two arrivals"),
    ("@@ row nokit:row\n", "unknown row"),
    ("   0.7 0.8042 0.8042 ^ dut/XN (cell)\n@@ row {0}\n   O.8 garbled 0.8 ^ dut/XN\n@@ row {1}\n", "no arrival for"),
])
def test_garbled_or_missing_report_fails(text, message):
    rows = fake_rows()
    with pytest.raises(dual.BenchError, match=message):
        dual.sta_arrivals(text.format(rows[0].key, rows[1].key), rows)


def test_missing_figure_fails():
    rows = fake_rows()
    with pytest.raises(dual.BenchError, match="no figure from ngspice"):
        dual.compare(rows, {rows[0].key: (0.8, 0.7), rows[1].key: (0.2, 0.03)}, {rows[0].key: (0.7, 0.7)})
    with pytest.raises(dual.BenchError, match="no figure from OpenSTA"):
        dual.compare(rows, {rows[0].key: (0.8, 0.7)}, {rows[0].key: (0.7, 0.7), rows[1].key: (0.2, 0.03)})


def test_missing_liberty_or_netlist_fails(tmp_path):
    with pytest.raises(dual.BenchError, match="no Liberty"):
        dual.run(CELL, CORNER, library=tmp_path / "none.lib", folder=tmp_path)
    with pytest.raises(ch.CharError, match=f"{CELL}: no netlist"):
        dual.run(CELL, CORNER, library=LIBRARY, netlist=tmp_path / "none.spice", folder=tmp_path)


def test_cell_without_a_driven_output_fails():
    with pytest.raises(dual.BenchError, match="no output is driven from another"):
        dual.plan_rows(ch.prepare(CORNER), catalog.cell("xk_xor2_1"))


# energy of an edge that switches both outputs

def cycle_energy(folder, slew, x_load, xn_load, pin, side):
    """Energies in fJ over a rising and a falling edge of one input with the other held at
    a level: what VDD and the held input deliver, less static power, and what the switching
    input's source delivers on its rising edge, which a CMOS driver draws from its supply."""
    ramp = slew / 0.6
    rise, fall, stop = 0.1, 3.0, 6.0
    other = "b" if pin == "a" else "a"
    deck = f"""* {CELL} supply energy over one cycle of {pin.upper()} with {other.upper()} at {side}
.lib cornerMOSlv.lib mos_tt
.include {NETLIST}
.temp 25
.option trtol=0.05
xdut a b x xn vdd vss {CELL}
vvdd vdd 0 1.2
vvss vss 0 0
v{other} {other} 0 {1.2 * side:g}
v{pin} {pin} 0 pwl(0 0 {rise}n 0 {rise + ramp}n 1.2 {fall}n 1.2 {fall + ramp}n 0)
cx x 0 {x_load}p
cxn xn 0 {xn_load}p
fqdd 0 qdd vvdd 1
cqdd qdd 0 1
fqs 0 qs v{other} 1
cqs qs 0 1
fqin 0 qin v{pin} 1
cqin qin 0 1
.ic v(qdd)=0 v(qs)=0 v(qin)=0
.control
set num_threads=1
tran 1p {stop + 0.01}n 0 20p
meas tran q_dd find v(qdd) at={stop}n
meas tran q_s find v(qs) at={stop}n
meas tran q_in find v(qin) at={fall}n
meas tran i_dd find i(vvdd) at=0
meas tran i_s find i(v{other}) at=0
meas tran i_in find i(v{pin}) at={fall}n
meas tran xn_end find v(xn) at={stop}n
quit
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ch.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    print(f"simulating {folder / 'deck.sp'}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for name in ("q_dd", "q_s", "q_in", "i_dd", "i_s", "i_in", "xn_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        assert match, f"no {name} in the ngspice log"
        values[name] = float(match.group(1))
    start_level = 1.2 * (1 - side)
    assert abs(values["xn_end"] - start_level) < 0.1, "XN is not back at its first level by the end of the cycle"

    # sources deliver charge as negative current, so the integrators fall; a held input
    # low delivers no energy
    held = values["q_s"] if side else 0.0
    held_static = values["i_s"] if side else 0.0
    supplies = -(values["q_dd"] + held) + (values["i_dd"] + held_static) * stop * 1e-9
    driver = -values["q_in"] + values["i_in"] * (fall - rise) * 1e-9
    return 1.2 * supplies * 1e15, 1.2 * driver * 1e15


def booked_energy(cell, pin, when, slew_index, x_index, xn_index):
    total = 0.0
    for output, index in (("X", x_index), ("XN", xn_index)):
        for kind in ("rise_power", "fall_power"):
            total += liberty.arc_table(cell, output, pin, when, kind, "internal_power")[2][slew_index][index] * 1000
    return total


def test_both_outputs_energy_adds_up_to_the_supply_energy(tmp_path):
    # B with A high drives X from AN or from A and no charge passes through B; 1 fF on X
    # and 64.8 fF on XN are not a pair that the booking meets by construction
    slew_index, x_index, xn_index = 2, 0, 3
    cell = liberty.parse(LIBRARY.read_text())[0].find("cell", CELL)
    slews, loads, _ = liberty.arc_table(cell, "X", "B", "A", "rise_power", "internal_power")
    slew, x_load, xn_load = slews[slew_index], loads[x_index], loads[xn_index]
    booked = booked_energy(cell, "B", "A", slew_index, x_index, xn_index)
    loads_cv2 = (x_load + xn_load) * 1.2 ** 2 * 1000
    supplies, _ = cycle_energy(tmp_path, slew, x_load, xn_load, "b", 1)
    print(f"slew {slew} ns, X {x_load} pF, XN {xn_load} pF: internal {booked:.2f} fJ + loads {loads_cv2:.2f} fJ "
          f"= {booked + loads_cv2:.2f} fJ, supplies {supplies:.2f} fJ")
    assert booked == pytest.approx(supplies - loads_cv2, rel=0.05)


def test_pass_edge_energy_adds_up_with_the_input_net(tmp_path):
    # A with B low passes X from A and on into B, so A's rise capacitance holds charge that
    # leaves through B; a power tool books A's net at half of C V^2 on each edge
    slew_index, x_index, xn_index = 2, 0, 3
    cell = liberty.parse(LIBRARY.read_text())[0].find("cell", CELL)
    slews, loads, _ = liberty.arc_table(cell, "X", "A", "!B", "rise_power", "internal_power")
    slew, x_load, xn_load = slews[slew_index], loads[x_index], loads[xn_index]
    booked = booked_energy(cell, "A", "!B", slew_index, x_index, xn_index)
    pin = cell.find("pin", "A")
    net = (float(pin.value("rise_capacitance")) + float(pin.value("fall_capacitance"))) / 2 * 1.2 ** 2 * 1000
    loads_cv2 = (x_load + xn_load) * 1.2 ** 2 * 1000
    supplies, driver = cycle_energy(tmp_path, slew, x_load, xn_load, "a", 0)
    print(f"slew {slew} ns, X {x_load} pF, XN {xn_load} pF: internal {booked:.2f} fJ + loads {loads_cv2:.2f} fJ "
          f"+ A's net {net:.2f} fJ = {booked + loads_cv2 + net:.2f} fJ; VDD {supplies:.2f} fJ + A's driver "
          f"{driver:.2f} fJ = {supplies + driver:.2f} fJ")
    assert booked + net == pytest.approx(supplies + driver - loads_cv2, rel=0.05)


def test_table_with_a_missing_axis_names_the_arc():
    text = LIBRARY.read_text()
    cell = liberty.parse(text)[0].find("cell", CELL)
    pin = cell.find("pin", "XN")
    group = next(g for g in pin.items if isinstance(g, liberty.Group) and g.kind == "internal_power")
    table = group.find("rise_power")
    table.items = [item for item in table.items if getattr(item, "key", None) != "index_2"]
    related = liberty.unquote(group.value("related_pin"))
    when = liberty.unquote(group.value("when"))
    with pytest.raises(liberty.LibertyError, match=rf"{CELL} {related}->XN when {re.escape(when)} rise_power: the table has no index_2"):
        liberty.arc_table(cell, "XN", related, when, "rise_power", "internal_power")


# loaded input capacitance

def pin_charge_deck(slews, x_load):
    """A rising with B low and X loaded: charge through A's source at each slew."""
    lines = [f"* {CELL} charge through A with {x_load * 1000:g} fF on X", ".lib cornerMOSlv.lib mos_tt",
             f".include {NETLIST}", ".temp 25", ".option trtol=0.05", ".param ramp=1e-10",
             f"xdut a b x xn vdd vss {CELL}", "vvdd vdd 0 1.2", "vvss vss 0 0", "vb b 0 0",
             "va a 0 pwl(0 0 50p 0 '50p+ramp' 1.2)", f"cx x 0 {x_load}p", "cxn xn 0 0.001p",
             "fqa 0 qa va 1", "cqa qa 0 1", ".ic v(qa)=0", ".control", "set num_threads=1"]
    for k, slew in enumerate(slews):
        stop = 0.05 + slew / 0.6 + 2.0
        lines += [f"alterparam ramp={slew / 0.6 * 1e-9:g}", "reset", f"tran 1p {stop + 0.01}n 0 {stop / 20}n",
                  f"meas tran q{k} find v(qa) at={stop}n", f"meas tran i{k}a find i(va) at=0",
                  f"meas tran i{k}b find i(va) at={stop}n", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def test_range_top_of_a_against_a_second_simulation(tmp_path):
    # a second deck of its own: the largest charge over swing of A with X at its
    # max_capacitance, over the grid's slews, against the top of A's rise range
    cell = liberty.parse(LIBRARY.read_text())[0].find("cell", CELL)
    slews, _, _ = liberty.arc_table(cell, "X", "A", "!B", "cell_rise")
    x_load = float(cell.find("pin", "X").value("max_capacitance"))
    top = float(cell.find("pin", "A").value("rise_capacitance_range")[1])
    shutil.copy(ch.kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(pin_charge_deck(slews, x_load))
    print(f"simulating {tmp_path / 'deck.sp'}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    caps = []
    for k, slew in enumerate(slews):
        found = {}
        for name in (f"q{k}", f"i{k}a", f"i{k}b"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
            assert match, f"no {name} in the ngspice log"
            found[name] = float(match.group(1))
        # a rising source delivers negative current; take out the static gate current after the edge
        stop = 0.05 + slew / 0.6 + 2.0
        switch = 0.05 + slew / 0.6 / 2
        charge = -found[f"q{k}"] + found[f"i{k}a"] * switch * 1e-9 + found[f"i{k}b"] * (stop - switch) * 1e-9
        caps.append(charge / 1.2)
    print(f"A with {x_load * 1000:g} fF on X: {', '.join(f'{c * 1e15:.2f}' for c in caps)} fF; range top {top * 1000:.2f} fF")
    assert max(caps) * 1e12 == pytest.approx(top, rel=0.05)


# power of the net that drives a pass-driven pin

POWER_SCRIPT = """read_liberty {kit}
read_liberty {library}
read_verilog top.v
link_design top
create_clock -name c -period 10
set_input_delay 0 -clock c [get_ports {{a b}}]
set_load 0.001 [get_ports {{x xn}}]
set_power_activity -input_ports [get_ports a] -activity 0.2
set_power_activity -input_ports [get_ports b] -activity 0
report_power -instances [get_cells driver] -digits 8
"""


def opensta_switching_power(folder):
    """Switching power in W that OpenSTA books for sg13g2_buf_1 driving A, 20 M edges a second."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text("module top (input a, input b, output x, output xn);\n  wire n;\n"
                                  "  sg13g2_buf_1 driver (.A(a), .X(n));\n"
                                  f"  {CELL} dut (.A(n), .B(b), .X(x), .XN(xn));\nendmodule\n")
    kit = ch.kit_root() / ch.KIT_LIBRARY.format(corner=CORNER)
    (folder / "power.tcl").write_text(POWER_SCRIPT.format(kit=kit, library=LIBRARY))
    print(f"running OpenSTA on {folder / 'power.tcl'}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert result.returncode == 0, result.stdout
    match = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+driver\s*$", result.stdout, re.M)
    assert match, f"no power row of the driver in:\n{result.stdout}"
    return float(match.group(2))


@pytest.mark.parametrize("key", [pytest.param(f"power:range_top:{CELL}", marks=miss(f"power:range_top:{CELL}"))])
def test_input_net_power_in_opensta_uses_the_pins_own_capacitance(tmp_path, key):
    # with 1 fF on X, A's rising edge takes its rise capacitance; the range top adds the
    # charge for 23.4 fF on X, which X's own net and the internal power already hold
    cell = liberty.parse(LIBRARY.read_text())[0].find("cell", CELL)
    own = float(cell.find("pin", "A").value("rise_capacitance"))
    top = float(cell.find("pin", "A").value("rise_capacitance_range")[1])
    expected = 0.5 * own * 1e-12 * 1.2 ** 2 * 20e6
    booked = opensta_switching_power(tmp_path)
    print(f"OpenSTA {booked * 1e6:.3f} uW; half C V^2 f with A's rise capacitance {own * 1000:.2f} fF: "
          f"{expected * 1e6:.3f} uW, with the range top {top * 1000:.2f} fF: {0.5 * top * 1e-12 * 1.44 * 20e6 * 1e6:.3f} uW")
    assert booked <= expected * 1.05
