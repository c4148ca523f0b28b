import pytest

from xorkit import ROOT, verilog

CASE = ROOT / "tests" / "cases" / "verilog_arcs.lib"


def test_specify_takes_the_named_grid_point_rise_then_fall():
    lines = verilog.module("xk_xorxnor2_kim22_1", verilog.read_library(CASE))
    print("\n".join(lines))
    assert "    if (B == 1'b0) (A +=> X) = (0.0345, 0.0567);" in lines
    assert "    if (B == 1'b1) (A -=> X) = (0.0711, 0.0822);" in lines
    assert "  assign XN = ~(A ^ B);" in lines
    # a default arc beside split ones is ifnone; an arc with no split one stays plain
    assert "    ifnone (A => XN) = (0.0955, 0.0966);" in lines
    assert "    (B => XN) = (0.0977, 0.0988);" in lines


def test_table_value_names_its_point():
    library = verilog.read_library(CASE)
    timing = library.find("cell", "xk_xorxnor2_kim22_1").find("pin", "X").each("timing")[0]
    assert verilog.table_value(timing, "cell_rise") == (0.0345, 0.1, 0.02)
    assert verilog.table_value(timing, "cell_fall", 0, 1) == (0.014, 0.01, 0.02)


def test_conditions():
    assert verilog.condition('"!B"') == "B == 1'b0"
    assert verilog.condition("A") == "A == 1'b1"
    assert verilog.condition("!A & B") == "~A & B"


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(verilog.LibertyError, match="no Liberty file"):
        verilog.read_library(tmp_path / "none.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text(CASE.read_text().replace("timing_sense : positive_unate;", "timing_sense : positive_unate"))
    with pytest.raises(verilog.LibertyError, match=r"bad.lib:\d+"):
        verilog.read_library(bad)
    with pytest.raises(verilog.LibertyError, match=r"no cell \(xk_xor2_1\)"):
        verilog.module("xk_xor2_1", verilog.read_library(CASE))


def test_a_table_of_the_wrong_shape_fails(tmp_path):
    short = tmp_path / "short.lib"
    short.write_text(CASE.read_text().replace('"0.021, 0.0345"', '"0.021"'))
    timing = verilog.read_library(short).find("cell", "xk_xorxnor2_kim22_1").find("pin", "X").each("timing")[0]
    with pytest.raises(verilog.LibertyError, match="not 2 by 2"):
        verilog.table_value(timing, "cell_rise")
