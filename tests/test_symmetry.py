import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "symmetry.py")
CASES = os.path.join(HERE, "cases", "symmetry")
PAIRS = ["SUMP:SUMN", "OAP:OAN"]


def run(case, *arguments, cell="cell", environment=None):
    command = [sys.executable, SCRIPT, "--cell", cell, *arguments]
    if case is not None:
        command += ["--netlist", os.path.join(CASES, case)]
    return subprocess.run(command, capture_output=True, text=True, env=environment or dict(os.environ))


def figures(case, *arguments):
    done = run(case, *(arguments or PAIRS))
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_known_loads():
    result = figures("known.spice")
    assert result["sump_sumn_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["oap_oan_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_pct"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("case, sums, outputs", [
    ("heavier_p.spice", 10.0, 5.0),
    ("heavier_n.spice", 5.0, 10.0),
])
def test_either_side_heavier_and_worst_pair(case, sums, outputs):
    result = figures(case)
    assert result["sump_sumn_pct"] == pytest.approx(sums, rel=1e-3)
    assert result["oap_oan_pct"] == pytest.approx(outputs, rel=1e-3)
    assert result["worst_pct"] == pytest.approx(10.0, rel=1e-3)


def test_pair_order_on_the_command_line_does_not_matter():
    forward = figures("heavier_n.spice", "SUMP:SUMN", "OAP:OAN")
    backward = figures("heavier_n.spice", "OAN:OAP", "SUMN:SUMP")
    assert backward["worst_pct"] == forward["worst_pct"]
    assert backward["oan_oap_pct"] == forward["oap_oan_pct"]


def test_netlist_from_the_environment():
    environment = dict(os.environ, SIGNOFF_NETLIST=os.path.join(CASES, "known.spice"))
    done = run(None, *PAIRS, environment=environment)
    assert done.returncode == 0, done.stderr
    assert "worst_pct = 2" in done.stdout


def test_joined_nets_lose_what_lies_between_them():
    result = figures("joined.spice", "OAP:OAN", "V1P:V1N", "OAP+V1P:OAN+V1N")
    assert result["oap_oan_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["v1p_v1n_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["oap_v1p_oan_v1n_pct"] == pytest.approx(100 * 20 / 132, rel=1e-3)
    assert result["worst_pct"] == pytest.approx(100 * 20 / 132, rel=1e-3)


def test_joined_nets_in_either_order():
    forward = figures("joined.spice", "OAP+V1P:OAN+V1N")
    backward = figures("joined.spice", "V1N+OAN:V1P+OAP")
    assert backward["v1n_oan_v1p_oap_pct"] == forward["oap_v1p_oan_v1n_pct"]
    assert backward["worst_pct"] == forward["worst_pct"]


@pytest.mark.parametrize("case, arguments, cell, message", [
    ("joined.spice", ["OAP+V9P:OAN+V1N"], "cell", "net V9P is not in the netlist"),
    ("internal.spice", ["OAP+V1P:OAN+V1N"], "cell", "joined nets OAP+V1P carry no capacitance"),
    ("joined.spice", ["OAP+:OAN+V1N"], "cell", "not a pair: OAP+:OAN+V1N"),
    ("joined.spice", ["OAP+V1P:OAN+V1P"], "cell", "not a pair: OAP+V1P:OAN+V1P"),
    ("missing.spice", PAIRS, "cell", "net OAN is not in the netlist"),
    ("unloaded.spice", PAIRS, "cell", "net OAN carries no extracted capacitance"),
    ("garbled.spice", PAIRS, "cell", "not a capacitance: 1O0f"),
    ("unended.spice", PAIRS, "cell", "no complete subcircuit cell"),
    ("known.spice", PAIRS, "other", "no complete subcircuit other"),
    ("known.spice", ["SUMP:SUMN", "OAP"], "cell", "not a pair: OAP"),
    ("absent.spice", PAIRS, "cell", "no netlist at"),
])
def test_bad_input_fails(case, arguments, cell, message):
    done = run(case, *arguments, cell=cell)
    assert done.returncode != 0
    assert message in done.stderr
    assert "worst_pct" not in done.stdout


def test_no_netlist_at_all_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = run(None, *PAIRS, environment=environment)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in done.stderr
