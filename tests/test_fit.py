import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fit  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def test_plan_butterworth():
    result = fit.fit_record(case("fit_butterworth.dat"))
    assert abs(result["dc_gain_db"]) < 0.01
    assert result["dc_gain_sign"] == 1.0
    assert result["f0_hz"] == pytest.approx(2001.7, rel=2e-3)
    assert result["q"] == pytest.approx(0.7070, rel=2e-3)
    assert result["gain_2k_db"] == pytest.approx(-3.0015, abs=0.01)


def test_known_gain_frequency_and_q():
    result = fit.fit_record(case("fit_known_response.dat"))
    assert result["dc_gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert result["f0_hz"] == pytest.approx(1500.0, rel=1e-3)
    assert result["q"] == pytest.approx(1.2, rel=1e-3)


def test_known_offset_leaves_gain():
    result = fit.fit_record(case("fit_offset_5mv.dat"))
    assert result["offset_mv"] == pytest.approx(5.0, abs=0.01)
    assert abs(result["dc_gain_db"]) < 0.01
    assert result["f0_hz"] == pytest.approx(2001.7, rel=2e-3)


def test_peak_swing_takes_larger_side_in_both_orders():
    result = fit.fit_record(case("fit_butterworth.dat"))
    assert result["v1p_swing_mv"] == pytest.approx(300.0, abs=0.01)
    assert result["v1n_swing_mv"] == pytest.approx(250.0, abs=0.01)


@pytest.mark.parametrize("name, reason", [
    ("fit_no_baseline.dat", "rank-deficient"),
    ("fit_truncated.dat", "truncated"),
    ("fit_garbled.dat", "not a number"),
    ("fit_swapped_phase.dat", "rank-deficient"),
    ("no_such_record.dat", "no record"),
])
def test_bad_record_fails(name, reason):
    with pytest.raises(fit.FitError, match=reason):
        fit.fit_record(case(name))


def test_command_exits_nonzero_on_failure():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "fit.py"), case("fit_truncated.dat")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_command_prints_figures():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "fit.py"), case("fit_butterworth.dat")],
                          capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    for name in ("dc_gain_db", "gain_2k_db", "f0_hz", "q", "v1p_swing_mv", "v1n_swing_mv"):
        assert name in names
