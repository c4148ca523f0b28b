"""Guard-ring check tests"""

import os
import subprocess
import sys

import pytest

from cases import ring_layouts as rl
from xorkit import ROOT


def run_check(*args):
    command = [sys.executable, "-m", "xorkit.ring_check", *map(str, args)]
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    print("running", " ".join(command[3:]))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="")
    return result


def verdicts(result):
    """Map each cell to its PASS or FAIL line."""
    lines = {}
    for line in result.stdout.splitlines():
        if line.startswith(("PASS ", "FAIL ")):
            name = line.split()[1].rstrip(":")
            assert name not in lines, f"{name} has two verdict lines"
            lines[name] = line
    return lines


def assert_fails(result, name, text):
    line = verdicts(result)[name]
    assert result.returncode != 0
    assert line.startswith(f"FAIL {name}: ")
    assert text in line


def assert_passes(result, name):
    assert result.returncode == 0
    assert verdicts(result)[name].startswith(f"PASS {name}")


# closed rings

def test_closed_ring_passes(tmp_path):
    path = rl.inverter("xk_ring_ok").write(tmp_path / "xk_ring_ok.gds")
    result = run_check(path)
    assert_passes(result, "xk_ring_ok")
    assert "ptap ring (0.000, -0.150; 2.880, 3.150) holes 1 contacts 6 rail VSS gates 1" in result.stdout
    assert "ntap ring (0.000, 3.630; 2.880, 6.930) holes 1 contacts 6 rail VDD gates 1" in result.stdout
    assert "ptap ring (0.000, 7.410; 2.880, 7.710) holes 0 contacts 6 rail VSS gates 0" in result.stdout


# ring gaps

@pytest.mark.parametrize("leg", sorted(rl.PTAP_GAPS))
def test_ptap_gap_fails(tmp_path, leg):
    drawing = rl.inverter("xk_ptap_gap")
    drawing.cut("activ", *rl.PTAP_GAPS[leg])
    result = run_check(drawing.write(tmp_path / "xk_ptap_gap.gds"))
    assert_fails(result, "xk_ptap_gap", f"NMOS gate at {rl.NMOS_GATE} lies in no closed ptap ring")
    assert "ntap ring" not in verdicts(result)["xk_ptap_gap"]


@pytest.mark.parametrize("leg", sorted(rl.NTAP_GAPS))
def test_ntap_gap_fails(tmp_path, leg):
    drawing = rl.inverter("xk_ntap_gap")
    drawing.cut("activ", *rl.NTAP_GAPS[leg])
    result = run_check(drawing.write(tmp_path / "xk_ntap_gap.gds"))
    assert_fails(result, "xk_ntap_gap", f"PMOS gate at {rl.PMOS_GATE} lies in no closed ntap ring")


def test_psd_gap_fails(tmp_path):
    drawing = rl.inverter("xk_psd_gap")
    drawing.cut("psd", 1.00, -0.18, 1.00 + rl.STEP, 0.18)
    result = run_check(drawing.write(tmp_path / "xk_psd_gap.gds"))
    assert_fails(result, "xk_psd_gap", "lies in no closed ptap ring")


def test_kissing_corner_fails(tmp_path):
    drawing = rl.inverter("xk_kiss")
    drawing.cut("activ", 0.55, 1.00, 0.70, 1.05)
    drawing.cut("activ", 0.70, 1.05, 0.85, 1.10)
    result = run_check(drawing.write(tmp_path / "xk_kiss.gds"))
    assert_fails(result, "xk_kiss", "lies in no closed ptap ring")


# legs that two rings or two holes share

def test_abutted_pair_keeps_one_hole_a_cell(tmp_path):
    # the check judges one cell at a time, so a pair fails for its two holes a half
    result = run_check(rl.abutted_pair("xk_pair").write(tmp_path / "xk_pair.gds"))
    assert "ptap ring (0.000, -0.150; 5.760, 3.150) holes 2 contacts 12 rail VSS gates 2" in result.stdout
    assert "ntap ring (0.000, 3.630; 5.760, 6.930) holes 2 contacts 12 rail VDD gates 2" in result.stdout
    assert_fails(result, "xk_pair", "NMOS gates lie in 2 holes")
    assert "lies in no closed" not in result.stdout


@pytest.mark.parametrize("strip, x, message", [
    ("VSS", 1.20, f"NMOS gate at {rl.NMOS_GATE}"),
    ("VSS", rl.CELL_WIDTH + 1.20, "NMOS gate at (4.345, 0.990)"),
    ("VDD", 1.20, f"PMOS gate at {rl.PMOS_GATE}"),
    ("VDD", rl.CELL_WIDTH + 1.20, "PMOS gate at (4.345, 4.880)"),
])
def test_shared_strip_cut_under_a_ring_opens_it(tmp_path, strip, x, message):
    # the tap strip is the bottom leg of both cells' rings
    drawing = rl.abutted_pair("xk_pair_cut")
    y0 = -0.15 if strip == "VSS" else 3.63
    drawing.cut("activ", x, y0, x + rl.STEP, y0 + 0.30)
    result = run_check(drawing.write(tmp_path / "xk_pair_cut.gds"))
    assert_fails(result, "xk_pair_cut", f"{message} lies in no closed")
    assert result.stdout.count("lies in no closed") == 1


@pytest.mark.parametrize("strip", ["VSS", "VDD"])
def test_shared_strip_cut_between_rings_opens_none(tmp_path, strip):
    # between the two cells' side legs the strip closes neither ring
    drawing = rl.abutted_pair("xk_pair_junction")
    y0 = -0.15 if strip == "VSS" else 3.63
    drawing.cut("activ", rl.CELL_WIDTH, y0, rl.CELL_WIDTH + rl.STEP, y0 + 0.30)
    result = run_check(drawing.write(tmp_path / "xk_pair_junction.gds"))
    assert "lies in no closed" not in result.stdout
    kind = "ptap" if strip == "VSS" else "ntap"
    lines = [line for line in result.stdout.splitlines() if f"{kind} ring" in line and "gates 1" in line]
    assert len(lines) == 2 and all(f"holes 1 contacts 6 rail {strip} gates 1" in line for line in lines)


def test_two_holes_in_one_half_fail(tmp_path):
    result = run_check(rl.shared_leg("xk_two_holes").write(tmp_path / "xk_two_holes.gds"))
    assert_fails(result, "xk_two_holes", "NMOS gates lie in 2 holes")


def test_shared_leg_cut_leaves_one_closed_ring(tmp_path):
    # cutting the leg between two holes merges them into one hole of a closed ring
    drawing = rl.shared_leg("xk_leg_cut")
    middle = drawing.width / 2
    drawing.cut("activ", middle - 0.15, 1.00, middle + 0.15, 1.00 + rl.STEP)
    result = run_check(drawing.write(tmp_path / "xk_leg_cut.gds"))
    assert_passes(result, "xk_leg_cut")
    assert "holes 1 contacts 12 rail VSS gates 2" in result.stdout


# Metal1 path to the rail

def test_metal_break_fails(tmp_path):
    drawing = rl.inverter("xk_m1_break")
    drawing.cut("metal1", 0.10, -0.22, 0.10 + rl.STEP, 0.22)
    result = run_check(drawing.write(tmp_path / "xk_m1_break.gds"))
    assert_fails(result, "xk_m1_break", "ptap ring at (0.000, -0.150; 2.880, 3.150) does not reach VSS through Metal1")


def test_uncontacted_ring_fails(tmp_path):
    drawing = rl.inverter("xk_no_cont")
    drawing.cut("cont", 0, -0.10, drawing.width, 0.10)
    result = run_check(drawing.write(tmp_path / "xk_no_cont.gds"))
    assert_fails(result, "xk_no_cont", "holds gates but has no contacts")


def test_wrong_rail_fails(tmp_path):
    drawing = rl.inverter("xk_wrong_rail")
    drawing.labels = [(layer, "VDD" if y == 0.0 else text, x, y) for layer, text, x, y in drawing.labels]
    result = run_check(drawing.write(tmp_path / "xk_wrong_rail.gds"))
    assert_fails(result, "xk_wrong_rail", "does not reach VSS through Metal1")


def test_pin_label_passes(tmp_path):
    drawing = rl.inverter("xk_pin_label")
    drawing.labels = [("pin", text, x, y) for _, text, x, y in drawing.labels]
    result = run_check(drawing.write(tmp_path / "xk_pin_label.gds"))
    assert_passes(result, "xk_pin_label")


# gates outside rings

def test_stray_nmos_fails(tmp_path):
    drawing = rl.Drawing("xk_stray", width=8 * rl.PITCH)
    rl.frame(drawing, ptap_right=6 * rl.PITCH)
    rl.nmos(drawing)
    rl.pmos(drawing)
    rl.nmos(drawing, x1=3.00, x2=3.60, gate=3.20)
    result = run_check(drawing.write(tmp_path / "xk_stray.gds"))
    line = verdicts(result)["xk_stray"]
    assert_fails(result, "xk_stray", "NMOS gate at (3.265, 0.990) lies in no closed ptap ring")
    assert rl.NMOS_GATE not in line


def test_unclassified_gate_fails(tmp_path):
    drawing = rl.inverter("xk_odd_gate")
    drawing.box("psd", 1.35, 0.40, 1.45, 0.90)
    result = run_check(drawing.write(tmp_path / "xk_odd_gate.gds"))
    assert_fails(result, "xk_odd_gate", f"gate at {rl.NMOS_GATE} is neither NMOS nor PMOS")


# unreadable inputs

def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "xk_absent.gds")
    assert_fails(result, "xk_absent", "no such file")


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "xk_garbage.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    result = run_check(path)
    assert_fails(result, "xk_garbage", "cannot read")


def test_file_without_layers_fails(tmp_path):
    drawing = rl.Drawing("xk_empty")
    drawing.box("boundary", 0, 0, drawing.width, rl.HEIGHT)
    result = run_check(drawing.write(tmp_path / "xk_empty.gds"))
    assert_fails(result, "xk_empty", "no Activ")


def test_several_top_cells_fail(tmp_path):
    path = rl.inverter("xk_two_tops").write(tmp_path / "xk_two_tops.gds", extra_tops=["xk_other"])
    result = run_check(path)
    assert_fails(result, "xk_two_tops", "several top cells")


# device-free cells

def test_no_devices_passes(tmp_path):
    drawing = rl.Drawing("xk_fill")
    rl.frame(drawing)
    result = run_check("--no-devices", "xk_fill", drawing.write(tmp_path / "xk_fill.gds"))
    assert_passes(result, "xk_fill")
    assert verdicts(result)["xk_fill"] == "PASS xk_fill: no devices"


def test_ring_without_devices_needs_flag(tmp_path):
    drawing = rl.Drawing("xk_fill")
    rl.frame(drawing)
    result = run_check(drawing.write(tmp_path / "xk_fill.gds"))
    assert_fails(result, "xk_fill", "Activ but no GatPoly")


def test_no_devices_with_gate_fails(tmp_path):
    path = rl.inverter("xk_not_fill").write(tmp_path / "xk_not_fill.gds")
    result = run_check("--no-devices", "xk_not_fill", path)
    assert_fails(result, "xk_not_fill", "named with --no-devices but has 2 gates")


# several cells on one line

@pytest.mark.parametrize("order", ["fail_first", "pass_first"])
def test_two_cells_each_get_a_line(tmp_path, order):
    good = rl.inverter("xk_good").write(tmp_path / "xk_good.gds")
    bad_drawing = rl.inverter("xk_bad")
    bad_drawing.cut("activ", *rl.PTAP_GAPS["top"])
    bad = bad_drawing.write(tmp_path / "xk_bad.gds")
    paths = [bad, good] if order == "fail_first" else [good, bad]
    result = run_check(*paths)
    assert result.returncode != 0
    lines = verdicts(result)
    assert set(lines) == {"xk_good", "xk_bad"}
    assert lines["xk_good"] == "PASS xk_good"
    assert "lies in no closed ptap ring" in lines["xk_bad"]
    names = [line.split()[1].rstrip(":") for line in result.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]
    assert names == [path.stem for path in paths]
