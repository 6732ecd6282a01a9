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
    result = noise_estimate.estimate(UNITS, UNIT, KELVIN - 273.15, flat_record(), flat_record())
    expected = math.sqrt(4 * 1.380649e-23 * KELVIN / (2 * UNIT) * 2 / 200e3 * BAND_INTEGRAL)
    assert result["noise_ktc_c1_uv"] == pytest.approx(1e6 * expected, rel=5e-3)


def test_ktc_scales_with_temperature():
    cold = noise_estimate.estimate(UNITS, UNIT, -40.0, flat_record(), flat_record())["noise_ktc_c4_uv"]
    hot = noise_estimate.estimate(UNITS, UNIT, 125.0, flat_record(), flat_record())["noise_ktc_c4_uv"]
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)


def test_fold_of_flat_density():
    result = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), flat_record())
    # 100 nV/rtHz to 1 MHz sampled at 200 kHz: 2 * 1e-14 * 1e6 / 2e5 over 1e-14
    assert result["ota1_fold_factor"] == pytest.approx(10.0, rel=1e-3)
    assert result["ota1_thermal_nv"] == pytest.approx(100.0, rel=1e-6)


def test_flicker_is_not_folded():
    record = wrdata.read(case("noise_flicker.dat"), ("onoise", "gain"), scale="frequency")
    flicker = noise_estimate.estimate(UNITS, UNIT, 27.0, record, record)
    flat = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), flat_record())
    assert flicker["ota1_fold_factor"] == pytest.approx(10.0, rel=2e-2)
    assert flicker["noise_ota1_uv"] > 2 * flat["noise_ota1_uv"]


def test_ota_offsets_reach_output_as_two_and_zero():
    ota1, ota2 = noise_estimate.ota_transfers(UNITS, UNIT, np.array([0.0]))
    assert abs(ota1[0]) == pytest.approx(2.0, rel=1e-9)
    assert abs(ota2[0]) < 1e-9


def test_total_is_root_sum_of_terms():
    result = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), flat_record())
    parts = [value for name, value in result.items() if name.startswith("noise_") and name != "noise_uv"]
    assert result["noise_uv"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-9)


def test_short_span_fails():
    record = wrdata.read(case("noise_short_span.dat"), ("onoise", "gain"), scale="frequency")
    with pytest.raises(noise_estimate.NoiseError, match="spans"):
        noise_estimate.estimate(UNITS, UNIT, 27.0, record, record)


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


def scaled(record, factor):
    return dict(record, onoise=record["onoise"] * factor)


@pytest.mark.parametrize("ota1_factor, ota2_factor", [(1, 2), (2, 1)])
def test_each_ota_takes_its_own_density(ota1_factor, ota2_factor):
    base = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), flat_record())
    result = noise_estimate.estimate(UNITS, UNIT, 27.0, scaled(flat_record(), ota1_factor),
                                     scaled(flat_record(), ota2_factor))
    assert result["noise_ota1_uv"] == pytest.approx(ota1_factor * base["noise_ota1_uv"], rel=1e-6)
    assert result["noise_ota2_uv"] == pytest.approx(ota2_factor * base["noise_ota2_uv"], rel=1e-6)
    assert result["ota1_thermal_nv"] == pytest.approx(ota1_factor * base["ota1_thermal_nv"], rel=1e-6)
    assert result["ota2_thermal_nv"] == pytest.approx(ota2_factor * base["ota2_thermal_nv"], rel=1e-6)


def test_each_ota_takes_its_own_fold():
    flicker = wrdata.read(case("noise_flicker.dat"), ("onoise", "gain"), scale="frequency")
    mixed = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), flicker)
    flat = noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), flat_record())
    both = noise_estimate.estimate(UNITS, UNIT, 27.0, flicker, flicker)
    assert mixed["noise_ota1_uv"] == pytest.approx(flat["noise_ota1_uv"], rel=1e-9)
    assert mixed["noise_ota2_uv"] == pytest.approx(both["noise_ota2_uv"], rel=1e-9)
    assert mixed["ota2_fold_factor"] == pytest.approx(both["ota2_fold_factor"], rel=1e-9)


def test_short_span_of_ota2_fails():
    record = wrdata.read(case("noise_short_span.dat"), ("onoise", "gain"), scale="frequency")
    with pytest.raises(noise_estimate.NoiseError, match="OTA2"):
        noise_estimate.estimate(UNITS, UNIT, 27.0, flat_record(), record)


def write_folder(folder, cells, skip=()):
    for name, target in (("noise_flat_100nv.dat", "noise_ota1.dat"), ("noise_flat_100nv.dat", "noise_ota2.dat"),
                         ("noise_cap_64ff.dat", "noise_cap.dat"), ("noise_resistor_100k.dat", "noise_resistor.dat")):
        if target not in skip:
            (folder / target).write_text(open(case(name)).read())
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


def run_folder(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_estimate.py")],
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("cells, ota1, ota2", [
    ("* integ1, extracted by Magic\n.subckt integ1 A B\n.ends\n* ota\n.subckt ota A B\n.ends\n", "1", "0"),
    ("* integ2, extracted by Magic\n.subckt integ2 A B\n.ends\n* ota\n.subckt ota A B\n.ends\n", "0", "1"),
])
def test_command_reads_its_folder(tmp_path, cells, ota1, ota2):
    write_folder(tmp_path, cells)
    done = run_folder(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["unit_cap_ff"]) == pytest.approx(64.0, rel=1e-6)
    assert 0 < float(figures["noise_uv"]) < 300
    assert (figures["ota1_extracted"], figures["ota2_extracted"]) == (ota1, ota2)


@pytest.mark.parametrize("cells, skip", [(None, ()), ("* ota\n", ("noise_ota2.dat",))])
def test_command_fails_without_a_file(tmp_path, cells, skip):
    write_folder(tmp_path, cells, skip)
    done = run_folder(tmp_path)
    assert done.returncode != 0
    assert "noise_uv" not in done.stdout
