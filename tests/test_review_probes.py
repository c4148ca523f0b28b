import re
import shutil
import subprocess

import pytest

from xorkit import ROOT

PROBE = ROOT / "benches" / "review" / "related_out" / "probe.tcl"


def xn_arrivals(output):
    """{(x load, xn load): XN arrival in ns} from the probe's report."""
    arrivals, loads = {}, None
    for line in output.splitlines():
        match = re.match(r"loads x=([0-9.]+) xn=([0-9.]+)$", line)
        if match:
            loads = (float(match.group(1)), float(match.group(2)))
            continue
        match = re.match(r"\s*([0-9.]+)\s+([0-9.]+) \^ u1/XN ", line)
        if match:
            if loads is None or loads in arrivals:
                raise ValueError(f"an XN arrival without its loads: {line!r}")
            arrivals[loads] = float(match.group(2))
    if len(arrivals) != 4:
        raise ValueError(f"expected 4 XN arrivals, read {len(arrivals)}")
    return arrivals


def test_opensta_evaluates_the_related_output_axis_at_zero():
    # OpenSTA reads a table on related_out_total_output_net_capacitance but takes X's load as
    # zero, so XN's delay follows its own load and never the load on X
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    print("running", PROBE)
    result = subprocess.run([sta, "-no_init", "-exit", str(PROBE)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    arrivals = xn_arrivals(result.stdout)
    print(arrivals)
    assert arrivals[(0.3, 0.001)] == pytest.approx(arrivals[(0.001, 0.001)])
    assert arrivals[(0.3, 0.3)] == pytest.approx(arrivals[(0.001, 0.3)])
    assert arrivals[(0.001, 0.3)] - arrivals[(0.001, 0.001)] == pytest.approx(0.2, abs=0.01)
    # at zero X load the table extrapolates to 0.1 - 0.001 * 1.0 / 0.299 ns
    assert arrivals[(0.001, 0.001)] == pytest.approx(0.1 - 0.001 / 0.299, abs=0.0005)


def test_probe_report_with_a_missing_arrival_fails():
    with pytest.raises(ValueError, match="expected 4 XN arrivals"):
        xn_arrivals("loads x=0.001 xn=0.001\n   0.0967    0.0967 ^ u1/XN (dual)\n")
    with pytest.raises(ValueError, match="without its loads"):
        xn_arrivals("   0.0967    0.0967 ^ u1/XN (dual)\n")
