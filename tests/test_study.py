import pytest

from xorkit import study


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def full_values():
    lines = ["row,where,value,unit,netlist"]
    for cell, prefix, toggle, outputs in study.ROWS:
        for out in outputs:
            for index, case in enumerate(study.CASES):
                lines.append(f"toggle_{toggle}_{out}_{case},typ_1p20V_25C,{1.0 + index},GHz,layout")
            lines.append(f"fo4_{prefix}_{out}_tavg,typ_1p20V_25C,100,ps,layout")
        lines.append(f"fo4_{prefix}_energy,typ_1p20V_25C,20,fJ,layout")
    return "\n".join(lines) + "\n"


def test_slowest_rate_in_both_orders():
    assert study.slowest([0.9, 0.4]) == 0.4
    assert study.slowest([0.4, 0.9]) == 0.4
    with pytest.raises(study.StudyError):
        study.slowest([])


def test_the_table_ranks_by_the_slowest_case(tmp_path):
    text = full_values().replace("toggle_kitxor2_x_a_b0,typ_1p20V_25C,1.0", "toggle_kitxor2_x_a_b0,typ_1p20V_25C,5.0")
    text = text.replace("toggle_kim22_xn_a_b0,typ_1p20V_25C,1.0", "toggle_kim22_xn_a_b0,typ_1p20V_25C,0.5")
    values = study.read_values(write(tmp_path, text))
    areas = {"xk_xorxnor2_kim22_1": 61.69, "xk_xor2_1": 87.09, "sg13g2_xor2_1": 14.5152}
    table = study.rows(values, areas)
    assert [row[0] for row in table] == ["sg13g2_xor2_1", "xk_xor2_1", "xk_xorxnor2_kim22_1"]
    assert table[0][1] == "2" and table[2][1] == "0.5"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no values"):
        study.read_values(tmp_path / "none.csv")
    with pytest.raises(study.StudyError, match="not signoff's values table"):
        study.read_values(write(tmp_path, "a,b\n1,2\n"))
    with pytest.raises(study.StudyError, match="unreadable value"):
        study.read_values(write(tmp_path, "row,where,value\nx,typ_1p20V_25C,fast\n"))
    values = study.read_values(write(tmp_path, "row,where,value\nx,typ_1p20V_25C,1\n"))
    with pytest.raises(study.StudyError, match="no row toggle_kim22_x_a_b0"):
        study.rows(values, {})
