import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import sine_thd  # noqa: E402
from sine_thd import HarmonicError  # noqa: E402

HD_SMALL = 20 * math.log10(3e-5)


def case(name):
    return os.path.join(HERE, "cases", "sine", name)


def tone(hd2, hd3, periods=400, frequency=1000.0, sign=1.0):
    """Output and drive sampled once a period."""
    time = np.arange(periods) * 5e-6
    angle = 2 * np.pi * frequency * time
    output = sign * 0.4 * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle))
    return output, 0.412 * np.sin(angle), 5e-6


# HARMONICS
def test_known_harmonics():
    figures = sine_thd.harmonics(*tone(1e-4, 3e-5))
    assert figures["fundamental_v"] == pytest.approx(0.4, rel=1e-9)
    assert figures["hd2_db"] == pytest.approx(-80.0, abs=1e-6)
    assert figures["hd3_db"] == pytest.approx(HD_SMALL, abs=1e-6)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1e-8 + 9e-10), abs=1e-6)


def test_harmonics_in_the_other_order():
    figures = sine_thd.harmonics(*tone(3e-5, 1e-4))
    assert figures["hd2_db"] == pytest.approx(HD_SMALL, abs=1e-6)
    assert figures["hd3_db"] == pytest.approx(-80.0, abs=1e-6)


def test_swapped_sign_gives_the_same_figures():
    plain = sine_thd.harmonics(*tone(1e-4, 3e-5))
    assert sine_thd.harmonics(*tone(1e-4, 3e-5, sign=-1.0)) == pytest.approx(plain)
    assert sine_thd.harmonics(*tone(-1e-4, -3e-5)) == pytest.approx(plain)


def test_non_coherent_record_fails():
    with pytest.raises(HarmonicError, match="not coherent"):
        sine_thd.harmonics(*tone(1e-4, 3e-5, frequency=1010.0))


def test_record_of_no_whole_cycles_fails():
    output, drive, period = tone(1e-4, 3e-5, periods=300)
    with pytest.raises(HarmonicError, match="not a whole number"):
        sine_thd.harmonics(output, drive, period)


def test_output_and_drive_of_different_lengths_fail():
    output, drive, period = tone(1e-4, 3e-5)
    with pytest.raises(HarmonicError, match="different lengths"):
        sine_thd.harmonics(output, drive[:-1], period)


# RECORDS
@pytest.mark.parametrize("name, hd2, hd3", [
    ("hd2_over_hd3.dat", -80.0, HD_SMALL),
    ("hd3_over_hd2.dat", HD_SMALL, -80.0),
    ("swapped_sign.dat", -80.0, HD_SMALL),
])
def test_record_figures(name, hd2, hd3):
    figures = sine_thd.record_figures(case(name))
    assert figures["hd2_db"] == pytest.approx(hd2, abs=1e-4)
    assert figures["hd3_db"] == pytest.approx(hd3, abs=1e-4)


@pytest.mark.parametrize("name, reason", [
    ("truncated.dat", "399 phase ends, 400 expected"),
    ("not_coherent.dat", "not coherent"),
    ("garbled.dat", "not a number"),
    ("no_such.dat", "no record"),
])
def test_broken_record_fails(name, reason):
    with pytest.raises(HarmonicError, match=reason):
        sine_thd.record_figures(case(name))


def test_model_record(tmp_path):
    output, drive, period = tone(1e-4, 3e-5, periods=3200)
    time = (np.arange(output.size) + 0.985) * period
    path = tmp_path / "samples.dat"
    rows = ["time vind v1d v2d"] + [f"{a:.12e} {b:.12e} 0 {c:.12e}" for a, b, c in zip(time, drive, output)]
    path.write_text("\n".join(rows) + "\n")
    figures = sine_thd.model_figures(str(path))
    assert figures["hd2_db"] == pytest.approx(-80.0, abs=1e-4)
    assert figures["hd3_db"] == pytest.approx(HD_SMALL, abs=1e-4)


def test_command_fails_on_a_broken_record():
    assert sine_thd.main(["sine_thd.py", case("truncated.dat")]) == 1
