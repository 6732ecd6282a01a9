import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capplan  # noqa: E402
import model_figures  # noqa: E402
import model_run  # noqa: E402

PERIOD = 5e-6
UNIT_CAP = 63.375e-15
PLAN_CAPS = [units * UNIT_CAP for units in (2, 2, 6, 5, 54)]    # C1, C5, C4, C6, CB
RESULTS_TT_GAIN_2K_DB = -3.086    # step fit at tt with the drawn integ1, zarbiq readme, Results


def case(name):
    return os.path.join(HERE, "cases", "model", name)


def units_of(path):
    units = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "units":
                units[fields[1]] = (float(fields[2]), float(fields[3]))
    return units


# TESTBENCH
def test_testbench_passes_with_ideal_parameters(tmp_path):
    figures = model_run.selftest(case("ideal.params"), tmp_path)
    plan = model_run.plan_figures()
    assert set(figures) == {"dc_gain_db", "f0_hz", "q", "gain_2k_db"}
    assert figures["gain_2k_db"] == pytest.approx(plan["gain_2k_db"], abs=1e-3)
    assert figures["f0_hz"] == pytest.approx(plan["f0_hz"], rel=1e-4)


def test_testbench_catches_ca_off_by_one(tmp_path):
    with pytest.raises(model_run.ModelError, match="off the capacitor plan"):
        model_run.selftest(case("ca_off_by_one.params"), tmp_path)


def patched_model(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "model"), copy / "model")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", case(name)], check=True, capture_output=True)
    return str(copy / "model")


def test_testbench_catches_swapped_c6_phase(tmp_path):
    model_dir = patched_model(tmp_path, "swapped_c6_phase.patch")
    # Positive feedback through C6 runs away past the gain rows before the figures are read
    with pytest.raises(model_run.ModelError, match="outside its gain rows|no operating point|off the capacitor plan"):
        model_run.selftest(case("ideal.params"), tmp_path / "run", model_dir=model_dir)


def test_testbench_catches_an_uncrossed_input(tmp_path):
    model_dir = patched_model(tmp_path, "uncrossed_input.patch")
    with pytest.raises(model_run.ModelError, match="off the capacitor plan in 1 figures"):
        model_run.selftest(case("ideal.params"), tmp_path / "run", model_dir=model_dir)


def test_ideal_case_carries_the_netlist_plan():
    plan = capplan.read_units(model_run.NETLISTS)
    assert units_of(case("ideal.params")) == {branch: (count, count) for branch, count in plan.items()}


# PARAMETER FILES
@pytest.mark.parametrize("name, reason", [
    ("missing_key.params", "no fall record"),
    ("unknown_key.params", "unknown record gain_boost"),
    ("missing_plate.params", "no plate record"),
    ("negative_plate.params", "plate capacitance must not be negative"),
    ("non_number.params", "vocm needs one number"),
    ("duplicate_key.params", "second vicm record"),
    ("short_units.params", "units needs a branch and two numbers"),
    ("gain_out_of_order.params", "gain rows of OTA 1 out of order"),
    ("gain_short_range.params", "do not cover"),
    ("single_gain_row.params", "at least 2 needed"),
    ("charge_out_of_order.params", "charge rows out of order"),
    ("charge_not_grid.params", "full grid"),
    ("fall_outside.params", "outside the charge rows"),
    ("vicm_outside.params", "around vicm"),
])
def test_broken_parameter_file_stops_the_model(tmp_path, name, reason):
    with pytest.raises(model_run.ModelError, match=reason):
        model_run.simulate(case(name), tmp_path, sine=(2000.0, 0.1), periods=10)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="no parameter file"):
        model_run.simulate(case("no_such.params"), tmp_path, step=0.1, periods=10)


def test_model_stops_on_its_own_without_the_file(tmp_path):
    compiled = model_run.compile_model(str(tmp_path), "zarbiq_run")
    with pytest.raises(model_run.ModelError, match="no parameter file"):
        model_run.run_compiled(compiled, {"params": str(tmp_path / "none.params"), "out": "x.dat",
                                          "periods": 3, "step": 0.1}, str(tmp_path))


# TABLE LIMITS
def test_swing_inside_the_gain_rows_runs(tmp_path):
    samples = model_run.simulate(case("gain_at_span.params"), tmp_path, sine=(1000.0, 0.4), periods=400, lead=200)
    assert 0.35 < np.max(np.abs(samples[:, 3])) < 0.44


def test_swing_past_the_gain_rows_stops_the_model(tmp_path):
    # 0.6 V at the input takes v1 past the rows' 0.44 V ahead of v2
    with pytest.raises(model_run.ModelError, match="OTA 1 output .* outside its gain rows"):
        model_run.simulate(case("gain_at_span.params"), tmp_path, sine=(1000.0, 0.6), periods=400, lead=200)


def test_level_past_the_charge_rows_stops_the_model(tmp_path):
    with pytest.raises(model_run.ModelError, match="outside the charge rows"):
        model_run.simulate(case("charge_narrow.params"), tmp_path, step=0.0, periods=10)


# RECORDS
def test_record_has_the_rows_asked_for(tmp_path):
    samples = model_run.simulate(case("ideal.params"), tmp_path, sine=(1000.0, 0.2), periods=37, lead=5)
    assert samples.shape == (37, 4)
    assert samples[0, 0] == pytest.approx((5 + 0.985) * PERIOD, rel=1e-12)
    assert np.allclose(np.diff(samples[:, 0]), PERIOD, rtol=1e-9)
    assert np.allclose(samples[:, 1], 0.2 * np.sin(2 * np.pi * 1000.0 * samples[:, 0]), atol=1e-12)


def test_step_record_has_its_baseline(tmp_path):
    samples = model_run.simulate(case("ideal.params"), tmp_path, step=0.2, periods=30)
    assert np.all(samples[:10, 1] == -0.2)
    assert np.all(samples[10:, 1] == 0.2)


def test_record_of_wrong_length_fails():
    with pytest.raises(model_run.ModelError, match="3 rows, 10 asked for"):
        model_run.read_samples(case("samples_short.dat"), 10)


def test_garbled_record_fails():
    with pytest.raises(model_run.ModelError, match="not a number"):
        model_run.read_samples(case("samples_garbled.dat"))


def test_missing_record_fails():
    with pytest.raises(model_run.ModelError, match="no record"):
        model_run.read_samples(case("no_such.dat"))


# KNOWN ANSWERS
def dc_levels(vin, c1, c5, c4, c6, cb, offset1, offset2, input1, input2, mismatch):
    """Differential v1 and v2 once settled at a DC input. Per period the charge that C1 and C5
    take from OTA1's summing node meets what the four openings leave there, and likewise for
    C4 and C6 at OTA2; the summing-node differentials follow each OTA's own law. The two
    openings onto CB at the end of phase 2 move v2 while OTA2 holds in phase 1."""
    v1 = held = end = 0.0
    for _ in range(200):
        e1 = offset1 - input1(v1)
        held = ((c1 + c5) * e1 + c1 * vin - 4 * mismatch) / c5
        end = held + input2(held) + 2 * mismatch / cb - input2(end)
        e2 = offset2 - input2(end)
        v1 = (c6 * end + 4 * mismatch - (c4 + c6) * e2) / c4
    return v1, held


def test_dc_levels_meet_the_charge_equations(tmp_path):
    samples = model_run.simulate(case("dc_known.params"), tmp_path, step=0.3, periods=900)
    v1, v2 = dc_levels(0.3, *PLAN_CAPS, 1e-3, -2e-3, lambda v: 1e-3 * v + 0.5e-3 * v ** 2,
                       lambda v: v / 2000.0, 1e-17)
    assert samples[-1, 2] == pytest.approx(v1, abs=1e-9)
    assert samples[-1, 3] == pytest.approx(v2, abs=1e-9)
    # Reading the table as a ratio (offset - v/A(v)) would double the square term
    _, ratio_v2 = dc_levels(0.3, *PLAN_CAPS, 1e-3, -2e-3, lambda v: 1e-3 * v + 1e-3 * v ** 2,
                            lambda v: v / 2000.0, 1e-17)
    assert abs(samples[-1, 3] - ratio_v2) > 1e-5


def test_first_phase_settles_by_its_bandwidth(tmp_path):
    samples = model_run.simulate(case("settle_tenth.params"), tmp_path, step=0.2, periods=2)
    assert samples[0, 2] == pytest.approx(-0.2 * 2 / 54 * 0.9, rel=1e-6)
    ideal = model_run.simulate(case("ideal.params"), tmp_path / "ideal", step=0.2, periods=2)
    assert ideal[0, 2] == pytest.approx(-0.2 * 2 / 54, rel=1e-6)


def test_ota1_offset_doubles_at_the_output(tmp_path):
    samples = model_run.simulate(case("ota1_offset.params"), tmp_path, step=0.0, periods=50, lead=1000)
    assert model_figures.offset_v(samples) == pytest.approx(2e-3, abs=1e-9)


def test_plate_capacitance_carries_ota1_offset(tmp_path):
    # Each phase 1 the plate capacitance, as large as C1 + C5 here, joins the summing node from
    # VICM as C1 and C5 do, so OTA1's offset reaches the output (C1 + C5 + plate)/C5 = 3 times
    samples = model_run.simulate(case("plate_offset.params"), tmp_path, step=0.0, periods=50, lead=1000)
    assert model_figures.offset_v(samples) == pytest.approx(3e-3, abs=1e-9)


def test_plate_capacitance_of_one_side(tmp_path):
    # With the plate on the P side alone, each side holds its own charge balance: the P side
    # takes 3/2 C5 of the output and the N side 2/2 C5 for each volt of its summing node's
    # share, which gives 1 mV over (1/3 + 1/2)/2, or 2.4 mV
    samples = model_run.simulate(case("plate_offset_p.params"), tmp_path, step=0.0, periods=50, lead=1000)
    assert model_figures.offset_v(samples) == pytest.approx(2.4e-3, abs=1e-9)


def test_charge_mismatch_lands_over_c5(tmp_path):
    samples = model_run.simulate(case("charge_mismatch.params"), tmp_path, step=0.0, periods=50, lead=1000)
    assert model_figures.offset_v(samples) == pytest.approx(-4e-17 / (2 * UNIT_CAP), abs=1e-9)


def test_charge_follows_the_summing_node_level(tmp_path):
    # The summing-node switches open with SUMP - SUMN at OTA1's offset, so the P side gets
    # slope x offset more at each of the two openings onto CA; the slope is taken at the 2 ns fall
    samples = model_run.simulate(case("charge_slope.params"), tmp_path, step=0.0, periods=50, lead=1000)
    c5 = 2 * UNIT_CAP
    expected = (2 * c5 * 1e-3 - 2 * 0.9e-16 * 1e-3) / c5
    assert model_figures.offset_v(samples) == pytest.approx(expected, abs=1e-10)


def test_p_and_n_sides_mirror(tmp_path):
    first = model_run.simulate(case("mirror_a.params"), tmp_path / "a", step=0.2, periods=60)
    second = model_run.simulate(case("mirror_b.params"), tmp_path / "b", step=-0.2, periods=60)
    plan = model_run.simulate(case("ideal.params"), tmp_path / "plan", step=0.2, periods=60)
    assert np.allclose(first[:, 2:], -second[:, 2:], atol=1e-12)
    assert np.max(np.abs(first[:, 3] - plan[:, 3])) > 1e-3


# AGREEMENT
def test_ideal_sine_gain_meets_the_plan(tmp_path):
    samples = model_run.simulate(case("ideal.params"), tmp_path, sine=(2000.0, 0.2), periods=1000, lead=600)
    assert model_figures.sine_gain_db(samples, 2000.0) == pytest.approx(
        model_run.plan_figures()["gain_2k_db"], abs=1e-4)


def test_typical_results_give_the_plan_gain(tmp_path):
    samples = model_run.simulate(case("tt_results.params"), tmp_path, sine=(2000.0, 0.2), periods=1000, lead=600)
    assert model_figures.sine_gain_db(samples, 2000.0) == pytest.approx(
        model_run.plan_figures()["gain_2k_db"], abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the hand file carries the plan's unit counts, and the "
                   "drawn integ1's wiring that lowers the step fit's gain at 2 kHz is not in them")
def test_typical_results_meet_the_step_fit(tmp_path):
    samples = model_run.simulate(case("tt_results.params"), tmp_path, sine=(2000.0, 0.2), periods=1000, lead=600)
    assert model_figures.sine_gain_db(samples, 2000.0) == pytest.approx(RESULTS_TT_GAIN_2K_DB, abs=0.03)


# COMMAND LINE
def run_command(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_run.py")] + list(arguments),
                          capture_output=True, text=True)


def test_command_writes_the_record(tmp_path):
    out = tmp_path / "samples.dat"
    done = run_command(case("ideal.params"), "--sine", "1000", "0.4", "--periods", "400", "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert model_run.read_samples(str(out), 400).shape == (400, 4)


def test_command_fails_on_a_broken_file(tmp_path):
    out = tmp_path / "samples.dat"
    done = run_command(case("non_number.params"), "--step", "0.2", "--periods", "20", "--out", str(out))
    assert done.returncode != 0
    assert re.search("vocm needs one number", done.stderr)
    assert not out.exists()
