import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "split")
SCRIPT = os.path.join(ROOT, "scripts", "split.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import split  # noqa: E402


INTEGRATOR = os.path.join(CASES, "integ1.spice")


def run(case):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case), SPLIT_INTEGRATOR=INTEGRATOR)
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# KNOWN RECORDS

def test_known_area_and_split():
    code, figures = run("area_split")
    assert code == 0
    assert figures["q_total_fc"] == pytest.approx(14.0, rel=0.005)
    assert figures["q_early_fc"] == pytest.approx(10.0, rel=0.005)
    assert figures["q_late_fc"] == pytest.approx(4.0, rel=0.005)


def test_split_time():
    code, figures = run("area_split")
    assert code == 0
    # 2 % of the swing after 10 ns is 0.04 ns, the split 0.8333 ns after the fall starts
    assert figures["t_split_ns"] == pytest.approx(0.8333 - 0.04, abs=0.005)


def test_overlap_and_weak_remainder():
    code, figures = run("area_split")
    assert code == 0
    assert figures["q_overlap_fc"] == pytest.approx(0.2 * (0.2 + 0.5 - 0.0), rel=1e-3)
    assert figures["q_weak_fc"] == pytest.approx(4.0 - 0.14, rel=0.005)


def test_sheu_hu_from_device_numbers():
    code, figures = run("area_split")
    assert code == 0
    rate, ch, beta, vht = 0.6e9, 130e-15, 500e-6, 0.5
    expected = (0.2 + 0.125) * math.sqrt(math.pi * rate * ch / (2 * beta)) * math.erf(vht * math.sqrt(beta / (2 * rate * ch)))
    assert figures["q_sheu_hu_fc"] == pytest.approx(expected, rel=1e-3)
    assert figures["q_fast_limit_fc"] == pytest.approx((0.2 + 0.125) * 0.5, rel=1e-3)


def test_overlap_uses_low_level():
    code, figures = run("low_level_raised")
    assert code == 0
    assert figures["q_overlap_fc"] == pytest.approx(0.2 * (0.2 + 0.5 - 0.1), rel=1e-3)


def test_gate_rising_before_the_fall():
    code, figures = run("rise_then_fall")
    assert code == 0
    assert figures["q_early_fc"] == pytest.approx(10.0, rel=0.005)
    assert figures["q_late_fc"] == pytest.approx(4.0, rel=0.005)
    assert figures["t_split_ns"] == pytest.approx(0.8333 - 0.04, abs=0.005)


def test_kick_before_fall():
    code, figures = run("area_kick")
    assert code == 0
    assert figures["q_early_fc"] == pytest.approx(10.0, rel=0.005)
    assert figures["q_late_fc"] == pytest.approx(4.0, rel=0.005)


@pytest.mark.parametrize("case, residual", [("area_split", 0.5), ("dummy_larger", -0.6)])
def test_residual_is_share_less_dummy(case, residual):
    code, figures = run(case)
    assert code == 0
    assert figures["q_residual_fc"] == pytest.approx(residual, abs=0.07)
    assert figures["dummy_ratio"] == pytest.approx((14.0 - residual) / 14.0, rel=0.006)


@pytest.mark.parametrize("case, offset", [("peak_larger_first", -0.4), ("peak_larger_second", 0.4)])
def test_peak_picks_the_larger(case, offset):
    code, figures = run(case)
    assert code == 0
    assert figures["peak_offset_ns"] == pytest.approx(offset, abs=0.02)


# RECORDS THAT MUST FAIL

@pytest.mark.parametrize("case", [
    "rising_gate",
    "truncated_record",
    "truncated_line",
    "garbled_number",
    "swapped_columns",
    "missing_record",
    "missing_device",
    "device_without_col",
    "device_garbled",
    "summing_node_stale",
])
def test_bad_record_fails(case):
    code, figures = run(case)
    assert code != 0
    assert figures == {}


def test_missing_folder_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# INTEGRATING CAPACITOR FROM THE NETLIST

def test_units_from_netlist():
    assert split.integrating_units(INTEGRATOR) == 54


@pytest.mark.parametrize("text", [
    "* no capacitor here\n",
    "xcap SUMP V1P cap_cmim w=6.5u l=6.5u\n",
    "xcap SUMP V1P cap_cmim w=6.5u l=6.5u m=5x4\n",
])
def test_units_refuse_bad_netlist(tmp_path, text):
    path = tmp_path / "integ1.spice"
    path.write_text(text)
    with pytest.raises(split.RecordError):
        split.integrating_units(str(path))


def test_units_refuse_missing_netlist(tmp_path):
    with pytest.raises(split.RecordError):
        split.integrating_units(str(tmp_path / "absent.spice"))


def test_project_netlist_is_read():
    default = os.path.join(ROOT, "spice", "integ1.spice")
    assert split.integrating_units(default) > 0


# SHEU-HU LIMITS
# Charges are compared in fC, because pytest.approx has an absolute tolerance of 1e-12.

COL, COX, CH, BETA, VHT = 0.2e-15, 0.25e-15, 130e-15, 500e-6, 0.5


def sheu_hu_fc(rate):
    return 1e15 * split.sheu_hu(COL, COX, rate, CH, BETA, VHT)


def test_sheu_hu_fast_limit():
    assert sheu_hu_fc(1e18) == pytest.approx(1e15 * (COL + COX / 2) * VHT, rel=1e-3)


def test_sheu_hu_slow_limit():
    assert sheu_hu_fc(1e3) / sheu_hu_fc(1e3 / 4) == pytest.approx(2.0, rel=1e-3)
    expected = 1e15 * (COL + COX / 2) * math.sqrt(math.pi * 1e3 * CH / (2 * BETA))
    assert sheu_hu_fc(1e3) == pytest.approx(expected, rel=1e-3)
    assert sheu_hu_fc(1e3) < 0.01 * 1e15 * (COL + COX / 2) * VHT


def test_sheu_hu_rises_with_fall_rate():
    values = [sheu_hu_fc(rate) for rate in (1e7, 1e8, 1e9, 1e10)]
    assert values == sorted(values)
    assert values[0] < values[-1]


def test_sheu_hu_rejects_nonpositive_inputs():
    with pytest.raises(split.RecordError):
        split.sheu_hu(COL, COX, 1e9, CH, BETA, -0.1)
    with pytest.raises(split.RecordError):
        split.sheu_hu(COL, COX, 0.0, CH, BETA, VHT)
