import re
import tomllib

import pytest

from xorkit import rules as rule_table
from xorkit.layout import finger_count

TABLE = rule_table.RULES_PATH.read_text()
ENTRIES = [(group, key, entry)
           for group, entries in tomllib.loads(TABLE).items() if isinstance(entries, dict) and "value" not in entries
           for key, entry in entries.items()]
RULED = [(group, key, entry) for group, key, entry in ENTRIES if "rule" in entry]


def load_text(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return rule_table.load(path)


def section(text, group):
    """Span of a [group] section of the table text."""
    start = text.index(f"[{group}]\n")
    end = text.find("\n[", start + 1)
    return start, len(text) if end < 0 else end


def replace(text, group, key, value):
    """Set one entry's value in its section of the table text."""
    start, end = section(text, group)
    body, count = re.subn(rf"(?m)^({key} = {{ value = )[^,}}]+", rf"\g<1>{value}", text[start:end])
    assert count == 1, f"{group}.{key}"
    return text[:start] + body + text[end:]


def drop(text, group, key):
    start, end = section(text, group)
    body, count = re.subn(rf"(?m)^{key} = .*\n", "", text[start:end])
    assert count == 1, f"{group}.{key}"
    return text[:start] + body + text[end:]


def test_committed_table_gives_the_frame():
    frame = rule_table.frame(rule_table.load())
    print(f"frame: NMOS window {frame.nmos_window} um, PMOS window {frame.pmos_window} um, "
          f"side legs {frame.side_setback} um in")
    assert frame.nmos_window == pytest.approx(2.04)
    assert frame.pmos_window == pytest.approx(2.04)
    assert frame.ptap_top == pytest.approx(3.15)
    assert frame.nwell_bottom == pytest.approx(3.39)
    assert frame.ntap_top == pytest.approx(6.93)
    assert frame.nwell_top == pytest.approx(7.17)
    assert frame.nwell_step == pytest.approx(5.81)
    assert frame.side_setback == pytest.approx(0.55)


@pytest.mark.parametrize("group, key, entry", RULED, ids=[f"{g}.{k}" for g, k, _ in RULED])
def test_value_one_step_under_its_rule_fails(tmp_path, group, key, entry):
    load_text(tmp_path, replace(TABLE, group, key, entry["min"]))
    under = round(entry["min"] - 0.005, 4)
    name = f"{group}.{key}"
    with pytest.raises(rule_table.RuleError, match=rf"{re.escape(name)}: value .* (is below|is not positive)"):
        load_text(tmp_path, replace(TABLE, group, key, under))


@pytest.mark.parametrize("group, key, entry", ENTRIES, ids=[f"{g}.{k}" for g, k, _ in ENTRIES])
def test_missing_entry_fails(tmp_path, group, key, entry):
    if key not in rule_table.REQUIRED.get(group, []):
        pytest.fail(f"{group}.{key} is in the table but the loader never reads it")
    with pytest.raises(rule_table.RuleError, match=rf"missing {group}\.{key}"):
        load_text(tmp_path, drop(TABLE, group, key))


@pytest.mark.parametrize("group, key, entry", ENTRIES, ids=[f"{g}.{k}" for g, k, _ in ENTRIES])
def test_garbled_value_fails(tmp_path, group, key, entry):
    with pytest.raises(rule_table.RuleError, match=rf"{group}\.{key}: value 'wide' is not a number"):
        load_text(tmp_path, replace(TABLE, group, key, '"wide"'))


def test_off_grid_value_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"ring.width: value 0.302 is off the 0.005 um grid"):
        load_text(tmp_path, replace(TABLE, "ring", "width", "0.302"))


def test_negative_value_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"nwell.kit_intrusion: value -0.3 is not positive"):
        load_text(tmp_path, replace(TABLE, "nwell", "kit_intrusion", "-0.30"))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"garbled rule table"):
        load_text(tmp_path, TABLE.replace("[ring]", "[ring", 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rule_table.RuleError, match=r"no rule table"):
        rule_table.load(tmp_path / "none.toml")


def test_entry_without_rule_or_source_fails(tmp_path):
    text = TABLE.replace('rule = "M1.d / site width", section = "5.16 Metal1", min = 0.19 }',
                         'section = "5.16 Metal1", min = 0.19 }', 1)
    with pytest.raises(rule_table.RuleError, match=r"rail.width: the entry names no rule"):
        load_text(tmp_path, text)


def test_kit_psd_just_past_psd_b_fails(tmp_path):
    # the ptap ring's pSD stands 0.52 um in, so a kit pSD 0.21 um in leaves exactly pSD.b
    rule_table.frame(load_text(tmp_path, replace(TABLE, "psd", "kit_intrusion", "0.21")))
    with pytest.raises(rule_table.RuleError, match=r"pSD.b"):
        rule_table.frame(load_text(tmp_path, replace(TABLE, "psd", "kit_intrusion", "0.215")))


def test_kit_nwell_past_the_inset_fails(tmp_path):
    # a kit NWell reaching past the stepped NWell edge would leave a notch under NW.b
    rule_table.frame(load_text(tmp_path, replace(TABLE, "nwell", "kit_intrusion", "0.31")))
    with pytest.raises(rule_table.RuleError, match=r"stepped NWell edge"):
        rule_table.frame(load_text(tmp_path, replace(TABLE, "nwell", "kit_intrusion", "0.315")))


def test_side_legs_follow_the_wider_rule(tmp_path):
    # NW.f past the kit's NWell (0.30 + 0.24) or NW.e inside the inset (0.31 + 0.24)
    assert rule_table.frame(rule_table.load()).side_setback == pytest.approx(0.55)
    rules = load_text(tmp_path, replace(TABLE, "ring", "ptap_nwell_space", "0.26"))
    assert rule_table.frame(rules).side_setback == pytest.approx(0.56)


def test_finger_count_steps_just_past_a_whole_window():
    assert finger_count(3.86, 1.93, 0.005) == (2, 1.93)
    assert finger_count(3.865, 1.93, 0.005) == (3, 1.29)
    assert finger_count(4.48, 1.93, 0.005) == (3, 1.495)


def kit_intrusions():
    """Widest NWell and PMOS-band pSD past a side edge over the kit's cells, and the cells."""
    import os
    from pathlib import Path

    import klayout.db as db

    gds = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    layout = db.Layout()
    layout.read(str(gds))
    widest = {"nwell": (0, set()), "psd": (0, set())}
    for cell in layout.each_cell():
        box = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
        if not cell.name.startswith("sg13g2_") or box.empty():
            continue
        band = db.Region(db.Box(box.left - 1000, 400, box.right + 1000, 3400))
        for name, spec in (("nwell", (31, 0)), ("psd", (14, 0))):
            shapes = db.Region(cell.begin_shapes_rec(layout.layer(*spec))) & band
            if shapes.is_empty():
                continue
            reach = max(box.left - shapes.bbox().left, shapes.bbox().right - box.right)
            if reach > widest[name][0]:
                widest[name] = (reach, {cell.name})
            elif reach == widest[name][0]:
                widest[name][1].add(cell.name)
    return {name: (reach / 1000, cells) for name, (reach, cells) in widest.items()}


def test_kit_intrusions_match_the_kit_gds():
    table = tomllib.loads(TABLE)
    measured = kit_intrusions()
    for group in ("nwell", "psd"):
        reach, cells = measured[group]
        entry = table[group]["kit_intrusion"]
        print(f"{group}: widest {reach} um past an edge in {sorted(cells)}; table {entry['value']} um")
        assert entry["value"] == pytest.approx(reach)
        assert any(name in entry["source"] for name in cells)
