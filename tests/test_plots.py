import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plots  # noqa: E402
import sweeps  # noqa: E402

PERIOD = 5e-6


def case(name):
    return os.path.join(HERE, "cases", name)


def sine_record(rows, frequency, harmonics):
    time = (np.arange(rows) + 0.985) * PERIOD
    v2 = 0.4 * np.sin(2 * np.pi * frequency * time)
    for order, level_db in harmonics.items():
        v2 += 0.4 * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * frequency * time + order)
    return np.column_stack([time, 0.41 * np.sin(2 * np.pi * frequency * time), np.zeros(rows), v2])


def level_at(frequencies, levels, frequency):
    return levels[int(np.argmin(np.abs(frequencies - frequency)))]


# SPECTRUM
def test_spectrum_reads_known_harmonics():
    frequencies, levels = plots.spectrum_dbc(sine_record(3200, 1000.0, {2: -70.0, 3: -55.0}), 1000.0)
    assert level_at(frequencies, levels, 1000.0) == pytest.approx(0.0, abs=1e-9)
    assert level_at(frequencies, levels, 2000.0) == pytest.approx(-70.0, abs=0.01)
    assert level_at(frequencies, levels, 3000.0) == pytest.approx(-55.0, abs=0.01)
    assert level_at(frequencies, levels, 4000.0) < -150


def test_spectrum_refuses_a_record_of_broken_periods():
    with pytest.raises(plots.PlotError, match="whole number"):
        plots.spectrum_dbc(sine_record(3250, 1000.0, {}), 1000.0)


# STEP
def test_step_plot_of_a_known_record(tmp_path):
    out = tmp_path / "step.png"
    plots.plot_step(case("fit_butterworth.dat"), str(out))
    assert out.stat().st_size > 1000


def test_step_plot_refuses_a_missing_folder_and_a_truncated_record(tmp_path):
    with pytest.raises(plots.PlotError, match="no step record"):
        plots.plot_step(str(tmp_path), str(tmp_path / "step.png"))
    with pytest.raises(plots.PlotError, match="truncated"):
        plots.plot_step(case("fit_truncated.dat"), str(tmp_path / "step.png"))


def test_step_record_below_a_signoff_folder(tmp_path):
    corner = tmp_path / "spec" / "step" / "tt" / "step"
    corner.mkdir(parents=True)
    (corner / "step.dat").write_text("own")
    assert plots.step_record_path(str(tmp_path)) == str(corner / "step.dat")
    (corner / "half_step").mkdir()
    (corner / "half_step" / "step.dat").write_text("rerun")
    assert plots.step_record_path(str(tmp_path)) == str(corner / "half_step" / "step.dat")
    other = tmp_path / "spec" / "step" / "slow_cold" / "step"
    other.mkdir(parents=True)
    (other / "step.dat").write_text("own")
    with pytest.raises(plots.PlotError, match="2 step records"):
        plots.step_record_path(str(tmp_path))
    assert plots.step_record_path(str(tmp_path / "spec" / "step" / "slow_cold")) == str(other / "step.dat")
    assert plots.record_corner(str(corner / "half_step" / "step.dat")) == "tt"
    assert plots.record_corner(str(other / "step.dat")) == "slow_cold"


# TABLES
def test_gain_and_charge_plots_from_tables(tmp_path):
    plots.plot_gain([case("sweeps/gain.tsv")], str(tmp_path / "gain.png"), [case("fit_butterworth.dat")])
    plots.plot_charge(case("sweeps/level.tsv"), str(tmp_path / "charge.png"),
                      [case("sweeps/charge_two_falls.params")])
    assert (tmp_path / "gain.png").stat().st_size > 1000
    assert (tmp_path / "charge.png").stat().st_size > 1000


def test_model_rows_turn_to_charge_left_on_ca():
    # rows of 1 and 2 aC at 0.1 V and 3 and 5 aC at 0.3 V, at falls of 1 and 3 ns; the corner's fall is 2 ns
    corner, levels, values = plots.model_left_on_ca(case("sweeps/charge_two_falls.params"))
    assert corner == "slow_cold"
    assert list(levels) == pytest.approx([0.1, 0.3])
    assert list(values) == pytest.approx([-0.0015, -0.004])


def test_plots_refuse_missing_inputs(tmp_path):
    with pytest.raises(sweeps.SweepError, match="no table"):
        plots.plot_gain([case("sweeps/absent.tsv")], str(tmp_path / "gain.png"))
    with pytest.raises(plots.PlotError, match="no step record"):
        plots.plot_gain([], str(tmp_path / "gain.png"), [str(tmp_path / "absent")])
    with pytest.raises(plots.PlotError, match="no gain table"):
        plots.plot_gain([], str(tmp_path / "gain.png"))
    with pytest.raises(sweeps.SweepError, match="no parameter file"):
        plots.plot_charge(case("sweeps/level.tsv"), str(tmp_path / "charge.png"), [case("sweeps/absent.params")])
    with pytest.raises(sweeps.SweepError, match="no parameter file"):
        plots.plot_spectrum(case("sweeps/absent.params"), str(tmp_path / "spectrum.png"))
    assert not any(tmp_path.iterdir())


# STEP FIT RESPONSE
def test_fit_response_of_a_known_record():
    corner, gain = plots.fit_response_db(case("fit_butterworth.dat"), [10.0, 2000.0, 8000.0])
    assert corner == "record"
    assert gain[0] == pytest.approx(0.0, abs=0.01)
    assert gain[1] == pytest.approx(-3.0015, abs=0.01)
    assert gain[2] < -20


def test_fit_response_takes_the_corner_from_a_run_folder(tmp_path):
    folder = tmp_path / "spec" / "step" / "fast_hot"
    folder.mkdir(parents=True)
    with open(case("fit_butterworth.dat")) as source, open(folder / "step.dat", "w") as target:
        target.write(source.read())
    assert plots.fit_response_db(str(tmp_path), [2000.0])[0] == "fast_hot"
