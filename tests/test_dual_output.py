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


def pair_key(row):
    return f"xnload:{row.cell}:{row.key.rsplit(':', 1)[1]}"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert LIBRARY.is_file(), f"no Liberty {LIBRARY}; run make lib"
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}; run make lib"
    folder = tmp_path_factory.mktemp("dual_output")
    print(f"running the dual-output bench of {CELL} in {folder}")
    found = dual.run(CELL, CORNER, folder=folder)
    print(dual.report(found))
    return {row.key: (sta, spice, good) for row, sta, spice, good in found}


# OpenSTA against ngspice

@pytest.mark.parametrize("row", [pytest.param(row, id=row.key, marks=miss(pair_key(row))) for row in ROWS])
def test_driven_output_delay_in_opensta_and_ngspice(results, row):
    sta, spice, good = results[row.key]
    print(f"{row.label}: OpenSTA {sta * 1000:.1f} ps, ngspice {spice * 1000:.1f} ps")
    assert good


def test_driven_output_table_bounds_ngspice_from_above(results):
    # the table holds X at its max_capacitance, so no lighter X may make XN slower
    for key, (sta, spice, _) in results.items():
        print(f"{key}: OpenSTA {sta * 1000:.1f} ps, ngspice {spice * 1000:.1f} ps")
        assert sta >= spice - dual.TOLERANCE_NS, key


def test_load_pairs_take_the_lower_of_max_capacitance_and_the_grid():
    setup = ch.prepare(CORNER)
    info = catalog.cell(CELL)
    assert dual.load_pairs(setup, info, "XN") == [(0.001, 0.3), (0.0234, 0.001)]
    wide = catalog.CellInfo(CELL, info.inputs, info.outputs, info.functions, max_capacitance={"X": 0.3},
                            driven_from={"XN": "X"})
    assert dual.load_pairs(setup, wide, "XN") == [(0.001, 0.3), (0.3, 0.001)]


# comparison and parsing

@pytest.mark.parametrize("table, spice, good", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False), (0.0081, 0.010, True), (0.0079, 0.010, False),
])
def test_agreement_limits_on_both_sides(table, spice, good):
    assert dual.agrees(table, spice) is good


def fake_rows():
    return [dual.Row(CELL, "A", (("B", 0),), "rise", "XN", "X", 0.001, 0.3),
            dual.Row(CELL, "A", (("B", 0),), "rise", "XN", "X", 0.039, 0.001)]


def test_arrivals_read_from_a_report():
    rows = fake_rows()
    text = "\n".join([f"@@ row {rows[0].key}", "   0.8042    0.8042 ^ dut/XN (xk_xorxnor2_kim22_1)",
                      f"@@ row {rows[1].key}", "   0.2237    0.2237 v dut/XN (xk_xorxnor2_kim22_1)"])
    assert dual.sta_arrivals(text, rows) == {rows[0].key: 0.8042, rows[1].key: 0.2237}


@pytest.mark.parametrize("text, message", [
    ("@@ row {0}\n   0.8042    0.8042 ^ dut/XN (cell)\n", "no arrival for"),
    ("@@ row {0}\n   0.8042    0.8042 ^ dut/XN (cell)\n   0.9    0.9 ^ dut/XN (cell)\n", "two arrivals"),
    ("@@ row nokit:row\n", "unknown row"),
    ("   0.8042 0.8042 ^ dut/XN (cell)\n@@ row {0}\n   O.8 garbled ^ dut/XN\n@@ row {1}\n", "no arrival for"),
])
def test_garbled_or_missing_report_fails(text, message):
    rows = fake_rows()
    with pytest.raises(dual.BenchError, match=message):
        dual.sta_arrivals(text.format(rows[0].key, rows[1].key), rows)


def test_missing_figure_fails():
    rows = fake_rows()
    with pytest.raises(dual.BenchError, match="no figure from ngspice"):
        dual.compare(rows, {rows[0].key: 0.8, rows[1].key: 0.2}, {rows[0].key: 0.7})
    with pytest.raises(dual.BenchError, match="no figure from OpenSTA"):
        dual.compare(rows, {rows[0].key: 0.8}, {rows[0].key: 0.7, rows[1].key: 0.2})


def test_missing_liberty_or_netlist_fails(tmp_path):
    with pytest.raises(dual.BenchError, match="no Liberty"):
        dual.run(CELL, CORNER, library=tmp_path / "none.lib", folder=tmp_path)
    with pytest.raises(ch.CharError, match=f"{CELL}: no netlist"):
        dual.run(CELL, CORNER, library=LIBRARY, netlist=tmp_path / "none.spice", folder=tmp_path)


def test_cell_without_a_driven_output_fails():
    with pytest.raises(dual.BenchError, match="no output is driven from another"):
        dual.plan_rows(ch.prepare(CORNER), catalog.cell("xk_xor2_1"))


# energy of an edge that switches both outputs

def cycle_energy(folder, slew, x_load, xn_load):
    """Energy in fJ that VDD and the side input A held high deliver over a rising and a
    falling edge of B, less the static power over the same time."""
    ramp = slew / 0.6
    rise, fall, stop = 0.1, 3.0, 6.0
    deck = f"""* {CELL} supply energy over one cycle of B with A high
.lib cornerMOSlv.lib mos_tt
.include {NETLIST}
.temp 25
.option trtol=0.05
xdut a b x xn vdd vss {CELL}
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
vb b 0 pwl(0 0 {rise}n 0 {rise + ramp}n 1.2 {fall}n 1.2 {fall + ramp}n 0)
cx x 0 {x_load}p
cxn xn 0 {xn_load}p
fqdd 0 qdd vvdd 1
cqdd qdd 0 1
fqa 0 qa va 1
cqa qa 0 1
.ic v(qdd)=0 v(qa)=0
.control
set num_threads=1
tran 1p {stop + 0.01}n 0 20p
meas tran q_dd find v(qdd) at={stop}n
meas tran q_a find v(qa) at={stop}n
meas tran i_dd find i(vvdd) at=0
meas tran i_a find i(va) at=0
meas tran x_end find v(x) at={stop}n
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
    for name in ("q_dd", "q_a", "i_dd", "i_a", "x_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        assert match, f"no {name} in the ngspice log"
        values[name] = float(match.group(1))
    assert values["x_end"] > 1.1, "X has not risen again by the end of the cycle"
    # sources deliver charge as negative current, so the integrators fall
    charge = -(values["q_dd"] + values["q_a"]) + (values["i_dd"] + values["i_a"]) * stop * 1e-9
    return 1.2 * charge * 1e15


def test_both_outputs_energy_adds_up_to_the_supply_energy(tmp_path):
    # B with A high drives X from AN or from A and no charge passes through B, at loads
    # that are neither the smallest nor X's max_capacitance
    slew_index, x_index, xn_index = 2, 1, 3
    cell = liberty.parse(LIBRARY.read_text())[0].find("cell", CELL)
    slews, loads, _ = liberty.arc_table(cell, "X", "B", "A", "rise_power", "internal_power")
    slew, x_load, xn_load = slews[slew_index], loads[x_index], loads[xn_index]
    booked = 0.0
    for pin, index in (("X", x_index), ("XN", xn_index)):
        for kind in ("rise_power", "fall_power"):
            booked += liberty.arc_table(cell, pin, "B", "A", kind, "internal_power")[2][slew_index][index] * 1000
    loads_cv2 = (x_load + xn_load) * 1.2 ** 2 * 1000
    supplies = cycle_energy(tmp_path, slew, x_load, xn_load)
    print(f"slew {slew} ns, X {x_load} pF, XN {xn_load} pF: internal {booked:.2f} fJ + loads {loads_cv2:.2f} fJ "
          f"= {booked + loads_cv2:.2f} fJ, supplies {supplies:.2f} fJ")
    assert booked == pytest.approx(supplies - loads_cv2, rel=0.05)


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
