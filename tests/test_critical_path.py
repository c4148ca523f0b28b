"""Critical-path load counter"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from xorkit import ROOT, critical_path
from xorkit.critical_path import COX_FF_PER_UM2, PAPER_TABLE, CriticalPathError, count_loads, longest_path
from xorkit.switch import MissingNodeError, read_netlist

CASES = ROOT / "tests" / "cases"
CELLS = ["xk_xorxnor2_kim22_1", "xk_xorxnor2_kk14_1", "xk_xorxnor2_kn17_1", "xk_xorxnor2_kim19_1"]


def netlist_path(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


def test_counts_on_chain():
    circuit = read_netlist(CASES / "switch_path.spice")
    load = count_loads(circuit)
    print(f"path {' > '.join(load.path)}, internal {load.internal_count}, with first stage {load.full_count}")
    assert load.path == ("A", "M1", "M2", "X")
    assert [node for node, _ in load.internal] == ["M1", "M2"]
    assert sorted(device.name for device in load.internal_devices) == ["N2", "N4", "P2", "P4", "P5"]
    assert sorted(device.name for device in load.input_stage) == ["N1", "P1"]
    assert load.internal_count == (3, 2)
    assert load.full_count == (4, 3)

    pmos_area = 1.00 * 0.13 + 0.68 * 0.26 + 1.36 * 0.13
    nmos_area = 0.62 * 0.13 + 0.93 * 0.13
    expected = pmos_area * COX_FF_PER_UM2["pmos"] + nmos_area * COX_FF_PER_UM2["nmos"]
    assert load.internal_ff == pytest.approx(expected, rel=1e-9)
    stage = 1.36 * 0.13 * COX_FF_PER_UM2["pmos"] + 0.93 * 0.13 * COX_FF_PER_UM2["nmos"]
    assert load.full_ff == pytest.approx(expected + stage, rel=1e-9)


def test_series_node_joins_a_stage():
    circuit = read_netlist(CASES / "switch_path.spice")
    load = count_loads(circuit, ["B", "M2", "X"])
    assert sorted(device.name for device in load.input_stage) == ["N3", "P3"]


def test_missing_node_fails():
    circuit = read_netlist(CASES / "switch_path.spice")
    with pytest.raises(MissingNodeError, match="no node Q"):
        count_loads(circuit, ["A", "Q", "X"])


def test_path_that_skips_a_stage_fails():
    circuit = read_netlist(CASES / "switch_path.spice")
    with pytest.raises(CriticalPathError, match="no device gated by A drives M2"):
        count_loads(circuit, ["A", "M2", "X"])


def test_missing_rail_fails():
    with pytest.raises(MissingNodeError, match="port VDD missing"):
        longest_path(read_netlist(CASES / "switch_no_supply.spice"))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_counts_beside_table_1(cell):
    load = count_loads(read_netlist(netlist_path(cell)))
    paper = PAPER_TABLE[cell]
    print(f"{cell}: {' > '.join(load.path)}, internal {load.internal_count[0]}Cgp+{load.internal_count[1]}Cgn, "
          f"with first stage {load.full_count[0]}Cgp+{load.full_count[1]}Cgn ({load.full_ff:.2f} fF), "
          f"Table 1 {paper[0]}Cgp+{paper[1]}Cgn")
    assert load.path[0] == "A" and load.path[-1] in ("X", "XN")
    assert len(load.path) == 4


def test_oxide_capacitance_matches_model_cards():
    cards = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    assert cards.is_file(), f"{cards}: model cards not found, set PDK_ROOT"
    text = cards.read_text()
    for kind in ("nmos", "pmos"):
        match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", text)
        assert match, f"no toxo for sg13_lv_{kind} in {cards}"
        cox = 8.8541878128e-12 * 3.9 / float(match.group(1)) * 1e3
        print(f"{kind}: toxo {match.group(1)} m, Cox {cox:.3f} fF/um2")
        assert COX_FF_PER_UM2[kind] == pytest.approx(cox, rel=1e-6)
    assert re.search(r"epsroxo\s*=\s*3\.9\b", text)


def test_study_table_matches_command():
    netlists = [str(netlist_path(cell).relative_to(ROOT)) for cell in CELLS]
    run = subprocess.run([sys.executable, "-m", "xorkit.critical_path", *netlists],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    study = (ROOT / "doc" / "study.rst").read_text()
    assert run.stdout.strip() in study, "doc/study.rst does not hold the table that xorkit.critical_path prints"


def test_extracted_capacitance_sums_every_capacitor_on_a_node(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VDD VSS\n"
                       "X0 Y A VSS VSS sg13_lv_nmos w=0.31u l=0.13u\n"
                       "Cw0 A VDD 1.5e-15\nCw1 VSS a 0.25f\nCw2 Y VDD 4e-15\n.ends cell\n")
    assert critical_path.extracted_capacitance(netlist, "A") == pytest.approx(1.75)
    assert critical_path.extracted_capacitance(netlist, "Y") == pytest.approx(4.0)


def test_extracted_capacitance_fails_on_missing_input(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VDD VSS\nCw0 A VDD 1f\nCw1 A Y\n.ends cell\n")
    with pytest.raises(critical_path.CriticalPathError, match="capacitor without a value"):
        critical_path.extracted_capacitance(netlist, "A")
    netlist.write_text(".subckt cell A Y VDD VSS\nCw0 A VDD 1f\n.ends cell\n")
    with pytest.raises(critical_path.CriticalPathError, match="no net Z"):
        critical_path.extracted_capacitance(netlist, "Z")
    with pytest.raises(critical_path.CriticalPathError, match="no extracted netlist"):
        critical_path.extracted_capacitance(tmp_path / "none.spice", "A")


def test_extracted_capacitance_keeps_to_its_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y VDD VSS\nC0 A VDD 9f\n.ends other\n"
                       ".subckt cell A Y VDD VSS\nC1 A VDD 1f\n.ends cell\n")
    assert critical_path.extracted_capacitance(netlist, "A", "cell") == pytest.approx(1.0)
    assert critical_path.extracted_capacitance(netlist, "A", "other") == pytest.approx(9.0)
    assert critical_path.extracted_capacitance(netlist, "A") == pytest.approx(10.0)
