import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sweeps  # noqa: E402

PERIOD = 5e-6


def case(name):
    return os.path.join(HERE, "cases", "sweeps", name)


def model_case(name):
    return os.path.join(HERE, "cases", "model", name)


# TABLES
def test_table_reads_corners_and_numbers():
    corners = sweeps.by_corner(sweeps.read_table(case("gain.tsv"), sweeps.GAIN_COLUMNS))
    assert list(corners) == ["tt", "fast_hot"]
    assert corners["tt"][1].tolist() == [2000.0, -3.10, -3.00]


@pytest.mark.parametrize("name, message", [
    ("gain_garbled.tsv", "not a number"),
    ("gain_short_row.tsv", "3 fields"),
    ("gain_swapped_header.tsv", "header"),
    ("gain_no_rows.tsv", "no rows"),
    ("absent.tsv", "no table"),
])
def test_table_refuses_bad_input(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_table(case(name), sweeps.GAIN_COLUMNS)


def test_table_written_and_read_back(tmp_path):
    path = tmp_path / "thd.tsv"
    sweeps.write_table(path, sweeps.THD_COLUMNS, [["tt", 1000.0, 0.8, -80.25]], ["note"])
    assert sweeps.read_table(path, sweeps.THD_COLUMNS) == [("tt", [1000.0, 0.8, -80.25])]


# PARAMETER FILES
def test_parameter_settings_of_the_typical_file():
    settings = sweeps.parameter_settings(model_case("tt_results.params"))
    assert settings["corner"] == "tt"
    assert settings["period"] == 5e-6
    assert settings["fall"] == 1.99e-9
    assert settings["charge"].shape == (4, 3)


@pytest.mark.parametrize("name, message", [
    ("charge_garbled.params", "can't read"),
    ("no_corner.params", "no corner"),
    ("absent.params", "no parameter file"),
])
def test_parameter_settings_refuse_bad_files(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.parameter_settings(case(name))


def test_charge_between_two_falls():
    settings = sweeps.parameter_settings(case("charge_two_falls.params"))
    levels, values = sweeps.charge_at_fall(settings["charge"], settings["fall"])
    assert levels.tolist() == [0.1, 0.3]
    assert values == pytest.approx([1.5e-18, 4e-18], rel=1e-9)


def test_charge_at_the_end_falls():
    settings = sweeps.parameter_settings(case("charge_two_falls.params"))
    assert sweeps.charge_at_fall(settings["charge"], 1e-9)[1] == pytest.approx([1e-18, 3e-18])
    assert sweeps.charge_at_fall(settings["charge"], 3e-9)[1] == pytest.approx([2e-18, 5e-18])


def test_charge_refuses_a_fall_outside_and_a_broken_grid():
    settings = sweeps.parameter_settings(case("charge_two_falls.params"))
    with pytest.raises(sweeps.SweepError, match="outside"):
        sweeps.charge_at_fall(settings["charge"], 4e-9)
    broken = sweeps.parameter_settings(case("charge_not_grid.params"))
    with pytest.raises(sweeps.SweepError, match="full grid"):
        sweeps.charge_at_fall(broken["charge"], 2e-9)


# RECORD LENGTHS
def test_coherent_periods():
    assert sweeps.coherent_periods(1000.0, PERIOD, 16) == 3200
    assert sweeps.coherent_periods(250.0, PERIOD, 16) == 12800
    with pytest.raises(sweeps.SweepError, match="whole number"):
        sweeps.coherent_periods(1100.0, PERIOD, 16)


def test_record_periods():
    assert sweeps.record_periods(100.0, PERIOD, 4) == 8000
    assert sweeps.record_periods(20e3, PERIOD, 4) == 200


def test_output_level_of_a_known_sine():
    time = (np.arange(3200) + 0.985) * PERIOD
    samples = np.column_stack([time, 0.3 * np.sin(2e3 * np.pi * time), np.zeros_like(time),
                               0.4 * np.sin(2e3 * np.pi * time + 0.5) + 0.01])
    assert sweeps.output_vpp(samples, 1000.0) == pytest.approx(0.8, rel=1e-6)


# WORST CASES
def test_worst_gain_error_in_both_orders():
    rows = sweeps.read_table(case("gain.tsv"), sweeps.GAIN_COLUMNS)
    assert sweeps.worst_gain_error(rows) == ("fast_hot", 2000.0, pytest.approx(0.30))
    assert sweeps.worst_gain_error(rows[::-1]) == ("fast_hot", 2000.0, pytest.approx(0.30))
    negative = [("tt", [2000.0, -3.5, -3.0]), ("fast_hot", [2000.0, -2.8, -3.0])]
    assert sweeps.worst_gain_error(negative)[2] == pytest.approx(-0.5)
    assert sweeps.worst_gain_error(negative[::-1])[2] == pytest.approx(-0.5)


def test_worst_thd_in_both_orders_at_the_test_level():
    rows = [("slow_cold", [1000.0, 0.80, -78.0]), ("fast_hot", [1000.0, 0.80, -71.0]),
            ("fast_hot", [1000.0, 1.00, -60.0])]
    assert sweeps.worst_thd(rows) == ("fast_hot", 1000.0, -71.0)
    assert sweeps.worst_thd(rows[::-1]) == ("fast_hot", 1000.0, -71.0)


def test_worst_thd_refuses_a_table_without_the_level():
    with pytest.raises(sweeps.SweepError, match="no row"):
        sweeps.worst_thd([("tt", [1000.0, 0.4, -90.0])])


# TRANSISTOR LEVEL SWEEP
def test_level_rows_from_run_logs():
    rows = sweeps.level_rows("tt", case("runs/good"), [0.1, 0.3])
    assert rows[0] == ["tt", 0.1, 0.2116278, 1.99, 0.298, 0.277, 0.04, 0.002]
    assert rows[1][6] == -0.02


@pytest.mark.parametrize("folder, message", [
    ("missing_figure", "lacks dq_dummy_out_fc"),
    ("garbled", "not finite"),
    ("not_number", "q_dummy_fc is not a number"),
    ("wrong_level", "another level"),
    ("absent", "no run log"),
])
def test_level_rows_refuse_bad_runs(folder, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.level_rows("tt", case(f"runs/{folder}"), [0.1])


def test_level_rows_refuse_a_level_that_was_not_run():
    with pytest.raises(sweeps.SweepError, match="no run log"):
        sweeps.level_rows("tt", case("runs/good"), [0.1, 0.2])


def test_charge_per_opening_is_a_quarter_of_two_periods():
    assert sweeps.per_opening(-0.007) == pytest.approx(-0.00175)


# MODEL
def test_gain_sweep_of_the_ideal_model_follows_the_plan(tmp_path):
    rows = sweeps.gain_sweep(model_case("ideal.params"), tmp_path, frequencies=[500.0, 2000.0, 8000.0])
    assert [row[1] for row in rows] == [500.0, 2000.0, 8000.0]
    for _, _, gain, plan in rows:
        assert gain == pytest.approx(plan, abs=0.01)
    assert rows[1][3] == pytest.approx(-3.0, abs=0.05)
    assert rows[2][3] < -20


def test_thd_point_holds_the_asked_output_level(tmp_path):
    settings = sweeps.parameter_settings(model_case("ideal.params"))
    vpp, thd = sweeps.thd_point(model_case("ideal.params"), tmp_path, 1000.0, 0.8, settings["period"])
    assert vpp == pytest.approx(0.8, rel=0.01)


def test_thd_point_of_a_square_law_gain(tmp_path):
    # The model's notes give -75.2 dB for this gain law at 0.8 Vpp. The third harmonic
    # goes as the square of the level, so half the level reads 12 dB lower.
    params = case("gain_square.params")
    vpp, thd = sweeps.thd_point(params, tmp_path, 1000.0, 0.8, PERIOD)
    assert vpp == pytest.approx(0.8, rel=0.01)
    assert thd == pytest.approx(-75.2, abs=0.3)
    assert sweeps.thd_point(params, tmp_path, 1000.0, 0.4, PERIOD)[1] == pytest.approx(-87.2, abs=0.5)
