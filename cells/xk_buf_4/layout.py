"""xk_buf_4 layout"""

from xorkit import pcells
from xorkit.layout import CellBuilder, CheckedMetal2, finger_count, main, schematic_devices

NAME = "xk_buf_4"


def fingers(rules):
    """Finger count and width of each device: its total from the schematic, split by the room
    that a stack with gate contacts on both sides leaves, and checked against the schematic."""
    devices = {}
    for name, (kind, width, count) in schematic_devices(NAME).items():
        room = pcells.StackPlan(rules, kind, ["A", "A"], ["AN", "VSS", "X"], pads=["down", "up"]).widths[0]
        derived = finger_count(width * count, room, rules.grid)
        if derived != (count, width):
            raise ValueError(f"{NAME}: {name} splits into {derived[0]} fingers of {derived[1]} um, "
                             f"the schematic has ng={count} of {width} um")
        devices[name] = derived
    return devices


def spread(plan, delta):
    """Centres of a stack's columns and fingers, all but the first finger and its drain moved
    delta to the right."""
    centres = sorted([plan.column_x(i) for i in range(len(plan.columns))]
                     + [plan.finger_centre(i) for i in range(len(plan.gates))])
    return [c if i < 2 else round(c + delta, 4) for i, c in enumerate(centres)]


def build():
    cell = CellBuilder(NAME)
    rules, frame = cell.rules, cell.frame
    m1, snap = rules.metal1, rules.snap
    strip, reach = cell.strip_width, cell.via_reach
    metal2 = CheckedMetal2(cell)
    devices = fingers(rules)
    (n1_count, n1_width), (n2_count, n2_width) = devices["N1"], devices["N2"]
    (p1_count, p1_width), (p2_count, p2_width) = devices["P1"], devices["P2"]
    if (n1_count, p1_count) != (1, 1):
        raise ValueError(f"{NAME}: the wiring takes one first-stage finger in each half")

    # finger plans
    # P1 shares its source diffusion with P2, so it takes a P2 finger's width
    stacks = {
        "nmos": (["A"] + ["AN"] * n2_count,
                 ["AN", "VSS|X"] + ["VSS" if i % 2 == 0 else "X" for i in range(n2_count)],
                 {"widths": [n1_width] + [n2_width] * n2_count, "pads": ["down"] + ["up"] * n2_count,
                  "devices": ["N1"] + ["N2"] * n2_count}),
        "pmos": (["A"] + ["AN"] * p2_count,
                 ["AN", "VDD"] + ["X" if i % 2 == 0 else "VDD" for i in range(p2_count)],
                 {"widths": [p1_width] + [p2_width] * p2_count, "pads": ["down"] + ["up"] * p2_count,
                  "devices": ["P1"] + ["P2"] * p2_count}),
    }

    # a gate contact under the Activ keeps M1.b from the source tie beside it
    trial = {kind: cell.plan(kind, gates, diffusions, **options)
             for kind, (gates, diffusions, options) in stacks.items()}
    tight = trial["nmos"].column_x(1) - trial["nmos"].finger_centre(0)
    delta = max(0.0, snap(rules.contact.size / 2 + m1.space + m1.width / 2 - tight))
    centres = {kind: spread(plan, delta) for kind, plan in trial.items()}
    plans = {kind: cell.plan(kind, gates, diffusions, centres=centres[kind], **options)
             for kind, (gates, diffusions, options) in stacks.items()}
    cell.fit(*plans.values())

    # centred column grid
    shift = snap((cell.span - max(plan.span for plan in plans.values())) / 2)
    offset = frame.side_setback + shift
    placed = {kind: cell.stack(kind, gates, diffusions, centres=[round(c + offset, 4) for c in centres[kind]],
                               **options)
              for kind, (gates, diffusions, options) in stacks.items()}
    nmos, pmos = placed["nmos"], placed["pmos"]

    # supplies
    cell.source_ties(nmos, pmos)

    # terminal columns
    an_x, _, nmos_an_top = nmos.column(nmos.columns_of("AN")[0])
    pmos_an_x, _, pmos_an_top = pmos.column(pmos.columns_of("AN")[0])
    source_x = nmos.column(nmos.columns_of("VSS")[0])[0]
    pmos_source_x = pmos.column(pmos.columns_of("VDD")[0])[0]
    nmos_drains = [nmos.column(i) for i in nmos.columns_of("X")]
    pmos_drains = [pmos.column(i) for i in pmos.columns_of("X")]
    lined = [(an_x, pmos_an_x), (source_x, pmos_source_x)]
    lined += [(low[0], high[0]) for low, high in zip(nmos_drains, pmos_drains)]
    if len(nmos_drains) != len(pmos_drains) or any(abs(low - high) > 1e-6 for low, high in lined):
        raise ValueError(f"{NAME}: the columns of the two stacks do not line up")
    nmos_pads = [nmos.pad(i) for i in range(len(nmos.plan.gates))]
    pmos_pads = [pmos.pad(i) for i in range(len(pmos.plan.gates))]

    # A pin and bar
    pitch = snap(max(rules.metal2.width + rules.metal2.space, rules.via1.size + rules.via1.space,
                     strip + m1.space))
    a_strap = round(an_x - pitch, 4)
    pin_top = round(frame.row - rules.rail.width / 2 - m1.space, 4)
    cell.pin("A", a_strap - strip / 2, nmos_pads[0][1], a_strap + strip / 2, pin_top)
    cell.metal1(a_strap, nmos_pads[0][1], nmos_pads[0][2], nmos_pads[0][3])

    # A strap to P1
    bar_start = round(a_strap - rules.via1.size / 2 - rules.via1.metal1_endcap, 4)
    cell.metal1(bar_start, pmos_pads[0][1], pmos_pads[0][2], pmos_pads[0][3])
    metal2.strap("A", a_strap, [round(pin_top - reach, 4), round((pmos_pads[0][1] + pmos_pads[0][3]) / 2, 4)])

    # AN bars
    nmos_bar = (round(an_x - m1.width / 2, 4), nmos_pads[1][1], nmos_pads[-1][2],
                round(nmos_pads[1][1] + 2 * reach, 4))
    pmos_bar = (round(an_x - m1.width / 2, 4), pmos_pads[1][1], pmos_pads[-1][2], pmos_pads[1][3])
    cell.metal1(*nmos_bar)
    cell.metal1(*pmos_bar)
    cell.vertical(an_x, nmos_an_top, nmos_bar[1] + m1.width)
    cell.vertical(an_x, pmos_an_top, pmos_bar[1] + m1.width)

    # AN strap, away from A
    metal2.strap("AN", source_x, [round((nmos_bar[1] + nmos_bar[3]) / 2, 4),
                                  round((pmos_bar[1] + pmos_bar[3]) / 2, 4)])

    # X straps and jog
    feet = round(max(low for _, low, _ in pmos_drains) + reach, 4)
    for x, _, top in nmos_drains:
        cell.landing(x, round(top - reach, 4))
        cell.landing(x, feet)
        metal2.strap("X", x, [round(top - reach, 4), feet])
    if len(pmos_drains) > 1:
        metal2.box("X", pmos_drains[0][0] - metal2.reach, feet - metal2.half, pmos_drains[-1][0] + metal2.reach,
                   feet + metal2.half)

    # X pins
    for x, low, high in nmos_drains + pmos_drains:
        cell.pin("X", x - strip / 2, low, x + strip / 2, high)

    metal2.verify()
    return cell


if __name__ == "__main__":
    main(build)
