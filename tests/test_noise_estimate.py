import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capplan  # noqa: E402
import noise_estimate  # noqa: E402
import wrdata  # noqa: E402

UNITS = {"c1": 2, "c5": 2, "ca": 45, "c4": 4, "c6": 4, "cb": 43}
UNIT = 64e-15
KELVIN = 300.0
# 2 kHz Butterworth: the integral of |H|^2 from 0 to 2 kHz is 2000 * 0.86697 Hz, less the 10 Hz below the band
BAND_INTEGRAL = 2000 * 0.866973 - 10


def case(name):
    return os.path.join(HERE, "cases", name)


def flat_record():
    return wrdata.read(case("noise_flat_100nv.dat"), ("onoise", "gain"), scale="frequency")


def test_input_branch_ktc_term():
    result = noise_estimate.estimate(UNITS, UNIT, KELVIN - 273.15, flat_record())
    expected = math.sqrt(4 * 1.380649e-23 * KELVIN / (2 * UNIT) * 2 / 200e3 * BAND_INTEGRAL)
    assert result["noise_ktc_c1_uv"] == pytest.approx(1e6 * expected, rel=5e-3)


def test_ktc_scales_with_temperature():
    cold = noise_estimate.estimate(UNITS, UNIT, -40.0, flat_record())["noise_ktc_c4_uv"]
    hot = noise_estimate.estimate(UNITS, UNIT, 125.0, flat_record())["noise_ktc_c4_uv"]
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)


def test_fold_of_flat_density():
    result = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record())
    # 100 nV/rtHz to 1 MHz sampled at 200 kHz: 2 * 1e-14 * 1e6 / 2e5 over 1e-14
    assert result["ota_fold_factor"] == pytest.approx(10.0, rel=1e-3)
    assert result["ota_thermal_nv"] == pytest.approx(100.0, rel=1e-6)


def test_flicker_is_not_folded():
    record = wrdata.read(case("noise_flicker.dat"), ("onoise", "gain"), scale="frequency")
    flicker = noise_estimate.estimate(UNITS, UNIT, 27.0, record)
    flat = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record())
    assert flicker["ota_fold_factor"] == pytest.approx(10.0, rel=2e-2)
    assert flicker["noise_ota1_uv"] > 2 * flat["noise_ota1_uv"]


def test_ota_offsets_reach_output_as_two_and_zero():
    ota1, ota2 = noise_estimate.ota_transfers(UNITS, UNIT, np.array([0.0]))
    assert abs(ota1[0]) == pytest.approx(2.0, rel=1e-9)
    assert abs(ota2[0]) < 1e-9


def test_total_is_root_sum_of_terms():
    result = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record())
    parts = [value for name, value in result.items() if name.startswith("noise_") and name != "noise_uv"]
    assert result["noise_uv"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-9)


def test_short_span_fails():
    record = wrdata.read(case("noise_short_span.dat"), ("onoise", "gain"), scale="frequency")
    with pytest.raises(noise_estimate.NoiseError, match="spans"):
        noise_estimate.estimate(UNITS, UNIT, 27.0, record)


def test_garbled_record_fails():
    with pytest.raises(wrdata.RecordError, match="not a number"):
        wrdata.read(case("noise_garbled.dat"), ("onoise", "gain"), scale="frequency")


def test_command_fails_without_records(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_estimate.py")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "noise_uv" not in done.stdout


def test_resistor_noise_ratio_of_thermal_noise():
    ohm = np.array([100e3, 100e3])
    thermal = np.sqrt(4 * 1.380649e-23 * 300.0 * ohm)
    assert noise_estimate.resistor_noise_ratio({"rnoise": thermal, "rohm": ohm}, 26.85) == pytest.approx(1.0, rel=1e-6)
    assert noise_estimate.resistor_noise_ratio({"rnoise": thermal / 2, "rohm": ohm}, 26.85) == pytest.approx(0.5, rel=1e-6)


def test_command_reads_its_folder(tmp_path):
    for name, target in (("noise_flat_100nv.dat", "noise_ota.dat"), ("noise_cap_64ff.dat", "noise_cap.dat"),
                         ("noise_resistor_100k.dat", "noise_resistor.dat")):
        (tmp_path / target).write_text(open(case(name)).read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_estimate.py")],
                          capture_output=True, text=True, env=environment, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["unit_cap_ff"]) == pytest.approx(64.0, rel=1e-6)
    assert 0 < float(figures["noise_uv"]) < 300
