import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "cm_loop_margin.py")
CASES = os.path.join(HERE, "cases", "cm_loop")
sys.path.insert(0, os.path.join(HERE, "cases"))

import make_cm_loop_cases  # noqa: E402


def two_pole_crossing(gain, first_hz, second_hz):
    """Closed form of |T| = 1 for gain / ((1 + jf/p1)(1 + jf/p2)), and its phase margin."""
    a, b = 1 / first_hz ** 2, 1 / second_hz ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain ** 2 - 1))) / (2 * a * b)
    crossing = math.sqrt(square)
    return crossing, 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)


def figures(case):
    done = run(os.path.join(CASES, case))
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("ota", [1, 2])
@pytest.mark.parametrize("copy, phase", [("a", "phase1"), ("b", "phase2")])
def test_known_common_mode_loops(ota, copy, phase):
    gain, first, second, _ = make_cm_loop_cases.LOWEST_OTA1_PHASE2[ota][copy]
    crossing, margin = two_pole_crossing(gain, first, second)
    result = figures("lowest_ota1_phase2")
    assert result[f"ota{ota}_cm_ugf_{phase}_mhz"] == pytest.approx(crossing / 1e6, rel=5e-3)
    assert result[f"ota{ota}_cm_pm_{phase}"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("case, lowest", [("lowest_ota1_phase2", "ota1_cm_pm_phase2"),
                                          ("lowest_ota2_phase1", "ota2_cm_pm_phase1")])
def test_least_margin_in_either_place(case, lowest):
    result = figures(case)
    margins = {name: value for name, value in result.items() if "_cm_pm_" in name}
    assert result["cm_pm_min_deg"] == pytest.approx(two_pole_crossing(400, 20e3, 12e6)[1], abs=0.3)
    assert min(margins, key=margins.get) == lowest
    assert result["cm_pm_min_deg"] < 70 < min(value for name, value in margins.items() if name != lowest)


def test_flipped_feedback_fails():
    done = run(os.path.join(CASES, "flipped"))
    assert done.returncode != 0
    assert "OTA2 common mode" in done.stderr and "not negative feedback" in done.stderr


def test_garbled_record_fails():
    done = run(os.path.join(CASES, "garbled"))
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_current_run_fails():
    done = run(os.path.join(CASES, "no_current"))
    assert done.returncode != 0
    assert "loop_icm_ota2.dat" in done.stderr
    assert "_cm_pm_" not in done.stdout


def test_empty_folder_fails(tmp_path):
    done = run(str(tmp_path))
    assert done.returncode != 0
    assert done.stdout == ""
