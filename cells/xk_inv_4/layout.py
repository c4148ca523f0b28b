"""xk_inv_4 layout"""

from xorkit import rules as rule_table
from xorkit.layout import CellBuilder, alternate, main

# kit sg13g2_inv_4 totals for X4
NMOS_TOTAL = 2.96
PMOS_TOTAL = 4.48


def finger_counts(rules):
    """Fingers a half: the X4 totals spread over both halves."""
    frame = rule_table.frame(rules)
    nmos, _ = rule_table.fingers(NMOS_TOTAL, frame.nmos_window)
    pmos, _ = rule_table.fingers(PMOS_TOTAL, frame.pmos_window)
    return -(-nmos // 2), -(-pmos // 2)


def build():
    cell = CellBuilder("xk_inv_4")
    rules, frame = cell.rules, cell.frame
    nmos_fingers, pmos_fingers = finger_counts(rules)
    m1 = rules.metal1

    # size the rings to the wider stack
    n_gates, p_gates = ["A"] * nmos_fingers, ["A"] * pmos_fingers
    n_diff, p_diff = alternate(nmos_fingers, "VSS", "Y"), alternate(pmos_fingers, "VDD", "Y")
    n_plan = cell.plan("nmos", n_gates, n_diff)
    p_plan = cell.plan("pmos", p_gates, p_diff)
    x = cell.grid_offset(n_plan, "A")
    cell.set_width(x + max(n_plan.span, p_plan.span))
    span = round(cell.width - 2 * x, 4)
    nmos = cell.stack("nmos", n_gates, n_diff, x, span=span)
    pmos = cell.stack("pmos", p_gates, p_diff, x, span=span)

    # sources to the rails
    for index in nmos.columns_of("VSS"):
        centre, _, top = nmos.column(index)
        cell.vertical(centre, 0.0, top)
    for index in pmos.columns_of("VDD"):
        centre, bottom, _ = pmos.column(index)
        cell.vertical(centre, bottom, frame.row)

    # drains to the output bar between the rings
    bar_middle = (frame.ptap_top + frame.ntap_bottom) / 2
    bar = (round(bar_middle - m1.pin_width / 2 - 0.02, 4), round(bar_middle + m1.pin_width / 2 + 0.02, 4))
    drains = [nmos.column(i) for i in nmos.columns_of("Y")]
    for centre, bottom, _ in drains:
        cell.vertical(centre, bottom, bar[1])
    for index in pmos.columns_of("Y"):
        centre, _, top = pmos.column(index)
        cell.vertical(centre, bar[0], top)
    strap_x = drains[-1][0]
    via_reach = rules.via1.size / 2 + rules.via1.metal1_endcap
    cell.pin("Y", drains[0][0] - m1.width / 2, bar[0], strap_x + via_reach, bar[1])

    # input strip joining both gate contacts
    a_x, _, _ = cell.pad_strip("A", nmos, pmos)
    p_pad = pmos.pad("A")

    # join the halves over the VDD rail
    via_gap = rules.contact.space
    cell.strap(a_x, round(p_pad[1] - via_gap / 2 - rules.via1.size / 2, 4))
    cell.strap(strap_x, round(bar_middle, 4))
    return cell


if __name__ == "__main__":
    main(build)
