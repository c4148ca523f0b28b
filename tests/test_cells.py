import importlib.util
import re

import klayout.db as db
import pytest

from xorkit import ROOT, catalog, lef, pcells, rules as rule_table

BUILT = ["xk_fill_1", "xk_inv_4", "xk_xorxnor2_kim22_1", "xk_xor2_1", "xk_xorxnor2_kk14_1",
         "xk_xorxnor2_kn17_1", "xk_xorxnor2_kim19_1", "xk_xor2tg_1", "xk_buf_4"]


def generator(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    paths = {}
    for name in BUILT:
        print(f"building {name}")
        paths[name] = generator(name).build().write(out / f"{name}.gds")
    return paths


def schematic_widths(name):
    """Total width of each device type in a cell's schematic."""
    totals = {"sg13_lv_nmos": 0.0, "sg13_lv_pmos": 0.0}
    text = (ROOT / "cells" / name / f"{name}.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XM" and len(fields) > 5 and fields[5] in totals:
            width = re.search(r"\bw=([0-9.]+)u", line)
            totals[fields[5]] += float(width.group(1))
    return totals


@pytest.mark.parametrize("name", BUILT)
def test_gds_is_one_flat_cell(built, name):
    layout = db.Layout()
    layout.read(str(built[name]))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]
    assert layout.cells() == 1


def test_inv_4_fingers_meet_x4():
    rules = rule_table.load()
    (nmos, n_width), (pmos, p_width) = generator("xk_inv_4").fingers(rules)
    nmos_total, pmos_total = nmos * n_width, pmos * p_width
    print(f"xk_inv_4: {nmos} NMOS fingers of {n_width} um ({nmos_total:.3f} um), "
          f"{pmos} PMOS fingers of {p_width} um ({pmos_total:.3f} um)")
    assert (nmos, pmos) == (2, 3)
    assert nmos_total >= 2.96 * 1.02 and pmos_total >= 4.48 * 1.02
    widths = schematic_widths("xk_inv_4")
    assert widths["sg13_lv_nmos"] == pytest.approx(nmos_total)
    assert widths["sg13_lv_pmos"] == pytest.approx(pmos_total)


def via_sites(rect, obstructions, rules, offset=0.0):
    """Via1 places in a Metal1 pin rectangle clear of Metal2 obstructions.

    Columns are the pin's centre line and the Metal2 tracks (pitch 0.42, offset from the cell
    origin), rows the pin's centre line and the Metal1 tracks (pitch 0.48). A via keeps V1.c all
    round and V1.c1 along the rectangle's long side. This counts places, not the router's own
    choice."""
    x0, y0, x1, y1 = (value / 1000 for value in rect)
    via, enclosure, endcap = rules.via1.size, rules.via1.metal1_enclosure, rules.via1.metal1_endcap
    m2 = rules.metal2
    along_x = (x1 - x0) >= (y1 - y0)
    reach_x = via / 2 + (endcap if along_x else enclosure)
    reach_y = via / 2 + (enclosure if along_x else endcap)
    columns = {round((x0 + x1) / 2, 3)} | {round(0.42 * k + offset, 3) for k in range(-1, int(x1 / 0.42) + 2)}
    rows = {round((y0 + y1) / 2, 3)} | {round(0.48 * k, 3) for k in range(int(y1 / 0.48) + 2)}
    sites = []
    for x in sorted(columns):
        for y in sorted(rows):
            if x - reach_x < x0 - 1e-9 or x + reach_x > x1 + 1e-9:
                continue
            if y - reach_y < y0 - 1e-9 or y + reach_y > y1 + 1e-9:
                continue
            landing = (x - m2.width / 2 - m2.space, y - via / 2 - m2.endcap - m2.space,
                       x + m2.width / 2 + m2.space, y + via / 2 + m2.endcap + m2.space)
            if any(landing[0] < b[2] / 1000 and b[0] / 1000 < landing[2] and
                   landing[1] < b[3] / 1000 and b[1] / 1000 < landing[3] for b in obstructions):
                continue
            sites.append((x, y))
    return sites


# a cell on a site 0.48k from the die origin sees the 0.42 um Metal2 tracks at one of these
# offsets from its own origin
TRACK_OFFSETS = [round(0.48 * k % 0.42, 3) for k in range(7)]


@pytest.mark.parametrize("name", BUILT)
def test_signal_pins_have_two_metal2_access_points(built, name):
    rules = rule_table.load()
    cell = lef.read_cell(built[name])
    for pin in catalog.cell(name).inputs + catalog.cell(name).outputs:
        obstructions = cell["obstruction"].get("Metal2", [])
        counts = {offset: len([site for rect in cell["pins"][pin]
                               for site in via_sites(rect, obstructions, rules, offset)])
                  for offset in TRACK_OFFSETS}
        print(f"{name}/{pin}: {min(counts.values())} to {max(counts.values())} access points over "
              f"{len(counts)} track offsets")
        assert min(counts.values()) >= 2, f"{name}/{pin}: access points at each track offset {counts}"


def test_track_offsets_cover_every_site():
    assert sorted(TRACK_OFFSETS) == [0.0, 0.06, 0.12, 0.18, 0.24, 0.3, 0.36]


def test_via_sites_on_a_small_pin():
    rules = rule_table.load()
    # a 0.21 by 1.20 um strip on x = 0.72 from y = 0.40: a via needs 0.145 um above and below,
    # so rows 0.96 and 1.44 and the centre 1.00 fit, and 0.48 does not
    strip = (615, 400, 825, 1600)
    assert via_sites(strip, [], rules) == [(0.72, 0.96), (0.72, 1.0), (0.72, 1.44)]
    # with the top at 1.585 row 1.44 still fits, at 1.580 it does not
    assert (0.72, 1.44) in via_sites((615, 400, 825, 1585), [], rules)
    assert (0.72, 1.44) not in via_sites((615, 400, 825, 1580), [], rules)
    # a Metal2 obstruction at the top leaves only the lowest row
    assert via_sites(strip, [(600, 1350, 840, 1600)], rules) == [(0.72, 0.96)]


def test_stack_errors():
    rules = rule_table.load()
    with pytest.raises(pcells.StackError, match="xk_test: unknown device type"):
        pcells.StackPlan(rules, "npn", ["A"], ["VSS", "Y"], cell="xk_test")
    with pytest.raises(pcells.StackError, match="diffusion nets"):
        pcells.StackPlan(rules, "nmos", ["A"], ["VSS"])
    with pytest.raises(pcells.StackError, match="end diffusions"):
        pcells.StackPlan(rules, "nmos", ["A", "B"], ["-", "X", "Y"])
    with pytest.raises(pcells.StackError, match="neither up nor down"):
        pcells.StackPlan(rules, "nmos", ["A"], ["VSS", "Y"], pads=["left"])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_widest_finger_fits_and_one_step_more_fails(kind):
    rules = rule_table.load()
    widest = pcells.StackPlan(rules, kind, ["A"], ["VSS", "Y"]).widths[0]
    print(f"{kind}: {widest} um a finger with its gate contact up")
    assert widest == pytest.approx(1.93)
    pcells.StackPlan(rules, kind, ["A"], ["VSS", "Y"], widths=[widest])
    with pytest.raises(pcells.StackError, match=rf"xk_test: device N7 is {widest + 0.005:.3f} um wide, "
                                                 rf"over the {widest:.3f} um"):
        pcells.StackPlan(rules, kind, ["A"], ["VSS", "Y"], widths=[widest + 0.005], devices=["N7"],
                         cell="xk_test")


@pytest.mark.parametrize("pads, least", [(["up"], 0.37), (["up", "down"], 0.44)])
def test_narrowest_finger_beside_gate_contacts(pads, least):
    rules = rule_table.load()
    count = len(pads)
    gates, nets = ["A", "B"][:count], ["X", "Y", "Z"][:count + 1]
    plan = pcells.StackPlan(rules, "nmos", gates, nets, widths=[least] * count, pads=pads)
    assert plan.widths[0] == pytest.approx(least)
    with pytest.raises(pcells.StackError, match=rf"xk_test: device N1 is {least - 0.005:.3f} um wide, "
                                                 rf"under the {least:.3f} um"):
        pcells.StackPlan(rules, "nmos", gates, nets, widths=[least - 0.005] * count, pads=pads,
                         devices=["N1", "N2"][:count], cell="xk_test")


def test_pads_on_both_sides_narrow_the_window():
    rules = rule_table.load()
    both = pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "-", "Y"], pads=["up", "down"])
    print(f"nmos with pads up and down: {both.widths[0]} um, Activ from {both.bottom} um")
    assert both.widths[0] == pytest.approx(1.66)
    assert both.bottom == pytest.approx(0.75)


def test_neighbouring_pads_need_a_contact_between():
    rules = rule_table.load()
    with pytest.raises(pcells.StackError, match="gate contacts of N1 and N2 are both up"):
        pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "-", "Y"], devices=["N1", "N2"])
    pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "Z", "Y"], devices=["N1", "N2"])


def test_one_diffusion_takes_one_width():
    rules = rule_table.load()
    with pytest.raises(pcells.StackError, match="device N2 is 1.0 um wide on a diffusion of 1.2 um"):
        pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "Z", "Y"], widths=[1.2, 1.0], devices=["N1", "N2"])
    plan = pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "Z|W", "Y"], widths=[1.2, 1.0])
    assert [piece[2] for piece in plan.pieces] == [1.2, 1.0]


def test_one_site_frame_meets_psd_area():
    rules = rule_table.load()
    plan = pcells.FramePlan(rules, 1)
    area = (plan.width + 2 * plan.psd_overhang) * 2 * plan.psd_half
    print(f"one-site strip pSD: {area:.4f} um2")
    assert area >= rules.psd.min_area
    assert plan.psd_half == rules.psd.strip_half_height
    assert pcells.FramePlan(rules, 2).psd_overhang == rules.strip.psd_overhang


def test_narrow_frame_keeps_its_nwell_to_the_kit_band():
    # above the kit's band the NWell stays 0.31 um inside each edge, which needs NW.a of width
    rules = rule_table.load()
    assert len(pcells.FramePlan(rules, 2).nwell()) == 1
    three = pcells.FramePlan(rules, 3).nwell()
    assert len(three) == 2 and three[1][0] == pytest.approx(0.31) and three[1][2] == pytest.approx(1.13)


def test_fill_carries_the_kit_rows_nwell():
    # two one-site fills between kit cells left a 0.48 um NW.b notch under the kit row's band
    rules = rule_table.load()
    device_frame = pcells.FramePlan(rules, 2).nwell()
    fill = pcells.FramePlan(rules, 1, bridge=True).nwell()
    assert device_frame[0][1] == pytest.approx(3.39)
    assert fill == [(-0.24, 1.75, 0.72, 5.81)]


def test_lef_fails_on_a_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="no GDS"):
        lef.read_cell(tmp_path / "none.gds")


def test_lef_fails_on_an_unlabelled_pin(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built["xk_inv_4"]))
    top = layout.top_cells()[0]
    texts = top.shapes(layout.find_layer(8, 25))
    for shape in list(texts.each()):
        if shape.text_string == "A":
            texts.erase(shape)
    path = tmp_path / "xk_inv_4.gds"
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="carries labels none"):
        lef.read_cell(path)


def test_lef_fails_on_an_unknown_cell(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built["xk_inv_4"]))
    layout.top_cells()[0].name = "nokit_inv_4"
    path = tmp_path / "nokit_inv_4.gds"
    layout.write(str(path))
    with pytest.raises(KeyError, match="not an xorkit cell"):
        lef.macro(lef.read_cell(path))


def test_antenna_gate_area_of_the_inverter_by_hand(built):
    # two 1.51 um and three 1.525 um fingers of 0.13 um on A
    cell = lef.read_cell(built["xk_inv_4"])
    gates, diffs = cell["antenna"]["A"]
    assert gates == pytest.approx(2 * 1.51 * 0.13 + 3 * 1.525 * 0.13)
    assert diffs == 0
    assert cell["antenna"]["Y"][0] == 0 and cell["antenna"]["Y"][1] > 0
    text = "\n".join(lef.macro(cell))
    assert "ANTENNAGATEAREA 0.9873 LAYER Metal1 ;" in text


def test_stack_gaps():
    rules = rule_table.load()
    nets = ["VSS", "Y|Y", "VSS"]
    tight = pcells.StackPlan(rules, "nmos", ["A", "A"], nets)
    wide = pcells.StackPlan(rules, "nmos", ["A", "A"], nets, gaps=[0.45])
    assert tight.gaps == [rules.activ.space]
    # the second piece moves by the extra space, the first stays
    assert wide.pieces[0] == tight.pieces[0]
    assert wide.pieces[1][0] == pytest.approx(tight.pieces[1][0] + 0.45 - rules.activ.space)
    with pytest.raises(pcells.StackError, match="under Act.b"):
        pcells.StackPlan(rules, "nmos", ["A", "A"], nets, gaps=[0.2])
    with pytest.raises(pcells.StackError, match="1 gaps for 0 diffusion breaks"):
        pcells.StackPlan(rules, "nmos", ["A"], ["VSS", "Y"], gaps=[0.45])


def test_given_centres_move_terminals_and_refuse_too_close():
    rules = rule_table.load()
    tight = pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "-", "Y"], pads=["up", "down"])
    centres = [1.0, 1.42, 1.84, 2.26]
    plan = pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "-", "Y"], centres=centres, pads=["up", "down"])
    assert plan.column_x(0) == pytest.approx(1.0) and plan.column_x(1) == pytest.approx(2.26)
    assert plan.finger_centre(1) == pytest.approx(1.84)
    assert plan.pieces[0][0] == pytest.approx(1.0 - 0.15) and plan.pieces[0][1] == pytest.approx(2.26 + 0.15)
    # the two gates on an uncontacted diffusion need 0.395 um, one grid step less fails
    gap = tight.finger_centre(1) - tight.finger_centre(0)
    print(f"tightest gate pitch on an uncontacted diffusion: {gap:.3f} um")
    short = [1.0, 1.42, round(1.42 + gap - 0.005, 4), 2.5]
    with pytest.raises(pcells.StackError, match="closer than the rules allow"):
        pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "-", "Y"], centres=short, pads=["up", "down"])
    with pytest.raises(pcells.StackError, match="3 centres for 4"):
        pcells.StackPlan(rules, "nmos", ["A", "B"], ["X", "-", "Y"], centres=centres[:3], pads=["up", "down"])


def plan_margin(rules):
    return pcells.StackPlan(rules, "nmos", ["A"], ["VSS", "Y"]).pad_margin


def test_clear_side_moves_every_contact_off_that_side():
    rules = rule_table.load()
    # a finger of 0.44 um leaves its one contact 0.105 um over the Activ's lower edge
    plain = pcells.StackPlan(rules, "pmos", ["A"], ["VDD", "Y"], pads=["up"], widths=[0.44])
    clear = pcells.StackPlan(rules, "pmos", ["A"], ["VDD", "Y"], pads=["up"], widths=[0.44], clear=["down"])
    low = [plan.contacts_y[0][0] - 0.08 - plan.bottom for plan in (plain, clear)]
    print(f"lowest contact edge over the Activ: {low[0]:.3f} um plain, {low[1]:.3f} um clear")
    assert low[0] < plan_margin(rules) - 1e-9 <= low[1] + 1e-9
    with pytest.raises(pcells.StackError, match="clear side 'left'"):
        pcells.StackPlan(rules, "pmos", ["A"], ["VDD", "Y"], clear=["left"])


def test_ties_contact_the_side_legs_within_lu_d():
    rules = rule_table.load()
    plan = pcells.StackPlan(rules, "nmos", ["A"], ["VSS", "Y"], ties=True)
    ys = plan.leg_contacts()
    print(f"side leg contacts at {ys}")
    # the first clears the strip contact by Cnt.b, the last sits in the top leg
    assert ys[0] >= 0.34 - 1e-9
    assert ys[-1] == pytest.approx(plan.ring_y[1] - 0.07 - 0.08)
    assert all(b - a == pytest.approx(0.48) for a, b in zip(ys, ys[1:]))


@pytest.mark.parametrize("sites, ties, fits", [(16, False, True), (17, False, False), (28, True, True), (29, True, False)])
def test_tie_reach_at_its_limit(sites, ties, fits):
    # the top leg's middle lies up a side leg and half the ring away from the strip's contacts,
    # or half the ring away from the legs' contacts where the legs are tied
    rules = rule_table.load()
    span = round(sites * rules.site.width - 2 * rule_table.frame(rules).side_setback, 4)
    for kind in ("nmos", "pmos"):
        if fits:
            plan = pcells.StackPlan(rules, kind, ["A"], ["VSS", "Y"], span=span, ties=ties)
            print(f"{kind} ring of {sites} sites, ties {ties}: tie Activ reaches {plan.tie_reach} um")
            assert plan.tie_reach <= rules.ring.tie_reach
        else:
            with pytest.raises(pcells.StackError, match=r"over LU.d's 6.00 um"):
                pcells.StackPlan(rules, kind, ["A"], ["VSS", "Y"], span=span, ties=ties, cell="xk_test")


def test_centre_off_the_grid_fails():
    rules = rule_table.load()
    with pytest.raises(pcells.StackError, match="off the 0.005 um grid"):
        pcells.StackPlan(rules, "nmos", ["A"], ["X", "Y"], centres=[1.5, 1.7575, 2.0151])


# Metal2 check of the generators

def checked(shapes=(), cuts=()):
    from xorkit.layout import CellBuilder, CheckedMetal2
    metal2 = CheckedMetal2(CellBuilder("xk_probe_1"))
    for net, box in shapes:
        metal2.box(net, *box)
    for x, y in cuts:
        metal2.cut(x, y)
    return metal2


@pytest.mark.parametrize("space, good", [(0.21, True), (0.205, False)])
def test_metal2_check_of_two_nets_in_either_order(space, good):
    first, second = ("A", (0.0, 0.0, 0.2, 1.0)), ("B", (0.2 + space, 0.0, 0.4 + space, 1.0))
    for shapes in ([first, second], [second, first]):
        metal2 = checked(shapes)
        if good:
            metal2.verify()
        else:
            with pytest.raises(ValueError, match="under Mn.b"):
                metal2.verify()
    checked([first, ("A", second[1])]).verify()


def test_metal2_check_of_via1_spacing():
    rules = checked().cell.rules
    pitch = rules.via1.size + rules.via1.space
    checked(cuts=[(0.0, 0.0), (pitch, 0.0)]).verify()
    with pytest.raises(ValueError, match="under V1.b"):
        checked(cuts=[(0.0, 0.0), (round(pitch - 0.005, 4), 0.0)]).verify()


# finger plans against the schematic

def xor2tg_plan():
    spec = importlib.util.spec_from_file_location("xor2tg_layout", ROOT / "cells" / "xk_xor2tg_1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_stack_widths_follow_the_schematic():
    from xorkit.layout import stack_finger_widths
    plan = xor2tg_plan()
    drawn = [d for d, _, _ in plan.NMOS + plan.PMOS]
    widths = stack_finger_widths(plan.NAME, "nmos", plan.NMOS, plan.NMOS_DIFFUSIONS, drawn)
    print(widths)
    assert widths == [1.55, 1.55, 0.93]
    with pytest.raises(ValueError, match="N2 has 2 fingers, ng=1"):
        stack_finger_widths(plan.NAME, "nmos", [plan.NMOS[1]] * 2, ["AN", "X", "AN"], drawn)
    with pytest.raises(ValueError, match="a finger of N2 joins VSS/X under B"):
        swapped = [plan.NMOS_DIFFUSIONS[1], plan.NMOS_DIFFUSIONS[0]] + plan.NMOS_DIFFUSIONS[2:]
        stack_finger_widths(plan.NAME, "nmos", plan.NMOS, swapped, drawn)
    with pytest.raises(ValueError, match="the layout draws"):
        stack_finger_widths(plan.NAME, "nmos", plan.NMOS, plan.NMOS_DIFFUSIONS, drawn[:-1])


def test_places_of_columns_and_fingers():
    from xorkit.layout import walk_places
    plan = xor2tg_plan()
    places = walk_places(plan.NAME, plan.NMOS, plan.NMOS_DIFFUSIONS, plan.NMOS_PLACES)
    print(places)
    assert places[0] == ("column", 0, "VSS") and places[1] == ("finger", 0, "A")
    assert places[3] == ("finger", 1, "B") and places[4] == ("column", 2, "X") and places[6] == ("column", 3, "X")
    with pytest.raises(ValueError, match="7 places for 8 columns and fingers"):
        walk_places(plan.NAME, plan.NMOS, plan.NMOS_DIFFUSIONS, plan.NMOS_PLACES[:-1])
    shared = walk_places("xk_probe_1", [("N1", "A", "up"), ("N2", "B", "up")], ["VSS", "-", "X"], [0, 1, 2, 3])
    assert shared == {0: ("column", 0, "VSS"), 1: ("finger", 0, "A"), 2: ("finger", 1, "B"), 3: ("column", 1, "X")}
