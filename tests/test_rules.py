import re

import pytest

from xorkit import rules as rule_table

TABLE = rule_table.RULES_PATH.read_text()


def load_text(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return rule_table.load(path)


def replace(text, key, value):
    """Set one entry's value in a section of the table text."""
    pattern = rf"(?m)^({key} = {{ value = )[0-9.]+"
    changed, count = re.subn(pattern, rf"\g<1>{value}", text)
    assert count >= 1, key
    return changed


def test_committed_table_gives_the_frame():
    frame = rule_table.frame(rule_table.load())
    print(f"frame: NMOS window {frame.nmos_window} um, PMOS window {frame.pmos_window} um")
    assert frame.nmos_window == pytest.approx(0.31)
    assert frame.pmos_window == pytest.approx(0.68)
    assert frame.ptap_top == pytest.approx(1.42)
    assert frame.ntap_bottom == pytest.approx(1.99)


def test_value_at_its_rule_passes(tmp_path):
    rules = load_text(tmp_path, replace(TABLE, "nmos_gate_spacing", "0.33"))
    assert rules.ring.nmos_gate_spacing == pytest.approx(0.33)


def test_value_5nm_under_its_rule_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"ring.nmos_gate_spacing.*below 0.33 of pSD.j"):
        load_text(tmp_path, replace(TABLE, "nmos_gate_spacing", "0.325"))


def test_missing_key_fails(tmp_path):
    text = re.sub(r"(?m)^setback = .*\n", "", TABLE)
    with pytest.raises(rule_table.RuleError, match=r"missing ring.setback"):
        load_text(tmp_path, text)


def test_off_grid_value_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"ring.width: value 0.302 is off the 0.005 um grid"):
        load_text(tmp_path, TABLE.replace("[ring]\nwidth = { value = 0.30", "[ring]\nwidth = { value = 0.302"))


def test_negative_value_fails(tmp_path):
    text = TABLE.replace("setback = { value = 0.19", "setback = { value = -0.19")
    with pytest.raises(rule_table.RuleError, match=r"ring.setback: value -0.19 is not positive"):
        load_text(tmp_path, text)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"garbled rule table"):
        load_text(tmp_path, TABLE.replace("[ring]", "[ring", 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"no rule table"):
        rule_table.load(tmp_path / "none.toml")


def test_entry_without_rule_or_source_fails(tmp_path):
    text = TABLE.replace('rule = "M1.a", section = "5.16 Metal1", min = 0.16 }',
                         'section = "5.16 Metal1", min = 0.16 }', 1)
    with pytest.raises(rule_table.RuleError, match=r"rail.width: the entry names no rule"):
        load_text(tmp_path, text)


def test_nwell_edge_just_inside_nw_f_fails(tmp_path):
    # the ptap ring top stays at 1.42 um, so an NWell edge at 1.655 um is 0.235 um away
    rules = load_text(tmp_path, replace(TABLE, "edge", "1.655"))
    with pytest.raises(rule_table.RuleError, match=r"NW.f"):
        rule_table.frame(rules)
    rules = load_text(tmp_path, replace(TABLE, "edge", "1.66"))
    assert rule_table.frame(rules).ntap_bottom == pytest.approx(1.90)


def test_finger_count_steps_just_past_a_whole_window():
    assert rule_table.fingers(3.10, 0.31) == (10, 0.31)
    assert rule_table.fingers(3.105, 0.31) == (11, 0.31)
