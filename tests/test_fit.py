import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capplan  # noqa: E402
import fit  # noqa: E402

PLAN = {"c1": 2, "c5": 2, "ca": 54, "c4": 6, "c6": 5, "cb": 54}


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


def noisy_plan_samples(noise_rms, seed):
    """The plan's difference equation sampled once a period, -0.2 V to +0.2 V, with white noise."""
    k1, k4, k5, k6 = capplan.coefficients(PLAN)
    inputs = np.concatenate([np.full(10, -0.2), np.full(110, 0.2)])
    outputs = np.full(inputs.size, -0.2)
    for n in range(2, inputs.size):
        outputs[n] = ((2 + k6 - k4 * k5) * outputs[n - 1] - outputs[n - 2] + k1 * k4 * inputs[n - 1]) / (1 + k6)
    return inputs, outputs + np.random.default_rng(seed).normal(0.0, noise_rms, inputs.size)


def test_noise_at_the_residual_bound_moves_f0_and_q_by_under_one_percent():
    plan = capplan.figures(PLAN)
    for seed in range(20):
        inputs, outputs = noisy_plan_samples(20e-6, seed)
        result = fit.figures(fit.fit_second_order(inputs, outputs), 200e3)
        assert result["f0_hz"] == pytest.approx(plan["f0_hz"], rel=0.01)
        assert result["q"] == pytest.approx(plan["q"], rel=0.01)


def test_noisier_record_is_refused():
    inputs, outputs = noisy_plan_samples(100e-6, 1)
    with pytest.raises(fit.FitError, match="residual"):
        fit.fit_second_order(inputs, outputs)
