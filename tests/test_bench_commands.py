import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import bench_loop  # noqa: E402
import bench_step  # noqa: E402
import model_params  # noqa: E402

FIT = {"dc_gain_db": 0.0057, "gain_2k_db": -3.1435, "f0_hz": 1977.9, "q": 0.7035}
MARGINS = {"ota1_pm_phase1": 81.8, "ota2_ugf_phase2_mhz": 1.08}
COMMON = {"ota1_cm_pm_phase2": 82.3}


def stand_ins(monkeypatch, tmp_path, deck_figures, printed, limit=1e-7, failing=None):
    """Deck runs and measurement scripts replaced by canned figures; the calls are recorded."""
    calls = []

    def run(deck, folder, names, replace=None, environment=None):
        calls.append(("deck", deck, folder))
        run_folder = os.path.join(folder, model_params.RETRY_FOLDER) if limit < 1e-7 else folder
        if failing == deck:
            raise model_params.ParameterError(f"ngspice exited 1 on {deck}")
        return deck_figures, limit, run_folder

    def script(name, folder):
        calls.append(("script", name, folder))
        if failing == name:
            raise model_params.ParameterError(f"{name} failed")
        return printed[name]
    monkeypatch.setattr(model_params, "run_deck_step_limits", run)
    monkeypatch.setattr(model_params, "run_script", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return calls


def printed_figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_step_prints_the_supply_and_the_fit(monkeypatch, tmp_path, capsys):
    calls = stand_ins(monkeypatch, tmp_path, {"idd_ua": 5.387}, {"fit.py": FIT})
    assert bench_step.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["idd_ua"] == pytest.approx(5.387)
    assert figures["gain_2k_db"] == pytest.approx(-3.1435)
    assert figures["q"] == pytest.approx(0.7035)
    assert figures["step_limit_ns"] == pytest.approx(100)
    assert calls == [("deck", "benches/step.sp", str(tmp_path / "step")), ("script", "fit.py", str(tmp_path / "step"))]


def test_step_fits_the_half_step_record(monkeypatch, tmp_path, capsys):
    calls = stand_ins(monkeypatch, tmp_path, {"idd_ua": 5.387}, {"fit.py": FIT}, limit=5e-8)
    assert bench_step.main() == 0
    assert calls[1] == ("script", "fit.py", str(tmp_path / "step" / model_params.RETRY_FOLDER))
    assert printed_figures(capsys.readouterr().out)["step_limit_ns"] == pytest.approx(50)


@pytest.mark.parametrize("failing", ["benches/step.sp", "fit.py"])
def test_step_failure_prints_no_figure(monkeypatch, tmp_path, capsys, failing):
    stand_ins(monkeypatch, tmp_path, {"idd_ua": 5.387}, {"fit.py": FIT}, failing=failing)
    assert bench_step.main() == 1
    assert capsys.readouterr().out == ""


def test_step_fit_without_figures_fails(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, tmp_path, {"idd_ua": 5.387}, {"fit.py": {}})
    assert bench_step.main() == 1
    assert capsys.readouterr().out == ""


CASES = os.path.join(HERE, "cases", "top_loads")


@pytest.fixture(autouse=True)
def top_wiring(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "cells.spice"))
    monkeypatch.setattr(bench_loop, "LOADS", os.path.join(CASES, "top_loads.spice"))
    monkeypatch.setattr(bench_loop, "WIRES", os.path.join(CASES, "gap_wires.tsv"))


def test_loop_prints_both_scripts(monkeypatch, tmp_path, capsys):
    calls = stand_ins(monkeypatch, tmp_path, {"op_distance_mv": 0.4},
                      {"loop_margin.py": MARGINS, "cm_loop_margin.py": COMMON})
    assert bench_loop.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["op_distance_mv"] == pytest.approx(0.4)
    assert figures["wiring_gap_pct"] == pytest.approx(100 * 5 / 95, rel=1e-3)
    assert figures["ota2_ugf_phase2_mhz"] == pytest.approx(1.08)
    assert figures["ota1_cm_pm_phase2"] == pytest.approx(82.3)
    assert [call[1] for call in calls] == ["benches/loop.sp", "loop_margin.py", "cm_loop_margin.py"]
    assert all(call[2] == str(tmp_path / "loop") for call in calls)


@pytest.mark.parametrize("failing", ["benches/loop.sp", "loop_margin.py", "cm_loop_margin.py"])
def test_loop_failure_prints_no_figure(monkeypatch, tmp_path, capsys, failing):
    stand_ins(monkeypatch, tmp_path, {"op_distance_mv": 0.4},
              {"loop_margin.py": MARGINS, "cm_loop_margin.py": COMMON}, failing=failing)
    assert bench_loop.main() == 1
    assert capsys.readouterr().out == ""


def test_loop_script_without_figures_fails(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, tmp_path, {"op_distance_mv": 0.4}, {"loop_margin.py": MARGINS, "cm_loop_margin.py": {}})
    assert bench_loop.main() == 1
    assert capsys.readouterr().out == ""


def test_loop_without_the_whole_top_fails(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, tmp_path, {"op_distance_mv": 0.4},
              {"loop_margin.py": MARGINS, "cm_loop_margin.py": COMMON})
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert bench_loop.main() == 1
    assert capsys.readouterr().out == ""
