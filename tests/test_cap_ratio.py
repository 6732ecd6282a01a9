import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
sys.path.insert(0, os.path.join(HERE, "cases", "cap_ratio"))

import cap_ratio  # noqa: E402
import make_cap_ratio_cases  # noqa: E402
from cap_ratio import RatioError  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", "cap_ratio", name)


def columns(k1=2 / 54.5, k5=2.1 / 54.5, k4=6 / 54.2, k6=5 / 54.2, periods=72):
    return [np.array(column) for column in zip(*make_cap_ratio_cases.samples(k1, k5, k4, k6, periods))]


@pytest.mark.parametrize("name, k1, k5, k4, k6", [
    ("c5_over_c1.dat", 2 / 54.5, 2.1 / 54.5, 6 / 54.2, 5 / 54.2),
    ("c1_over_c5.dat", 2.1 / 54.5, 2 / 54.5, 5 / 54.2, 6 / 54.2),
])
def test_known_ratios(name, k1, k5, k4, k6):
    figures = cap_ratio.measure(case(name))
    assert figures["c1_over_ca"] == pytest.approx(k1, rel=1e-6)
    assert figures["c5_over_ca"] == pytest.approx(k5, rel=1e-6)
    assert figures["c4_over_cb"] == pytest.approx(k4, rel=1e-6)
    assert figures["c6_over_cb"] == pytest.approx(k6, rel=1e-6)
    assert figures["v2_coupling_ppm"] == pytest.approx(-68, abs=1e-3)
    assert figures["input_coupling_ppm"] == pytest.approx(0, abs=1e-3)


def test_swapped_sign_fails():
    u1, u2, v1, u3, v2 = columns()
    with pytest.raises(RatioError, match="wrong sign"):
        cap_ratio.ratios(u1, u2, -v1, u3, v2)
    with pytest.raises(RatioError, match="wrong sign"):
        cap_ratio.ratios(u1, u2, v1, -u3, v2)


def test_missing_drive_fails():
    u1, u2, v1, u3, v2 = columns()
    with pytest.raises(RatioError, match="drive u2 is missing"):
        cap_ratio.ratios(u1, 0 * u2, v1, u3, v2)


def test_drives_alike_fail():
    u1, _, v1, u3, v2 = columns()
    with pytest.raises(RatioError, match="told apart"):
        cap_ratio.ratios(u1, u1, v1, u3, v2)


def test_noisy_record_fails():
    u1, u2, v1, u3, v2 = columns()
    noise = 1e-4 * np.random.default_rng(7).standard_normal(v1.size)
    with pytest.raises(RatioError, match="uV rms"):
        cap_ratio.ratios(u1, u2, v1 + noise, u3, v2)


@pytest.mark.parametrize("name, reason", [
    ("short.dat", "40 periods"),
    ("garbled.dat", "not a number"),
    ("no_such.dat", "no record"),
])
def test_broken_record_fails(name, reason):
    with pytest.raises(RatioError, match=reason):
        cap_ratio.measure(case(name))
