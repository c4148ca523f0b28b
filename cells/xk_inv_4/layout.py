"""xk_inv_4 layout"""

from xorkit import pcells
from xorkit.layout import CellBuilder, finger_count, main

# kit sg13g2_inv_4 totals for X4, 2% over them because the extracted cell drove 0.1% less
# than the kit's at equal widths
NMOS_TOTAL = 2.96 * 1.02
PMOS_TOTAL = 4.48 * 1.02


def fingers(rules):
    """Finger count and width of each device, from the room that the frame's windows leave."""
    nmos = pcells.StackPlan(rules, "nmos", ["A"], ["VSS", "Y"])
    pmos = pcells.StackPlan(rules, "pmos", ["A"], ["VDD", "Y"])
    return (finger_count(NMOS_TOTAL, nmos.widths[0], rules.grid),
            finger_count(PMOS_TOTAL, pmos.widths[0], rules.grid))


def build():
    cell = CellBuilder("xk_inv_4")
    rules = cell.rules
    (n_count, n_width), (p_count, p_width) = fingers(rules)

    # plans: sources at both ends where the count allows
    n_diff = ["VSS" if i % 2 == 0 else "Y" for i in range(n_count + 1)]
    p_diff = ["VDD" if i % 2 == 0 else "Y" for i in range(p_count + 1)]
    n_opts = {"widths": [n_width] * n_count, "devices": ["N1"] * n_count}
    p_opts = {"widths": [p_width] * p_count, "devices": ["P1"] * p_count}
    n_plan = cell.plan("nmos", ["A"] * n_count, n_diff, **n_opts)
    p_plan = cell.plan("pmos", ["A"] * p_count, p_diff, **p_opts)
    cell.fit(n_plan, p_plan)

    # centre the wider Activ, columns aligned in both halves
    activ = max(n_plan.pieces[-1][1], p_plan.pieces[-1][1]) - n_plan.pieces[0][0]
    start = rules.snap((cell.width - activ) / 2)
    nmos = cell.stack("nmos", ["A"] * n_count, n_diff, start=start, **n_opts)
    pmos = cell.stack("pmos", ["A"] * p_count, p_diff, start=start, **p_opts)

    # sources to the rails
    cell.source_ties(nmos, pmos)

    # gate contact bars, a strap's width tall, reaching left over the first source column
    a_strap = nmos.column(0)[0]
    bar_height = cell.strip_width + 0.10
    bars = {}
    for placed in (nmos, pmos):
        pads = [placed.pad(i) for i in range(len(placed.plan.gates))]
        y0 = pads[0][1]
        x0 = round(a_strap - cell.strip_width / 2, 4)
        bars[placed.plan.kind] = (x0, y0, pads[-1][2], round(y0 + bar_height, 4))
    cell.metal1(*bars["nmos"])
    cell.pin("A", *bars["pmos"])

    # output: the NMOS drain column and the last PMOS drain column are pins
    y_index = nmos.columns_of("Y")[0]
    y_x, y0, y1 = nmos.column(y_index)
    half = cell.strip_width / 2
    cell.pin("Y", y_x - half, y0, y_x + half, y1)
    p_drains = [pmos.column(i) for i in pmos.columns_of("Y")]
    last_x, p_y0, p_y1 = p_drains[-1]
    cell.pin("Y", last_x - half, p_y0, last_x + half, p_y1)

    # straps over the VDD rail: Y from the NMOS drain's top to the PMOS drains' feet, joined
    # there on Metal2; A from bar to bar
    reach = cell.via_reach
    y_low = round(y1 - reach, 4)
    y_high = round(p_y0 + reach, 4)
    cell.strap(y_x, [y_low, y_high])
    for x, _, _ in p_drains:
        cell.landing(x, y_high)
    if len(p_drains) > 1:
        cell.jog(y_x, p_drains[-1][0], y_high)
    a_low = round(bars["nmos"][3] - reach, 4)
    a_high = round(bars["pmos"][3] - reach, 4)
    cell.strap(a_strap, [a_low, a_high])
    if (a_strap + 0.1 + rules.metal2.space > p_drains[0][0] - reach - 1e-9):
        raise ValueError("xk_inv_4: the A strap comes within Mn.b of the Y jog")
    return cell


if __name__ == "__main__":
    main(build)
