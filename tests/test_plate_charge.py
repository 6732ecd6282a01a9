import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import plate_charge  # noqa: E402

CASES = os.path.join(HERE, "cases", "plate")


def case(name):
    return os.path.join(CASES, name)


def test_known_capacitances():
    figures = plate_charge.measure(case("known.dat"))
    assert figures["switched_p_ff"] == pytest.approx(589, abs=0.01)
    assert figures["c1_p_ff"] == pytest.approx(123, abs=0.01)
    assert figures["c5_p_ff"] == pytest.approx(124, abs=0.01)
    assert figures["switched_n_ff"] == pytest.approx(587, abs=0.01)
    assert figures["c1_n_ff"] == pytest.approx(125, abs=0.01)
    assert figures["c5_n_ff"] == pytest.approx(122, abs=0.01)
    assert figures["plate_p_ff"] == pytest.approx(342, abs=0.02)
    assert figures["plate_n_ff"] == pytest.approx(340, abs=0.02)
    assert figures["ota1_offset_gain"] == pytest.approx((589 + 587) / (124 + 122), rel=1e-5)
    assert figures["residual_p_fc"] < 1e-3


def test_one_round_of_the_drives_is_enough():
    figures = plate_charge.measure(case("one_round.dat"))
    assert figures["switched_n_ff"] == pytest.approx(587, abs=0.01)
    assert figures["c1_n_ff"] == pytest.approx(125, abs=0.01)


def test_truncated_record_fails():
    with pytest.raises(plate_charge.PlateError, match="at least 8"):
        plate_charge.measure(case("truncated.dat"))


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(plate_charge.PlateError, match="wrong sign"):
        plate_charge.measure(case("reversed_current.dat"))


def test_missing_drive_fails():
    with pytest.raises(plate_charge.PlateError, match="v2 drive is missing"):
        plate_charge.measure(case("no_v2_drive.dat"))


def test_garbled_record_fails():
    with pytest.raises(plate_charge.PlateError, match="not a number"):
        plate_charge.measure(case("garbled.dat"))


def test_missing_record_fails():
    with pytest.raises(plate_charge.PlateError, match="no record"):
        plate_charge.measure(case("no_such.dat"))
