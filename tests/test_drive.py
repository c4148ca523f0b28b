import os
from pathlib import Path

import pytest

from conftest import miss
from xorkit import ROOT, datasheet, verilog

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER = "slow_1p08V_125C"

# output, reference cell of the kit with the same drive
DRIVES = [
    ("xk_inv_4", "Y", "sg13g2_inv_4"),
    ("xk_xorxnor2_kim22_1", "X", "sg13g2_inv_1"),
    ("xk_xorxnor2_kim22_1", "XN", "sg13g2_inv_1"),
    ("xk_xor2_1", "X", "sg13g2_inv_1"),
    ("xk_xorxnor2_kk14_1", "X", "sg13g2_inv_1"),
    ("xk_xorxnor2_kk14_1", "XN", "sg13g2_inv_1"),
    ("xk_xorxnor2_kn17_1", "X", "sg13g2_inv_1"),
    ("xk_xorxnor2_kn17_1", "XN", "sg13g2_inv_1"),
    ("xk_xorxnor2_kim19_1", "X", "sg13g2_inv_1"),
    ("xk_xorxnor2_kim19_1", "XN", "sg13g2_inv_1"),
    ("xk_xor2tg_1", "X", "sg13g2_inv_1"),
    ("xk_buf_4", "X", "sg13g2_buf_4"),
]
# output pin of each reference cell
REFERENCE_PINS = {"sg13g2_inv_1": "Y", "sg13g2_inv_4": "Y", "sg13g2_buf_4": "X"}
KINDS = ["rise_transition", "fall_transition"]


def kit_cell(name):
    """One cell group of the kit's Liberty, read on its own."""
    path = KIT_LIB / f"sg13g2_stdcell_{CORNER}.lib"
    text = path.read_text()
    start = text.index(f"cell ({name})")
    depth, end = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
        end += 1
    return verilog.parse("library (kit) {\n" + text[start:end + 1] + "\n}\n", str(path))


drive = datasheet.output_resistance


@pytest.mark.parametrize("cell,output,reference,kind", [
    pytest.param(cell, output, reference, kind, id=f"{cell}-{output}-{kind}",
                 marks=miss(f"drive:{cell}:{output}:{kind.split('_')[0]}"))
    for cell, output, reference in DRIVES for kind in KINDS])
def test_drive_meets_the_kit_cell(cell, output, reference, kind):
    ours = drive(verilog.read_library(ROOT / "lib" / f"xorkit_{CORNER}.lib"), cell, output, kind)
    theirs = drive(kit_cell(reference), reference, REFERENCE_PINS[reference], kind)
    print(f"{cell}/{output} {kind}: {ours:.3f} kohm against {reference} {theirs:.3f} kohm")
    assert ours <= theirs


def test_drive_picks_the_weakest_arc(tmp_path):
    # at the fastest edge the first arc to X rises 0.001 ns over 0.019 pF, the second not at all
    case = ROOT / "tests" / "cases" / "verilog_arcs.lib"
    assert drive(verilog.read_library(case), "xk_xorxnor2_kim22_1", "X", "cell_rise") == pytest.approx(0.001 / 0.019)
    swapped = tmp_path / "swapped.lib"
    text = case.read_text()
    swapped.write_text(text.replace('"0.011, 0.012"', '"0.1, 0.1"', 1).replace('values ("0.1, 0.1", "0.1, 0.0711")',
                                                                            'values ("0.011, 0.012", "0.1, 0.0711")', 1))
    assert drive(verilog.read_library(swapped), "xk_xorxnor2_kim22_1", "X", "cell_rise") == pytest.approx(0.001 / 0.019)
