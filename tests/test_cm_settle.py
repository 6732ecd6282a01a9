import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import cm_settle  # noqa: E402
import wrdata  # noqa: E402

PERIOD_US = 5.0


def analyse(name):
    return cm_settle.analyse(wrdata.read(os.path.join(HERE, "cases", name), cm_settle.COLUMNS))


@pytest.mark.parametrize("name", ["cm_first_slower.dat", "cm_second_slower.dat"])
def test_slower_loop_sets_settling_in_both_orders(name):
    # 50 mV decaying with 10 us enters the 1 mV band after 10 ln 50 us, read at the next phase end
    result = analyse(name)
    assert 10 * math.log(50) < result["settle_us"] <= 10 * math.log(50) + PERIOD_US


def test_errors_keep_their_sign():
    result = analyse("cm_first_slower.dat")
    assert result["cm_error1_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["cm_error2_mv"] == pytest.approx(-7.0, abs=0.05)


def test_summing_node_peak_takes_larger_in_both_orders():
    assert analyse("cm_first_slower.dat")["sum_cm_peak_mv"] == pytest.approx(350.0, abs=0.5)
    assert analyse("cm_second_slower.dat")["sum_cm_peak_mv"] == pytest.approx(380.0, abs=0.5)


def test_output_stuck_at_a_rail_shows_as_error():
    assert analyse("cm_stuck_rail.dat")["cm_error1_mv"] == pytest.approx(700.0, abs=0.1)


@pytest.mark.parametrize("name, reason", [
    ("cm_no_step.dat", "no step"),
    ("cm_truncated.dat", "truncated"),
])
def test_bad_record_fails(name, reason):
    with pytest.raises(cm_settle.SettleError, match=reason):
        analyse(name)


def test_command_fails_on_missing_record(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "cm_settle.py"), str(tmp_path / "none.dat")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
