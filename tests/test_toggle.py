"""Toggle-rate search tests"""

import math
import re

import pytest

from xorkit import ROOT
from xorkit import toggle

CASES = ROOT / "tests" / "cases"
HEADER = CASES / "toggle_header.spice"
RESOLUTION = (toggle.HIGH_GHZ / toggle.LOW_GHZ) ** (1 / 2 ** toggle.STEPS)
SLOW_FALL_GHZ = 1 / (2 * math.log(10))   # RC of 1 ns in toggle_slow_fall.spice
A_B0 = toggle.CASES[0]


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def run_cell(cell, tmp_path, capsys, jobs=4):
    code = toggle.main([cell, "--prefix", "t", "--header", str(HEADER), "--netlist", str(CASES / f"{cell}.spice"),
                        "--dir", str(tmp_path), "--jobs", str(jobs)])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


def stub(threshold, calls=None):
    def passes(ghz):
        if calls is not None:
            calls.append(ghz)
        return ghz <= threshold
    return passes


# search on a stub

@pytest.mark.parametrize("threshold", [0.1003, 0.137, 0.5, 1.0, 3.3, 12.0, 19.9])
def test_bisection_converges(threshold):
    calls = []
    result = toggle.search(stub(threshold, calls))
    print(f"threshold {threshold} GHz: {result.words} after {len(calls)} steps")
    assert calls[:2] == [toggle.LOW_GHZ, toggle.HIGH_GHZ]
    assert len(calls) == 2 + toggle.STEPS
    assert result.bound == 0
    assert result.ghz <= threshold < result.failed_ghz
    assert result.failed_ghz / result.ghz == pytest.approx(RESOLUTION)
    assert RESOLUTION < 1.021
    assert threshold / result.ghz < RESOLUTION and result.failed_ghz / threshold <= RESOLUTION


def test_bisection_at_a_step_point():
    # a threshold on the first bisection point, counted once as a pass and once as a fail
    threshold = math.sqrt(toggle.LOW_GHZ * toggle.HIGH_GHZ)
    including = toggle.search(lambda ghz: ghz <= threshold)
    excluding = toggle.search(lambda ghz: ghz < threshold)
    print(f"threshold {threshold:.5g} GHz: {including.words} and {excluding.words}")
    assert including.ghz == threshold and including.failed_ghz / threshold == pytest.approx(RESOLUTION)
    assert excluding.failed_ghz == threshold and threshold / excluding.ghz == pytest.approx(RESOLUTION)


def test_never_passes_is_a_lower_bound():
    calls = []
    result = toggle.search(stub(0.0, calls))
    print(result.words)
    assert calls == [toggle.LOW_GHZ, toggle.HIGH_GHZ]
    assert result.bound == -1 and result.ghz is None
    assert result.words == "below 0.1 GHz"


def test_always_passes_is_an_upper_bound():
    result = toggle.search(stub(math.inf))
    print(result.words)
    assert result.bound == 1 and result.ghz is None
    assert result.words == "above 20 GHz"


def test_pass_only_at_the_high_bound_fails():
    with pytest.raises(toggle.ToggleError, match="passes at 20 GHz and fails at 0.1 GHz"):
        toggle.search(lambda ghz: ghz > 1)


# judging periods

def levels(*periods):
    return {"X": list(periods)}


def test_start_periods_do_not_count():
    start = [(0.0, 1.2), (0.0, 1.19)]
    settled = [(0.3, 0.9)] * (toggle.PERIODS - len(start))
    print("full swing in the first two periods, 0.3 to 0.9 V after")
    assert not toggle.judge(levels(*start, *settled), "X", 1.2)
    assert toggle.judge(levels(*settled, *start), "X", 1.2)


def test_both_judged_periods_must_reach_both_levels():
    full, weak_high, weak_low = (0.05, 1.15), (0.05, 1.0), (0.2, 1.15)
    assert toggle.judge(levels(*[full] * 8), "X", 1.2)
    for last_two in ([full, weak_high], [weak_low, full], [weak_high, weak_low]):
        assert not toggle.judge(levels(*[full] * 6, *last_two), "X", 1.2)


def test_too_few_periods_fail():
    with pytest.raises(toggle.ToggleError, match="periods measured"):
        toggle.judge(levels(*[(0.0, 1.2)] * 3), "X", 1.2)


# simulator output

def step_values(cell):
    return {name: (1.2 if name == "vdd_level" else 0.6) for name in toggle.step_names(cell)}


def step_log(values):
    return "\n".join(f"{name:<20}=  {value:e} at=  1.0e-09" for name, value in values.items()) + "\n"


@pytest.fixture
def stub_bench(tmp_path):
    cell = toggle.read_cell(CASES / "toggle_follower.spice", "toggle_follower")
    return toggle.Bench(cell, HEADER, CASES / "toggle_follower.spice", tmp_path, 1, "t")


def test_read_values_takes_a_whole_log(stub_bench):
    values = step_values(stub_bench.cell)
    assert toggle.read_values(step_log(values), list(values)) == values


@pytest.mark.parametrize("damage", ["truncated", "nan", "garbled", "error", "empty"])
def test_missing_or_garbled_output_fails(stub_bench, monkeypatch, damage):
    values = step_values(stub_bench.cell)
    text = step_log(values)
    text = {
        "truncated": text[:len(text) // 2],
        "nan": text.replace("x_max7              =  6.000000e-01", "x_max7              =  nan"),
        "garbled": text.replace("x_min3              =  6.000000e-01", "x_min3              =  6.0.0e-01"),
        "error": "Error: no such vector v(out_x)\n" + text,
        "empty": "",
    }[damage]
    monkeypatch.setattr(toggle, "run_ngspice", lambda folder, deck: text)
    print(f"simulator output {damage}")
    with pytest.raises(toggle.ToggleError, match="ngspice"):
        stub_bench.levels(A_B0, 1.0)


def test_failed_run_fails_the_search(stub_bench, monkeypatch):
    def failed(folder, deck):
        raise toggle.ToggleError("ngspice exited with 1")

    monkeypatch.setattr(toggle, "run_ngspice", failed)
    with pytest.raises(toggle.ToggleError):
        stub_bench.search(A_B0, "X")


def test_shared_steps_run_once(stub_bench, monkeypatch):
    runs = []

    def simulate(folder, deck):
        runs.append(folder.name)
        return step_log(step_values(stub_bench.cell))

    monkeypatch.setattr(toggle, "run_ngspice", simulate)
    stub_bench.levels(A_B0, 2.0)
    stub_bench.levels(A_B0, 2.0)
    stub_bench.levels(toggle.CASES[1], 2.0)
    assert runs == ["a_b0_2ghz", "a_b1_2ghz"]


# netlists

def test_cell_ports():
    cell = toggle.read_cell(CASES / "toggle_follower.spice", "toggle_follower")
    assert cell.ports == ("A", "B", "X", "VDD", "VSS") and cell.outputs == ("X",)
    assert toggle.Cell("xk_xorxnor2_kim22_1", ("A", "B", "X", "XN", "VDD", "VSS")).outputs == ("X", "XN")
    assert toggle.Cell("sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS")).outputs == ("X",)


def test_missing_buffer_or_cell_fails():
    with pytest.raises(toggle.ToggleError, match="no subcircuit sg13g2_buf_2"):
        toggle.read_cell(CASES / "toggle_no_buffer.spice", "toggle_no_buffer")
    with pytest.raises(toggle.ToggleError, match="no subcircuit toggle_nothing"):
        toggle.read_cell(CASES / "toggle_follower.spice", "toggle_nothing")


def test_step_deck_drives_and_loads():
    cell = toggle.Cell("sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS"))
    deck = toggle.step_deck(cell, toggle.CASES[3], 1.0, 1, HEADER, CASES / "toggle_follower.spice")
    print(deck)
    assert deck.startswith("* xorkit.toggle: sg13g2_xor2_1, B toggling with A at 1, 1 GHz\n")
    assert "xbuf_a a in_a vbuf 0 sg13g2_buf_2" in deck and "xbuf_b b in_b vbuf 0 sg13g2_buf_2" in deck
    assert "vin_a in_a 0 {vdd}" in deck and "vin_b in_b 0 pulse(0 {vdd} 0" in deck
    assert "xdut out_x a b vdd 0 sg13g2_xor2_1" in deck
    assert len(re.findall(r"(?m)^xload_x\d \S+ out_x side vdd 0 sg13g2_xor2_1$", deck)) == toggle.FANOUT
    assert "vside side 0 {vdd}" in deck
    assert "set num_threads=1" in deck
    assert deck.count("meas tran x_max") == toggle.PERIODS


# whole runs of made-up cells

def test_stuck_cell_is_below_the_low_bound(tmp_path, capsys):
    code, out, _ = run_cell("toggle_stuck", tmp_path, capsys)
    values = figures(out)
    assert code == 0
    assert values["t_x_a_b0_bound"] == -1
    assert not [name for name in values if name.endswith("_ghz") and not name.startswith("t_load")]
    assert "X, A toggling with B at 0: below 0.1 GHz" in out


def test_follower_is_above_the_high_bound(tmp_path, capsys):
    code, out, _ = run_cell("toggle_follower", tmp_path, capsys)
    values = figures(out)
    assert code == 0
    for case in toggle.CASES:
        assert values[f"t_x_{case.name}_bound"] == 1
        assert f"t_x_{case.name}_ghz" not in values
    assert "X, B toggling with A at 1: above 20 GHz" in out


def test_start_up_transient_does_not_decide(tmp_path):
    cell = toggle.read_cell(CASES / "toggle_slow_fall.spice", "toggle_slow_fall")
    bench = toggle.Bench(cell, HEADER, CASES / "toggle_slow_fall.spice", tmp_path, 2, "t")
    levels, vdd = bench.levels(A_B0, 10.0)
    first, last = levels["X"][0], levels["X"][-1]
    print(f"at 10 GHz the first period spans {first[0]:.3f} to {first[1]:.3f} V, the last {last[0]:.3f} to {last[1]:.3f} V")
    assert first[0] <= 0.1 * vdd and first[1] >= 0.9 * vdd
    assert not toggle.judge(levels, "X", vdd)

    result = bench.search(A_B0, "X")
    print(f"slow fall, A toggling with B at 0: {result.words}, expected {SLOW_FALL_GHZ:.4f} GHz")
    assert result.bound == 0
    assert result.ghz / RESOLUTION < SLOW_FALL_GHZ < result.failed_ghz * RESOLUTION


def test_worker_count_changes_nothing(tmp_path, capsys):
    one = run_cell("toggle_slow_fall", tmp_path / "one", capsys, jobs=1)
    many = run_cell("toggle_slow_fall", tmp_path / "many", capsys, jobs=6)
    assert one[0] == many[0] == 0
    assert figures(one[1]) == figures(many[1])
    assert len([name for name in figures(one[1]) if name.endswith("_ghz")]) == 4


def test_broken_netlist_fails_the_run(tmp_path, capsys):
    code, out, err = run_cell("toggle_broken", tmp_path, capsys)
    assert code == 1
    assert "toggle failed" in err and "ngspice" in err
    assert not figures(out)


def test_side_state_can_be_fixed(tmp_path, capsys):
    code = toggle.main(["toggle_follower", "--prefix", "t", "--header", str(HEADER), "--netlist",
                        str(CASES / "toggle_follower.spice"), "--dir", str(tmp_path), "--side", "1"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert figures(out)["t_load_side"] == 1
    assert "xload_x1 out_x side" in (tmp_path / "toggle" / "a_b0_0.1ghz" / "deck.sp").read_text()
    assert "vside side 0 {vdd}" in (tmp_path / "toggle" / "a_b0_0.1ghz" / "deck.sp").read_text()
