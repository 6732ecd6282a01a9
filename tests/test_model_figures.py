import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_figures  # noqa: E402
import model_run  # noqa: E402

PERIOD = 5e-6


def case(name):
    return os.path.join(HERE, "cases", "model", name)


def record(rows, vind, v2, v1=None):
    time = (np.arange(rows) + 0.985) * PERIOD
    v1 = np.zeros(rows) if v1 is None else v1(time)
    return np.column_stack([time, vind(time), v1, v2(time)])


# GAIN
@pytest.mark.parametrize("ratio, phase", [(0.5, -1.2), (2.0, 0.7), (0.7079, 3.0)])
def test_sine_gain_of_known_amplitude_and_phase(ratio, phase):
    frequency = 2000.0
    samples = record(1000, lambda t: 0.2 * np.sin(2 * np.pi * frequency * t),
                     lambda t: 0.2 * ratio * np.sin(2 * np.pi * frequency * t + phase) + 0.003)
    assert model_figures.sine_gain_db(samples, frequency) == pytest.approx(20 * np.log10(ratio), abs=0.01)


def test_sine_gain_reads_v2_not_v1():
    frequency = 1000.0
    samples = record(800, lambda t: 0.1 * np.sin(2 * np.pi * frequency * t),
                     lambda t: 0.05 * np.sin(2 * np.pi * frequency * t),
                     v1=lambda t: 0.2 * np.sin(2 * np.pi * frequency * t))
    assert model_figures.sine_gain_db(samples, frequency) == pytest.approx(-6.0206, abs=0.01)


def test_sine_gain_refuses_less_than_a_period():
    samples = record(150, lambda t: np.sin(2 * np.pi * 1000.0 * t), lambda t: np.sin(2 * np.pi * 1000.0 * t))
    with pytest.raises(model_figures.FigureError, match="shorter than one input period"):
        model_figures.sine_gain_db(samples, 1000.0)


# THD
def harmonic_record(rows, frequency, levels_db):
    def output(t):
        wave = 0.4 * np.sin(2 * np.pi * frequency * t)
        for order, level in levels_db.items():
            wave += 0.4 * 10 ** (level / 20) * np.sin(2 * np.pi * order * frequency * t + 0.3 * order)
        return wave
    return record(rows, lambda t: 0.41 * np.sin(2 * np.pi * frequency * t), output)


def test_thd_of_a_known_third_harmonic():
    samples = harmonic_record(3200, 1000.0, {3: -70.0})
    assert model_figures.thd_db(samples, 1000.0) == pytest.approx(-70.0, abs=0.5)


def test_thd_adds_harmonics_through_the_fifth():
    samples = harmonic_record(3200, 1000.0, {2: -80.0, 3: -70.0, 5: -75.0, 6: -40.0})
    expected = 10 * np.log10(10 ** -8 + 10 ** -7 + 10 ** -7.5)
    assert model_figures.thd_db(samples, 1000.0) == pytest.approx(expected, abs=0.05)
    assert model_figures.thd_db(samples, 1000.0, harmonics=6) == pytest.approx(-40.0, abs=0.05)


def test_thd_refuses_a_record_of_partial_periods():
    samples = harmonic_record(3250, 1000.0, {3: -70.0})
    with pytest.raises(model_figures.FigureError, match="not a whole number"):
        model_figures.thd_db(samples, 1000.0)


def test_thd_refuses_uneven_samples():
    samples = harmonic_record(3200, 1000.0, {3: -70.0})
    samples[100, 0] += 1e-7
    with pytest.raises(model_figures.FigureError, match="evenly spaced"):
        model_figures.thd_db(samples, 1000.0)


def test_thd_refuses_harmonics_above_half_the_rate():
    samples = harmonic_record(400, 25000.0, {3: -70.0})
    with pytest.raises(model_figures.FigureError, match="half the sample rate"):
        model_figures.thd_db(samples, 25000.0)


# OFFSET
def test_offset_of_a_settled_record():
    samples = record(50, lambda t: 0 * t, lambda t: 0 * t - 2.5e-3)
    assert model_figures.offset_v(samples) == pytest.approx(-2.5e-3, abs=1e-12)


def test_offset_refuses_an_input():
    samples = record(50, lambda t: 0 * t + 1e-3, lambda t: 0 * t + 2e-3)
    with pytest.raises(model_figures.FigureError, match="input is not zero"):
        model_figures.offset_v(samples)


def test_offset_refuses_a_record_still_moving():
    samples = record(50, lambda t: 0 * t, lambda t: 2e-3 * (1 - np.exp(-t / (20 * PERIOD))))
    with pytest.raises(model_figures.FigureError, match="not settled"):
        model_figures.offset_v(samples)


# INPUTS
def test_record_of_wrong_shape_fails():
    with pytest.raises(model_figures.FigureError, match="columns expected"):
        model_figures.thd_db(np.zeros((3200, 3)), 1000.0)


def run_command(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_figures.py")] + list(arguments),
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, arguments, reason", [
    ("samples_short.dat", ["--periods", "10", "--gain", "2000"], "3 rows, 10 asked for"),
    ("samples_garbled.dat", ["--thd", "1000"], "not a number"),
    ("no_such.dat", ["--offset"], "no record"),
])
def test_command_fails_on_a_bad_record(name, arguments, reason):
    done = run_command(case(name), *arguments)
    assert done.returncode != 0
    assert reason in done.stderr
    assert "=" not in done.stdout


def test_command_prints_the_gain(tmp_path):
    path = tmp_path / "samples.dat"
    samples = record(400, lambda t: 0.1 * np.sin(2 * np.pi * 1000.0 * t), lambda t: 0.05 * np.sin(2 * np.pi * 1000.0 * t))
    with open(path, "w") as handle:
        handle.write(" ".join(model_run.HEADER) + "\n")
        for row in samples:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    done = run_command(str(path), "--periods", "400", "--gain", "1000")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(-6.0206, abs=0.01)
