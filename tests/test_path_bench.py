"""Parity-tree path bench tests"""

import pytest
from conftest import miss

from xorkit import path_bench as bench

KEY = "path:kim22_tree:typ"

REPORT = """\
Startpoint: launch (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: capture (rising edge-triggered flip-flop clocked by core_clock)
Path Group: core_clock
Path Type: max

       Cap       Slew      Delay       Time   Description
-----------------------------------------------------------------------------------
                         0.00000    0.00000   clock core_clock (rise edge)
                         0.16425    0.16425   clock network delay (propagated)
              0.03822    0.00000    0.16425 ^ launch/CLK (sg13g2_dfrbp_1)
   0.04593    0.19015    0.31751    0.48176 ^ launch/Q (sg13g2_dfrbp_1)
              0.19025    0.00388    0.48564 ^ tree/A (xk_xorxnor2_kim22_1)
   0.00247    0.26045    0.15686    0.64250 ^ tree/X (xk_xorxnor2_kim22_1)
              0.26045    0.00009    0.64259 ^ capture/D (sg13g2_dfrbp_1)
                                    0.64259   data arrival time

                         4.00000    4.00000   clock core_clock (rise edge)
                                    4.16409 ^ capture/CLK (sg13g2_dfrbp_1)
"""
PINS = ["launch/CLK", "launch/Q", "tree/A", "tree/X", "capture/D"]

EDGES_REPORT = """\
A -> X combinational
  Disabled by constant, cond_default
  v -> v 0.08:0.13
  ^ -> v 0.09:0.14 disabled
  ^ -> ^ 0.10:0.20
  v -> ^ 0.09:0.17 disabled
A -> X combinational
  Disabled by constant
  Condition: B
  ^ -> v 0.09:0.14 disabled
  v -> ^ 0.07:0.13 disabled
A -> X combinational
  Condition: !B
  ^ -> ^ 0.10:0.20
  v -> v 0.08:0.12
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "prbs_parity"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*3 kim22_level1\\[0\\]
*9 kim22_parity

*D_NET *3 0.000803021
*CONN
*I *48:A I *D xk_xorxnor2_kim22_1
*END

*D_NET *9 0.00086733
*END
"""

NETLIST = """\
module prbs_parity (clk);
 input clk;
 wire \\state[0] ;
 sg13g2_dfrbp_1 launch (.RESET_B(rb), .D(d), .Q(\\state[0] ), .CLK(clk));
 xk_xorxnor2_kim22_1 first (.A(\\state[0] ), .B(side1), .X(level1));
 sg13g2_buf_1 repeater (.A(level1), .X(level1_buffered));
 xk_xorxnor2_kim22_1 second (.A(level1_buffered), .B(side2), .X(parity));
 sg13g2_dfrbp_1 kim22_parity_reg (.RESET_B(rb), .D(parity), .Q(q), .CLK(clk));
 xk_xor2_1 other (.A(\\state[0] ), .B(side1), .X(elsewhere));
endmodule
"""


# the whole path on the routed block

@pytest.fixture(scope="module")
def result():
    print("running the path bench on the routed block")
    result = bench.run()
    bench.report(result)
    return result


def test_path_bench_measures_both_edges_through_every_level(result):
    names = [stage.instance.name for stage in result.path.stages]
    print(f"stages {names}, figures {result.figures}")
    cells = [stage.instance.cell for stage in result.path.stages]
    assert cells.count(bench.TREE_CELL) == 3
    assert [figure.edge for figure in result.figures] == list(bench.EDGES)
    for figure in result.figures:
        assert figure.ngspice > 0 and figure.opensta > 0
    kinds = {f"{stage.instance.name}/{stage.input}": stage.instance.cell for stage in result.path.stages}
    for (source, edge), condition in result.arcs.items():
        print(f"{source} {edge}: {condition}")
        assert condition == ("!B" if kinds[source] == bench.TREE_CELL else "default")
    print(f"bench took {result.seconds:.1f} s")


@pytest.mark.parametrize("key", [pytest.param(KEY, marks=miss(KEY))])
def test_kim22_tree_path_agrees_with_opensta(result, key):
    for figure in result.figures:
        print(f"{key} {figure.edge}: ngspice {figure.ngspice:.4f} ns, OpenSTA {figure.opensta:.4f} ns, "
              f"{figure.difference * 100:+.1f}%")
    figure = bench.worst(result.figures)
    agrees = bench.within_limit(result.figures)
    assert agrees, f"{figure.edge} edge differs by {figure.difference * 100:+.1f}%, over {bench.LIMIT * 100:g}%"


def test_missing_routed_netlist_fails(tmp_path):
    print(f"running the bench on the empty folder {tmp_path}")
    with pytest.raises(bench.PathError, match="6_final.v"):
        bench.run(results=tmp_path, folder=tmp_path / "run")


def test_missing_spef_fails(tmp_path):
    (tmp_path / "6_final.v").write_text(NETLIST)
    print(f"running the bench on {tmp_path} without a SPEF")
    with pytest.raises(bench.PathError, match="6_final.spef"):
        bench.run(results=tmp_path, folder=tmp_path / "run")


# comparison

@pytest.mark.parametrize("opensta", [1.101, 0.899])
def test_just_past_the_limit_fails(opensta):
    figure = bench.Figure("rise", 1.0, opensta)
    print(f"OpenSTA {opensta} ns against ngspice 1.0 ns: {figure.difference * 100:+.1f}%")
    assert not bench.within_limit([figure])


@pytest.mark.parametrize("opensta", [1.099, 0.901])
def test_just_inside_the_limit_passes(opensta):
    figure = bench.Figure("rise", 1.0, opensta)
    print(f"OpenSTA {opensta} ns against ngspice 1.0 ns: {figure.difference * 100:+.1f}%")
    assert bench.within_limit([figure])


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worst_edge_is_the_larger_difference_in_either_order(order):
    small = bench.Figure(order[0], 1.0, 1.05)
    large = bench.Figure(order[1], 1.0, 0.88)
    for figures in ([small, large], [large, small]):
        print(f"figures {figures}")
        assert bench.worst(figures) is large
        assert not bench.within_limit(figures)
    inside = bench.Figure(order[1], 1.0, 1.08)
    assert bench.worst([small, inside]) is inside
    assert bench.worst([inside, small]) is inside


def test_figure_without_a_simulated_delay_fails():
    with pytest.raises(bench.PathError, match="ngspice delay of the fall edge"):
        bench.Figure("fall", 0.0, 0.5).difference


def test_no_figures_fails():
    with pytest.raises(bench.PathError, match="no figures"):
        bench.worst([])


# OpenSTA reports

def test_report_gives_the_arrival_less_the_clock():
    arrival = bench.parse_report(REPORT, "rise", PINS)
    print(arrival)
    assert arrival.clock_slew == pytest.approx(0.03822)
    assert arrival.clock_arrival == pytest.approx(0.16425)
    assert arrival.delay == pytest.approx(0.64259 - 0.16425)
    assert arrival.points["tree/A"] == pytest.approx(0.48564)


def test_report_without_the_arrival_line_fails():
    text = REPORT.replace("data arrival time", "")
    with pytest.raises(bench.PathError, match="no data arrival time line"):
        bench.parse_report(text, "rise", PINS)


def test_report_through_other_pins_fails():
    with pytest.raises(bench.PathError, match="not launch/CLK launch/Q buffer/A"):
        bench.parse_report(REPORT, "rise", PINS[:2] + ["buffer/A", "buffer/X"] + PINS[2:])


def test_report_of_the_wrong_edge_fails():
    with pytest.raises(bench.PathError, match="wrong edge at launch/Q"):
        bench.parse_report(REPORT, "fall", PINS)


def test_report_without_a_path_fails():
    with pytest.raises(bench.PathError, match="found no rise path"):
        bench.parse_report("No paths found.\n", "rise", PINS)


def test_edges_give_the_when_group_of_the_side_state():
    for edge in bench.EDGES:
        assert bench.parse_edges(EDGES_REPORT, "tree/A", edge) == ["!B"]


def test_edges_with_the_default_group_enabled_give_both():
    text = EDGES_REPORT.replace("  Disabled by constant, cond_default\n", "")
    assert bench.parse_edges(text, "tree/A", "rise") == ["default", "!B"]


def test_garbled_edges_fail():
    with pytest.raises(bench.PathError, match="cannot read report_edges line of tree/A"):
        bench.parse_edges(EDGES_REPORT.replace("v -> v 0.08:0.12", "v => v"), "tree/A", "fall")
    with pytest.raises(bench.PathError, match="no arcs for tree/A"):
        bench.parse_edges("", "tree/A", "fall")


def test_violations_give_each_row():
    text = """max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
kim22_tree_4/X                        0.0390  0.0635 -0.0245 (VIOLATED)
"""
    assert bench.parse_violations(text) == [("max capacitance", "kim22_tree_4/X", 0.039, 0.0635)]
    assert bench.parse_violations("") == []


def test_garbled_violations_fail():
    with pytest.raises(bench.PathError, match="cannot read design rule line: kim22_tree_4/X 0.0390"):
        bench.parse_violations("max capacitance\nkim22_tree_4/X 0.0390\n")


# SPEF

def test_spef_gives_the_total_of_each_net():
    totals = bench.read_spef(SPEF)
    print(totals)
    assert bench.net_capacitance(totals, "kim22_level1[0]") == pytest.approx(0.000803021)
    assert bench.net_capacitance(totals, "kim22_parity") == pytest.approx(0.00086733)


def test_spef_in_femtofarads_is_scaled():
    totals = bench.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert totals["kim22_parity"] == pytest.approx(0.00086733e-3)


def test_spef_without_the_net_fails():
    totals = bench.read_spef(SPEF.replace("*D_NET *9 0.00086733\n", ""))
    with pytest.raises(bench.PathError, match=r"no \*D_NET for net kim22_parity"):
        bench.net_capacitance(totals, "kim22_parity")


def test_garbled_spef_fails():
    with pytest.raises(bench.PathError, match="cannot read SPEF line 10"):
        bench.read_spef(SPEF.replace("*D_NET *3 0.000803021", "*D_NET *3 lots"))
    with pytest.raises(bench.PathError, match="no \\*C_UNIT"):
        bench.read_spef(SPEF.replace("*C_UNIT 1 PF\n", ""))


# ngspice logs

def test_log_gives_the_measurements():
    log = "rise_0              =  2.373e-10 targ=  6.69e-10 trig=  4.31e-10\nfall_0 = 2.5e-10\n"
    assert bench.read_measurements(log, ["rise_0", "fall_0"]) == {"rise_0": 2.373e-10, "fall_0": 2.5e-10}


def test_log_without_the_measurement_fails():
    log = "rise_0 = 2.373e-10\nError: measure  fall_3  :  no targ\n"
    with pytest.raises(bench.PathError, match="no measurement fall_3"):
        bench.read_measurements(log, ["rise_0", "fall_3"])


def test_path_end_that_did_not_switch_fails():
    levels = {"level_before": 0.0, "level_between": 0.3, "level_after": 0.0}
    with pytest.raises(bench.PathError, match="level_between"):
        bench.check_levels(levels)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(bench.PathError, match="no extracted netlist"):
        bench.subcircuit_ports(tmp_path / "sg13g2_dfrbp_1.spice", "sg13g2_dfrbp_1")
    (tmp_path / "xk_xor2_1.spice").write_text(".subckt xk_other A X VDD VSS\n.ends\n")
    with pytest.raises(bench.PathError, match="no .subckt xk_xor2_1"):
        bench.subcircuit_ports(tmp_path / "xk_xor2_1.spice", "xk_xor2_1")


# routed netlists

def test_trace_follows_tree_cells_and_buffers():
    path = bench.trace(bench.read_verilog(NETLIST))
    print(path.pins())
    assert path.launch.name == "launch"
    assert [stage.instance.name for stage in path.stages] == ["first", "repeater", "second"]
    assert path.nets == ["state[0]", "level1", "level1_buffered", "parity"]
    assert path.sides == {"side1": 0, "side2": 0}
    assert [load.name for load in path.loads] == ["other"]


def test_trace_without_the_capture_fails():
    text = NETLIST.replace("kim22_parity_reg", "other_reg")
    with pytest.raises(bench.PathError, match="no instance kim22_parity_reg"):
        bench.trace(bench.read_verilog(text))


def test_trace_of_an_undriven_net_fails():
    text = NETLIST.replace(".X(level1_buffered)", ".X(floating)")
    with pytest.raises(bench.PathError, match="net level1_buffered has 0 drivers"):
        bench.trace(bench.read_verilog(text))


def test_load_on_a_net_the_bench_does_not_drive_fails():
    path = bench.trace(bench.read_verilog(NETLIST.replace(".B(side1), .X(elsewhere)", ".B(stray), .X(elsewhere)")))
    other = path.loads[0]
    with pytest.raises(bench.PathError, match="other/B is on net stray"):
        bench.node(path, other, "B")
