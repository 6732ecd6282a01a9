import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capplan  # noqa: E402

NETLISTS = [os.path.join(ROOT, "spice", name) for name in ("integ1.spice", "integ2.spice")]


def test_netlist_plan_is_butterworth_at_two_kilohertz():
    result = capplan.figures(capplan.read_units(NETLISTS))
    assert abs(result["dc_gain_db"]) < 0.01
    assert result["f0_hz"] == pytest.approx(2000.0, rel=5e-3)
    assert result["q"] == pytest.approx(1 / math.sqrt(2), rel=5e-3)
    assert result["gain_2k_db"] == pytest.approx(-3.0, abs=0.05)


def test_first_integrator_swing_stays_near_output():
    result = capplan.figures(capplan.read_units(NETLISTS))
    assert result["swing_ratio"] <= 1.1


def test_first_integrator_below_output_at_thd_frequency():
    result = capplan.figures(capplan.read_units(NETLISTS))
    assert result["swing_ratio_1k"] <= 1.0


def test_first_integrator_inside_ota_range_over_passband():
    # 0.8 Vpp differential output is 0.2 V per side; the OTA is tested over +/-0.22 V
    result = capplan.figures(capplan.read_units(NETLISTS))
    assert result["swing_ratio_passband"] <= 0.22 / 0.2


def test_equal_coupling_and_damping_swing_first_integrator_past_output_at_1k():
    units = {"c1": 2, "c5": 2, "ca": 45, "c4": 4, "c6": 4, "cb": 43}
    figures = capplan.figures(units)
    assert figures["swing_ratio_1k"] == pytest.approx(1.061, abs=0.002)
    assert figures["swing_ratio_passband"] == pytest.approx(1.224, abs=0.002)


def test_unequal_input_and_feedback_branches_move_dc_gain():
    units = {"c1": 1, "c5": 3, "ca": 45, "c4": 4, "c6": 4, "cb": 43}
    assert capplan.figures(units)["dc_gain_db"] == pytest.approx(-9.542, abs=0.01)


def test_damping_larger_than_coupling_swings_first_integrator():
    units = {"c1": 2, "c5": 2, "ca": 45, "c4": 4, "c6": 10, "cb": 43}
    assert capplan.figures(units)["swing_ratio"] > 1.1


def test_missing_instance_fails(tmp_path):
    broken = tmp_path / "integ2.spice"
    broken.write_text(".subckt integ2 A B\nxcbp A B cap_cmim w=6.5u l=6.5u m=43\n.ends integ2\n")
    with pytest.raises(capplan.PlanError, match="xc4p"):
        capplan.read_units([NETLISTS[0], str(broken)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        capplan.read_units([str(tmp_path / "none.spice")])
