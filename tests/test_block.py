# Demonstrator block tests

import importlib.util
import subprocess

import klayout.db as db

from xorkit import ROOT

BLOCK = ROOT / "block" / "prbs_parity"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "prbs_parity" / "base"


def strap_check():
    spec = importlib.util.spec_from_file_location("strap_check", BLOCK / "strap_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def strap_layout(path, foreign_box):
    """One placed xk_ cell with a Metal2 strap, and one routed Metal2 box beside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal2 = layout.layer(10, 0)
    cell = layout.create_cell("xk_probe_1")
    cell.shapes(metal2).insert(db.DBox(0.62, 2.55, 0.82, 5.01))
    top = layout.create_cell("block")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(10.0, 20.0))))
    top.shapes(metal2).insert(foreign_box)
    layout.write(str(path))
    return path


def test_routed_netlist_runs_prbs7_and_both_parity_trees():
    netlist = RESULTS / "6_final.v"
    assert netlist.exists(), f"no routed netlist {netlist}; run make -f block/prbs_parity/block.mk block"
    print(f"simulating {netlist}")
    run = subprocess.run(["make", "--no-print-directory", "-f", str(BLOCK / "block.mk"), "prbs-test"],
                         cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    print(run.stderr)
    assert run.returncode == 0
    assert "PASS" in run.stdout.splitlines()


def test_strap_check_finds_a_via_pad_on_a_strap(tmp_path):
    # a 1.84 um by 0.29 um stack pad across the strap at the centre rail
    gds = strap_layout(tmp_path / "short.gds", db.DBox(10.0, 23.635, 11.84, 23.925))
    problems, figures = strap_check().check(gds)
    print("\n".join(problems))
    assert figures["cells"] == 1
    assert any("(short)" in problem for problem in problems)


def test_strap_check_finds_metal2_too_close(tmp_path):
    gds = strap_layout(tmp_path / "close.gds", db.DBox(11.0, 23.635, 12.84, 23.925))
    problems, _ = strap_check().check(gds)
    print("\n".join(problems))
    assert problems and not any("(short)" in problem for problem in problems)


def test_strap_check_passes_a_clear_strap(tmp_path):
    gds = strap_layout(tmp_path / "clear.gds", db.DBox(12.0, 23.635, 13.84, 23.925))
    problems, figures = strap_check().check(gds)
    print(problems, figures)
    assert problems == []
    assert 1.17 < figures["nearest_um"] < 1.19
