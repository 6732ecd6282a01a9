import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import bench_offset  # noqa: E402
import model_figures  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

UNITS = {"c1": (2, 2), "c5": (2, 2), "ca": (54, 54), "c4": (6, 6), "c6": (5, 5), "cb": (54, 54)}
UNIT_CAP = 64e-15
OFFSETS = {1: 3.6e-3, 2: -4.2e-3}
MISMATCH = -2e-17
PLATE = (82e-15, 82e-15)


def full_parameters(slope):
    """Typical figures of the README with a charge that rises with level, and the least gain of any
    corner falling further with swing."""
    gain = [(-0.6, 4e3), (-0.44, 5e3), (0.0, 5.3e3), (0.44, 5e3), (0.6, 4e3)]
    return {
        "corner": "tt", "period": 5e-6, "settle": 2.34459e-6, "vocm": 0.58, "vicm": 0.21, "unit_cap": UNIT_CAP,
        "units": UNITS, "plate": PLATE,
        "bandwidth": {(1, 1): 1.86e6, (1, 2): 3.45e6, (2, 1): 2.12e6, (2, 2): 1.77e6},
        "gain": {1: gain, 2: gain}, "offset": OFFSETS, "fall": 1.99e-9,
        "charge": [(level, fall, 4e-18 + slope * (level - 0.21)) for fall in (1e-9, 4e-9) for level in (0.11, 0.21, 0.31)],
        "charge_mismatch": MISMATCH,
    }


def offset_of(parameters, folder):
    path = os.path.join(folder, "params.txt")
    os.makedirs(folder, exist_ok=True)
    model_params.write(path, parameters)
    samples = model_run.simulate(path, os.path.join(folder, "model"), step=0.0, periods=100, lead=bench_offset.LEAD)
    return samples


@pytest.mark.parametrize("slope", [0.0, 1.3e-16, -1.3e-16])
def test_zero_input_parameters_meet_the_measured_ones(tmp_path, slope):
    full = model_figures.offset_v(offset_of(full_parameters(slope), str(tmp_path / "full")))
    zero = bench_offset.zero_input_parameters("tt", UNITS, UNIT_CAP, OFFSETS, MISMATCH, PLATE)
    reduced = bench_offset.settled_offset(offset_of(zero, str(tmp_path / "zero")))
    assert abs(full) > 5e-3
    # the gain's 12 uV and the charge slope's 10 uV of bench_offset.py together
    assert reduced == pytest.approx(full, abs=22e-6)


def test_zero_input_offset_does_not_follow_the_bandwidth(tmp_path):
    zero = bench_offset.zero_input_parameters("tt", UNITS, UNIT_CAP, OFFSETS, MISMATCH, PLATE)
    slow = dict(zero, bandwidth={key: 1e6 for key in zero["bandwidth"]})
    fast = dict(zero, bandwidth={key: 1e9 for key in zero["bandwidth"]})
    first = model_figures.offset_v(offset_of(slow, str(tmp_path / "slow")))
    second = model_figures.offset_v(offset_of(fast, str(tmp_path / "fast")))
    assert first == pytest.approx(second, abs=1e-9)


def test_charge_mismatch_moves_the_offset(tmp_path):
    plain = bench_offset.zero_input_parameters("tt", UNITS, UNIT_CAP, OFFSETS, 0.0, PLATE)
    first = bench_offset.settled_offset(offset_of(plain, str(tmp_path / "plain")))
    mismatched = bench_offset.zero_input_parameters("tt", UNITS, UNIT_CAP, OFFSETS, MISMATCH, PLATE)
    second = bench_offset.settled_offset(offset_of(mismatched, str(tmp_path / "mismatched")))
    # four openings a period, over C5 (as in the model's own test)
    assert second - first == pytest.approx(-4 * MISMATCH / (2 * UNIT_CAP), rel=1e-3)


def test_output_past_the_bound_fails(tmp_path):
    large = bench_offset.zero_input_parameters("tt", UNITS, UNIT_CAP, {1: 12e-3, 2: 0.0}, 0.0, PLATE)
    with pytest.raises(model_figures.FigureError, match="past the 20 mV"):
        bench_offset.settled_offset(offset_of(large, str(tmp_path / "large")))
