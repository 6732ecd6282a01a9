import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "loop_margin.py")


def two_pole_crossing(gain, first_hz, second_hz):
    """Closed form of |T| = 1 for gain / ((1 + jf/p1)(1 + jf/p2)), and its phase margin."""
    a, b = 1 / first_hz ** 2, 1 / second_hz ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain ** 2 - 1))) / (2 * a * b)
    crossing = math.sqrt(square)
    return crossing, 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))


def run(case, *options):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(HERE, "cases", "loop", case))
    return subprocess.run([sys.executable, SCRIPT, *options], capture_output=True, text=True, env=environment)


def figures(case, *options):
    done = run(case, *options)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("name, gain, first, second", [
    ("ota1_{}_phase1", 1e4, 100, 10e6),
    ("ota1_{}_phase2", 2e4, 100, 20e6),
    ("ota2_{}_phase1", 5e3, 200, 5e6),
    ("ota2_{}_phase2", 1e4, 100, 3e6),
])
def test_known_two_pole_loops(name, gain, first, second):
    result = figures("good")
    crossing, margin = two_pole_crossing(gain, first, second)
    assert result[name.format("ugf") + "_mhz"] == pytest.approx(crossing / 1e6, rel=5e-3)
    assert result[name.format("pm")] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("case", ["good", "swapped"])
def test_first_integrator_takes_the_lower_margin(case):
    lower = min(two_pole_crossing(1e4, 100, 10e6)[1], two_pole_crossing(2e4, 100, 20e6)[1])
    result = figures(case, "--ota1")
    assert result["pm_min_deg"] == pytest.approx(lower, abs=0.3)
    assert not any(name.startswith("ota2_") for name in result)


@pytest.mark.parametrize("case", ["good", "swapped_ota2"])
def test_second_integrator_takes_the_lower_margin(case):
    lower = min(two_pole_crossing(5e3, 200, 5e6)[1], two_pole_crossing(1e4, 100, 3e6)[1])
    result = figures(case, "--ota2")
    assert result["pm_min_deg"] == pytest.approx(lower, abs=0.3)
    assert not any(name.startswith("ota1_") for name in result)


def test_second_integrator_fails_on_a_flipped_loop():
    done = run("flipped_ota2", "--ota2")
    assert done.returncode != 0
    assert "not negative feedback" in done.stderr


def test_second_integrator_fails_on_a_garbled_record():
    done = run("garbled", "--ota2")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_both_integrators_at_once_is_refused():
    done = run("good", "--ota1", "--ota2")
    assert done.returncode != 0
    assert "not both" in done.stderr


def test_swapped_copies_swap_the_phases():
    good, swapped = figures("good"), figures("swapped")
    assert swapped["ota1_pm_phase1"] == pytest.approx(good["ota1_pm_phase2"], abs=1e-6)
    assert swapped["ota1_pm_phase2"] == pytest.approx(good["ota1_pm_phase1"], abs=1e-6)


def test_first_integrator_fails_on_a_flipped_loop():
    done = run("flipped", "--ota1")
    assert done.returncode != 0
    assert "not negative feedback" in done.stderr


def test_flipped_feedback_fails():
    done = run("flipped")
    assert done.returncode != 0
    assert "not negative feedback" in done.stderr


def test_garbled_record_fails():
    done = run("garbled")
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_loop_without_crossing_fails():
    done = run("no_crossing")
    assert done.returncode != 0
    assert "never falls through 0 dB" in done.stderr


def test_missing_records_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "_pm_" not in done.stdout
