"""Switch-level model and the paper's listed states"""

import functools
import subprocess
import sys
import tomllib

import pytest

from conftest import PENDING, miss
from xorkit import ROOT, pcells, rules as rule_table
from xorkit.switch import (
    DEGRADED,
    STRONG,
    MissingNodeError,
    NetlistSyntaxError,
    NotSettledError,
    UnknownDeviceError,
    check_outputs,
    evaluate,
    input_vectors,
    read_netlist,
    strongest_path,
)

CASES = ROOT / "tests" / "cases"
PAPER = tomllib.loads((CASES / "paper_states.toml").read_text())
XOR_CELLS = {
    "kim22": "xk_xorxnor2_kim22_1",
    "kk14": "xk_xorxnor2_kk14_1",
    "kn17": "xk_xorxnor2_kn17_1",
    "kim19": "xk_xorxnor2_kim19_1",
    "xor2": "xk_xor2_1",
    "xor2tg": "xk_xor2tg_1",
}
INV_1_WIDTH = {"0": 0.74, "1": 1.12}


@functools.cache
def finger_limit(kind):
    """Widest finger that the frame's window holds for a device with its gate contact on one side."""
    rail = "VSS" if kind == "nmos" else "VDD"
    return pcells.StackPlan(rule_table.load(), kind, ["A"], [rail, "Y"]).widths[0]


def netlist_path(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


@functools.cache
def circuit(short):
    return read_netlist(netlist_path(XOR_CELLS[short]))


@functools.cache
def evaluation(short, label):
    bits = label.split("=")[1]
    return evaluate(circuit(short), {"A": int(bits[0]), "B": int(bits[1])})


def vector_labels():
    return [f"AB={vector['A']}{vector['B']}" for vector in input_vectors(["A", "B"])]


# listed cases

def _device_cases():
    cases = []
    for short, record in PAPER.items():
        assert record["cell"] == XOR_CELLS[short], f"{short}: cell {record['cell']} is not {XOR_CELLS[short]}"
        assert sorted(record["devices"]) == vector_labels(), f"{short}: every vector must be listed"
        for label, listed in record["devices"].items():
            for state in ("on", "off"):
                for device in listed[state]:
                    cases.append((short, label, device, state))
    return cases


def _node_cases():
    cases = []
    for short, record in PAPER.items():
        for label, levels in record.get("nodes", {}).items():
            for node, text in levels.items():
                cases.append((short, label, node, text))
    return cases


DEVICE_CASES = _device_cases()
NODE_CASES = _node_cases()


def _level_matches(level, text):
    words = text.split()
    value = next((word for word in words if word in ("0", "1")), None)
    strength = next((word for word in words if word in (STRONG, DEGRADED)), None)
    if value is None and strength is None:
        raise ValueError(f"cannot read listed level {text!r}")
    return (value is None or level.value == value) and (strength is None or level.strength == strength)


def device_mismatch(short, label, device, listed):
    modelled = evaluation(short, label).state(device)
    if modelled == listed:
        return None
    return f"miss: {short} {label} {device}: listed {listed}, modelled {modelled}"


def node_mismatch(short, label, node, text):
    level = evaluation(short, label).level(node)
    if _level_matches(level, text):
        return None
    return f"miss: {short} {label} node {node}: listed {text}, modelled {level}"


@pytest.mark.parametrize("short, label, device, listed", [
    pytest.param(*case, id=f"{case[0]}-{case[1]}-{case[2]}", marks=miss(f"switch:{case[0]}:{case[1]}:{case[2]}"))
    for case in DEVICE_CASES
])
def test_listed_device_state(short, label, device, listed):
    problem = device_mismatch(short, label, device, listed)
    if problem:
        print(problem)
    assert problem is None, problem


@pytest.mark.parametrize("short, label, node, text", [
    pytest.param(*case, id=f"{case[0]}-{case[1]}-{case[2]}", marks=miss(f"switch:{case[0]}:{case[1]}:{case[2]}"))
    for case in NODE_CASES
])
def test_listed_node_level(short, label, node, text):
    problem = node_mismatch(short, label, node, text)
    if problem:
        print(problem)
    assert problem is None, problem


@pytest.mark.parametrize("short", list(PAPER))
def test_reproduced_count(short):
    device_cases = [case for case in DEVICE_CASES if case[0] == short]
    node_cases = [case for case in NODE_CASES if case[0] == short]
    device_misses = [(case, device_mismatch(*case)) for case in device_cases]
    node_misses = [(case, node_mismatch(*case)) for case in node_cases]
    device_misses = [(case, text) for case, text in device_misses if text]
    node_misses = [(case, text) for case, text in node_misses if text]

    print(f"{short}: {len(device_cases) - len(device_misses)} of {len(device_cases)} listed on/off states reproduced, "
          f"{len(node_cases) - len(node_misses)} of {len(node_cases)} listed node levels")
    for _, text in device_misses + node_misses:
        print(text)
    unlisted = [text for case, text in device_misses + node_misses
                if f"switch:{case[0]}:{case[1]}:{case[2]}" not in PENDING]
    assert not unlisted, "misses without a row in signoff/pending: " + "; ".join(unlisted)


# function and drive of the cell netlists

def _output_cases():
    cases = []
    for short, cell in XOR_CELLS.items():
        outputs = ["X", "XN"] if cell.startswith("xk_xorxnor2") else ["X"]
        for label in vector_labels():
            for output in outputs:
                cases.append(pytest.param(short, label, output, id=f"{short}-{label}-{output}",
                                          marks=miss(f"switch:{short}:{label}:{output}:full")))
    return cases


@pytest.mark.parametrize("short, label, output", _output_cases())
def test_full_strength(short, label, output):
    check = check_outputs(evaluation(short, label), [output])[0]
    print(f"{short} {label} {output} = {check.level}, expected {check.expected}: {check.verdict}")
    assert check.verdict == "full", f"{short} {label}: {output} is {check.level}, expected {check.expected} strong"


@pytest.mark.parametrize("short", list(XOR_CELLS))
def test_no_shorts(short):
    for label in vector_labels():
        shorts = evaluation(short, label).shorts
        assert not shorts, f"{short} {label}: conducting path between rails or inputs {shorts}"


@pytest.mark.parametrize("short", list(XOR_CELLS))
def test_drive_at_least_inv_1(short):
    for label in vector_labels():
        result = evaluation(short, label)
        for output in [port for port in circuit(short).ports if port in ("X", "XN")]:
            level = result.level(output)
            if level.strength != STRONG:
                print(f"{short} {label} {output}: no full-level path, drive not judged")
                continue
            width, devices, start = strongest_path(result, output)
            note = " (from an input pin, in series with its driver)" if start in ("A", "B") else ""
            print(f"{short} {label} {output}={level.value} through {' '.join(devices)} from {start}: "
                  f"{width:.3f} um{note}")
            assert width >= INV_1_WIDTH[level.value] - 1e-9, (
                f"{short} {label}: {output} path {devices} is {width:.3f} um, under sg13g2_inv_1's "
                f"{INV_1_WIDTH[level.value]} um")


@pytest.mark.parametrize("short", list(XOR_CELLS))
def test_kit_form(short):
    for device in circuit(short).devices:
        rail = "VSS" if device.kind == "nmos" else "VDD"
        assert device.body == rail, f"{short} {device.name}: body on {device.body}, not {rail}"
        assert abs(device.param("l") - 0.13e-6) < 1e-12, f"{short} {device.name}: l is not 0.13u"
        finger = device.param("w") * 1e6 / device.param("ng")
        assert finger <= finger_limit(device.kind) + 1e-9, f"{short} {device.name}: {finger:.3f} um fingers"


# model behaviour

def test_unknown_device_type_fails():
    with pytest.raises(UnknownDeviceError, match=r"switch_unknown_device.spice:4: .*nokit_nmos"):
        read_netlist(CASES / "switch_unknown_device.spice")


def test_floating_node_reported():
    circuit_pass = read_netlist(CASES / "switch_pass.spice")
    result = evaluate(circuit_pass, {"A": 1, "B": 0})
    print(f"floating at AB=10: {', '.join(result.floating_nodes)}")
    assert result.level("Y").floating
    assert "Y" in result.floating_nodes
    assert str(result.level("Y")) == "floating"


def test_degraded_one_through_nmos():
    result = evaluate(read_netlist(CASES / "switch_pass.spice"), {"A": 1, "B": 1})
    assert (result.level("Y").value, result.level("Y").strength) == ("1", DEGRADED)
    assert (result.level("W").value, result.level("W").strength) == ("1", DEGRADED)
    zero = evaluate(read_netlist(CASES / "switch_pass.spice"), {"A": 0, "B": 1})
    assert (zero.level("Y").value, zero.level("Y").strength) == ("0", STRONG)


def test_degraded_zero_through_pmos():
    result = evaluate(read_netlist(CASES / "switch_pass.spice"), {"A": 0, "B": 0})
    assert (result.level("Z").value, result.level("Z").strength) == ("0", DEGRADED)
    one = evaluate(read_netlist(CASES / "switch_pass.spice"), {"A": 1, "B": 0})
    assert (one.level("Z").value, one.level("Z").strength) == ("1", STRONG)


def test_non_settling_netlist_fails():
    oscillator = read_netlist(CASES / "switch_oscillator.spice")
    with pytest.raises(NotSettledError, match="did not settle within 5 iterations"):
        evaluate(oscillator, {"A": 1})


@pytest.mark.parametrize("name, line", [
    ("switch_garbled.spice", 5),
    ("switch_garbled_width.spice", 4),
    ("switch_no_ends.spice", 2),
])
def test_garbled_line_fails_with_line_number(name, line):
    with pytest.raises(NetlistSyntaxError) as caught:
        read_netlist(CASES / name)
    print(caught.value)
    assert caught.value.line == line
    assert f"{name}:{line}:" in str(caught.value)


def test_missing_supply_port_fails():
    with pytest.raises(MissingNodeError, match="port VDD missing"):
        evaluate(read_netlist(CASES / "switch_no_supply.spice"), {"A": 0})


def test_missing_input_port_fails():
    with pytest.raises(MissingNodeError, match="port C missing"):
        evaluate(circuit("kim22"), {"A": 0, "C": 1})


def test_missing_node_and_device_fail():
    result = evaluation("kim22", "AB=00")
    with pytest.raises(MissingNodeError, match="no node Q"):
        result.level("Q")
    with pytest.raises(MissingNodeError, match="no device P9"):
        result.state("P9")


def test_missing_netlist_fails():
    with pytest.raises(Exception, match="no such netlist"):
        read_netlist(CASES / "switch_absent.spice")


def test_short_reported():
    result = evaluate(read_netlist(CASES / "switch_short.spice"), {"A": 1})
    print(f"shorts at A=1: {result.shorts}")
    assert result.shorts == ((("VDD", "VSS"), ("N1", "P1")),)
    quiet = evaluate(read_netlist(CASES / "switch_short.spice"), {"A": 0})
    assert quiet.shorts == ()


def test_command_prints_each_vector():
    run = subprocess.run([sys.executable, "-m", "xorkit.switch", str(netlist_path("xk_xorxnor2_kim22_1"))],
                         capture_output=True, text=True, cwd=ROOT)
    print(run.stdout[-400:])
    assert run.returncode == 0, run.stderr
    for label in vector_labels():
        assert f"vector {label}" in run.stdout
    assert "X and XN give XOR and XNOR at full strength in 4 of 4 vectors" in run.stdout


def test_command_fails_on_garbled_netlist():
    run = subprocess.run([sys.executable, "-m", "xorkit.switch", str(CASES / "switch_garbled.spice")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert "switch_garbled.spice:5:" in run.stderr


# drive of a network of paths

def test_parallel_pairs_add_and_report_the_stronger_pair():
    # two series pairs: 1/(1/1.12 + 1/1.12) + 1/(1/2.24 + 1/2.24) = 0.56 + 1.12 um
    result = evaluate(read_netlist(ROOT / "tests" / "cases" / "switch_parallel_pairs.spice"), {"A": 0})
    width, devices, start = strongest_path(result, "X")
    print(f"X through {devices} from {start}: {width:.3f} um")
    assert width == pytest.approx(1.68)
    assert sorted(devices) == ["P3", "P4"] and start == "VDD"


def test_bridge_width_by_hand():
    # node potentials with X at 1 and VDD at 0: M1 = 0.4, M2 = 0.6, so the current out of X
    # is 1 * (1 - 0.4) + 2 * (1 - 0.6) = 1.4
    result = evaluate(read_netlist(ROOT / "tests" / "cases" / "switch_bridge.spice"), {"A": 0})
    width, _, _ = strongest_path(result, "X")
    assert width == pytest.approx(1.4)
