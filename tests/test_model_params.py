import math
import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model_params")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
from model_params import ParameterError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def first_units(text):
    return model_params.count_units(model_params.subcircuit(text, "integ1"), model_params.FIRST_BRANCHES)


# UNIT COUNTS

def test_extracted_units():
    assert first_units(case("integ1_extracted.spice")) == {"c1": (2, 2), "c5": (2, 2), "ca": (3, 3)}


def test_units_from_multiplier():
    units = model_params.read_units(os.path.join(CASES, "integ1_extracted.spice"), os.path.join(CASES, "integ2.spice"))
    assert units["cb"] == (7, 7)
    assert units["c4"] == (3, 3)
    assert units["c6"] == (1, 2)


def test_integ2_from_the_netlist_where_it_is_there(tmp_path):
    joined = tmp_path / "cells.spice"
    second = case("integ2.spice").replace("m=7", "m=9")
    joined.write_text(case("integ1_extracted.spice") + second)
    units = model_params.read_units(str(joined), os.path.join(CASES, "integ2.spice"))
    assert units["cb"] == (9, 9)
    assert units["ca"] == (3, 3)


def test_compose_takes_integ2_from_the_netlist(tmp_path):
    alone = tmp_path / "alone.spice"
    alone.write_text(case("integ1_extracted.spice"))
    joined = tmp_path / "joined.spice"
    joined.write_text(case("integ1_extracted.spice") + case("integ2.spice"))
    deck = "* title\n.include spice/integ2.spice\nv1 a 0 1\n.end\n"
    own = model_params.compose(deck, "/h/header.spice", str(alone)).splitlines()
    taken = model_params.compose(deck, "/h/header.spice", str(joined)).splitlines()
    assert any(line.endswith("spice/integ2.spice") for line in own)
    assert not any(line.endswith("spice/integ2.spice") for line in taken)
    assert any(line.endswith("spice/zarbiq.spice") for line in taken)


def test_effective_units_carry_the_ratios():
    units = {"c1": (2, 2), "c5": (2, 2), "ca": (54, 53), "c4": (6, 6), "c6": (5, 5), "cb": (54, 55)}
    ratios = {"c1_over_ca": 0.0367, "c5_over_ca": 0.0385, "c4_over_cb": 0.111, "c6_over_cb": 0.0922}
    effective = model_params.effective_units(units, ratios)
    assert effective["ca"] == (54, 53)
    assert effective["cb"] == (54, 55)
    assert effective["c1"] == pytest.approx((54 * 0.0367, 53 * 0.0367))
    assert effective["c5"] == pytest.approx((54 * 0.0385, 53 * 0.0385))
    assert effective["c4"] == pytest.approx((54 * 0.111, 55 * 0.111))
    assert effective["c6"] == pytest.approx((54 * 0.0922, 55 * 0.0922))


def test_unit_lost_on_one_side():
    text = case("integ1_extracted.spice").replace("X15 c5nb c5na", "X15 VSS VSS")
    assert first_units(text)["c5"] == (2, 1)


def test_branch_without_units_fails():
    text = case("integ1_extracted.spice").replace("X10 c1nb c1na", "X10 VSS VSS").replace("X11 c1nb c1na", "X11 VSS VSS")
    with pytest.raises(ParameterError, match="c1 has no unit on its N side"):
        first_units(text)


def test_wrong_unit_size_fails():
    text = case("integ1_extracted.spice").replace("X9 c1pb c1pa cap_cmim l=6.5u", "X9 c1pb c1pa cap_cmim l=7u")
    with pytest.raises(ParameterError, match="6.5 x 6.5"):
        first_units(text)


def test_missing_subcircuit_fails():
    with pytest.raises(ParameterError, match="integ1"):
        first_units(case("integ2.spice"))


def test_spice_numbers():
    assert model_params.spice_number("6.5u") == pytest.approx(6.5e-6)
    assert model_params.spice_number("2meg") == pytest.approx(2e6)
    assert model_params.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ParameterError):
        model_params.spice_number("six")


# PRINTED FIGURES

SWEEP_NAMES = ["vicm_v", "fall_ns", "lag_ns", "charge_low_fc", "charge_mid_fc", "charge_high_fc"]


def test_sweep_figures():
    figures = model_params.read_figures(case("sweep.log"), SWEEP_NAMES)
    assert figures["fall_ns"] == pytest.approx(1.99)
    assert figures["charge_low_fc"] == pytest.approx(-9.502175e-3)
    assert figures["charge_high_fc"] == pytest.approx(1.0976998e-3)
    assert figures["q_mid"] == pytest.approx(-1.85213e-17)


def test_missing_figure_fails():
    text = "\n".join(line for line in case("sweep.log").splitlines() if not line.startswith("charge_high_fc"))
    with pytest.raises(ParameterError, match="charge_high_fc"):
        model_params.read_figures(text, SWEEP_NAMES)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 6.5e-05, timestep = 1.25e-20: trouble with node \"sum\"",
    "Error: measure  t_p1e10  when(WHEN) : out of interval",
    " meas tran t_p1e10 when v(p1e)=0.12 fall=1 td=5.98e-05 failed!",
    "Error on line 374 or its substitute:",
    "tran simulation(s) aborted",
])
def test_simulation_failure_fails(line):
    with pytest.raises(ParameterError, match="simulation failed"):
        model_params.read_figures(case("sweep.log") + line + "\n", SWEEP_NAMES)


def test_node_named_error_passes():
    text = "error                             -2.77485e-11\nerror_raw  1e-9\ncm_error_mv = 0.5\n"
    assert model_params.read_figures(text, ["cm_error_mv"])["cm_error_mv"] == 0.5


# GAIN TABLE

def test_gain_table():
    rows = model_params.gain_table(model_params.read_figures(case("ota_gain.log"), []))
    assert [vod for vod, _ in rows] == pytest.approx([-0.6, -0.44, -0.33, -0.22, -0.11, 0, 0.11, 0.22, 0.33, 0.44,
                                                      0.6])
    assert rows[0][1] == pytest.approx(15000, rel=1e-5)
    assert rows[1][1] == pytest.approx(20000, rel=1e-5)
    assert rows[5][1] == pytest.approx(100000, rel=1e-5)
    assert rows[-2][1] == pytest.approx(10000, rel=1e-5)
    assert rows[-1][1] == pytest.approx(5000, rel=1e-5)


@pytest.mark.parametrize("name", ["gain_p300_db", "gain_m300_db"])
def test_gain_table_short_of_swing_fails(name):
    text = case("ota_gain.log").replace(name, "gain_level_db")
    with pytest.raises(ParameterError, match="0.6"):
        model_params.gain_table(model_params.read_figures(text, []))


# DECK AND PARAMETER FILE

def test_compose_removes_own_models_and_supply():
    deck = "* title\n.lib cornerMOSlv.lib mos_tt\n.include build/xschem/ota.spice\n.param vdd=1.2\n" \
           ".param gate_load=1e-18\n.param vdd_half=0.6\nv1 a 0 {vdd}\n.end\n"
    lines = model_params.compose(deck, "/h/header.spice", "/n/cells.spice", {"gate_load": "4.5e-14"}).splitlines()
    assert lines[:3] == ["* title", ".include /h/header.spice", ".include /n/cells.spice"]
    assert ".param gate_load=4.5e-14" in lines
    assert ".param vdd_half=0.6" in lines
    assert not any(line.startswith((".lib", ".param vdd=")) for line in lines)
    assert sum(line.startswith(".include") for line in lines) == 4


def test_compose_keeps_the_top_wiring_loads():
    deck = "* title\n.include build/xschem/ota.spice\n.include build/layout/top_loads.spice\nx1 a b top_loads\n.end\n"
    lines = model_params.compose(deck, "/h/header.spice", "/n/cells.spice").splitlines()
    kept = [line for line in lines if line.endswith("top_loads.spice")]
    assert kept == [f".include {os.path.join(model_params.ROOT, 'build/layout/top_loads.spice')}"]
    assert not any(line.endswith("ota.spice") for line in lines)


def example_parameters():
    units = {branch: (2, 2) for branch in model_params.BRANCH_ORDER}
    gain = [(-0.44, 2e4), (0.0, 1e5), (0.44, 1e4)]
    return {
        "corner": "tt", "period": 5e-6, "settle": 2.3e-6, "vocm": 0.58, "vicm": 0.2, "unit_cap": 6.4e-14,
        "units": units, "plate": (8.3e-14, 8.1e-14), "bandwidth": {(2, 1): 4e6, (1, 2): 2e6, (1, 1): 1e6, (2, 2): 3e6},
        "gain": {1: gain, 2: gain}, "offset": {1: 1e-3, 2: -2e-3}, "fall": 2e-9,
        "charge": [(0.25, 4e-9, -3e-18), (0.15, 2e-9, -1e-17), (0.25, 2e-9, 1e-18), (0.15, 4e-9, -4e-18)],
        "charge_mismatch": 5e-18,
    }


def test_parameter_file_order():
    lines = model_params.format_parameters(example_parameters()).splitlines()
    assert lines[0] == "corner tt"
    assert [line.split()[1] for line in lines if line.startswith("units")] == ["c1", "c5", "ca", "c4", "c6", "cb"]
    assert lines[lines.index("plate 8.3e-14 8.1e-14") - 1].startswith("units cb")
    assert [line for line in lines if line.startswith("bandwidth")] == [
        "bandwidth 1 1 1000000", "bandwidth 1 2 2000000", "bandwidth 2 1 4000000", "bandwidth 2 2 3000000"]
    assert [line for line in lines if line.startswith("charge ")] == [
        "charge 0.15 2e-09 -1e-17", "charge 0.25 2e-09 1e-18", "charge 0.15 4e-09 -4e-18", "charge 0.25 4e-09 -3e-18"]
    assert "offset 2 -0.002" in lines
    assert lines[-1] == "charge_mismatch 5e-18"


def test_nominal_header_of_a_sample():
    lines = model_params.nominal_header(case("sample_header.spice")).splitlines()
    assert lines[1:5] == [".lib /kit/models/cornerMOSlv.lib mos_tt", ".lib /kit/models/cornerRES.lib res_typ",
                          ".lib /kit/models/cornerCAP.lib cap_typ", ".lib /kit/models/cornerDIO.lib dio_tt"]
    assert lines[6] == ".option method=gear reltol=1e-4 rshunt=1e12"
    assert lines[7:] == [".temp 27", ".param vdd=1.2"]


def test_nominal_header_is_the_same_for_every_seed():
    other = case("sample_header.spice").replace("seed=7", "seed=23").replace("sample 7", "sample 23")
    first = model_params.nominal_header(case("sample_header.spice"))
    second = model_params.nominal_header(other)
    assert [line for line in first.splitlines() if not line.startswith("*")] == \
           [line for line in second.splitlines() if not line.startswith("*")]


def test_nominal_header_refuses_mismatch_it_cannot_map():
    with pytest.raises(ParameterError, match="mismatch left in it"):
        model_params.nominal_header(case("mismatch_include_header.spice"))


def test_switch_mismatch_sign_and_share():
    # 0.02 fC more electrons on the P side per period, two switches a plate
    assert model_params.switch_mismatch(0.02) == pytest.approx(-1e-17)
    assert model_params.switch_mismatch(-0.02) == pytest.approx(1e-17)


# RUNS

def install_ngspice(script, tmp_path, monkeypatch):
    """Put a written ngspice stand-in first on PATH; the signoff header and netlist it needs."""
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in on PATH that prints the given log and exits with the given code."""
    def make(log, code=0):
        script = tmp_path / "bin" / "ngspice"
        script.parent.mkdir(exist_ok=True)
        (tmp_path / "fake.log").write_text(log)
        script.write_text(f"#!/bin/sh\ncat {tmp_path / 'fake.log'}\nexit {code}\n")
        return install_ngspice(script, tmp_path, monkeypatch)
    return make


def test_run_deck_reads_figures(fake_ngspice, tmp_path):
    environment = fake_ngspice(case("sweep.log"))
    figures = model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "run"), SWEEP_NAMES,
                                    environment=environment)
    assert figures["lag_ns"] == pytest.approx(3.41)
    assert (tmp_path / "run" / "run.sp").read_text().startswith("* zarbiq switch sweep")


def test_run_deck_exit_code_fails(fake_ngspice, tmp_path):
    environment = fake_ngspice(case("sweep.log"), code=1)
    with pytest.raises(ParameterError, match="exited 1"):
        model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "run"), SWEEP_NAMES, environment=environment)


def test_run_deck_timestep_fails(fake_ngspice, tmp_path):
    environment = fake_ngspice(case("sweep.log") + "Timestep too small\n")
    with pytest.raises(ParameterError, match="simulation failed"):
        model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "run"), SWEEP_NAMES, environment=environment)


# STEP LIMITS

OFFSET_NAMES = ["ota1_offset_mv", "ota2_offset_mv"]
OFFSET_LOG = "ota1_offset_mv = 1.25\nota2_offset_mv = -0.5\n"
STOP_LOG = "doAnalyses: TRAN:  Timestep too small; time = 2.47879e-05, timestep = 1.25e-19\n"


@pytest.fixture
def limit_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that stops, and exits 1 as ngspice does, unless the deck sets .param t_max to one limit."""
    def make(finishes_at, other_failure=False):
        script = tmp_path / "bin" / "ngspice"
        script.parent.mkdir(exist_ok=True)
        (tmp_path / "good.log").write_text(OFFSET_LOG)
        (tmp_path / "stop.log").write_text("Error: measure failed!\n" if other_failure else STOP_LOG)
        script.write_text(f"#!/bin/sh\nif grep -q '^.param t_max={finishes_at}$' \"$2\"; then cat {tmp_path / 'good.log'}; "
                          f"else cat {tmp_path / 'stop.log'}; exit 1; fi\n")
        return install_ngspice(script, tmp_path, monkeypatch)
    return make


def test_step_limits_first_run_finishes(limit_ngspice, tmp_path):
    environment = limit_ngspice("100n")
    figures, limit, folder = model_params.run_deck_step_limits("benches/ota_offset.sp", str(tmp_path / "run"),
                                                               OFFSET_NAMES, environment=environment)
    assert figures["ota1_offset_mv"] == pytest.approx(1.25)
    assert limit == pytest.approx(1e-7)
    assert folder == str(tmp_path / "run")
    assert not (tmp_path / "run" / model_params.RETRY_FOLDER).exists()


def test_step_limits_half_step_after_a_stop(limit_ngspice, tmp_path):
    environment = limit_ngspice("50n")
    figures, limit, folder = model_params.run_deck_step_limits("benches/ota_offset.sp", str(tmp_path / "run"),
                                                               OFFSET_NAMES, environment=environment)
    assert figures["ota2_offset_mv"] == pytest.approx(-0.5)
    assert limit == pytest.approx(5e-8)
    assert folder == str(tmp_path / "run" / model_params.RETRY_FOLDER)
    assert "Timestep too small" in (tmp_path / "run" / "run.log").read_text()


def test_step_limits_keep_other_settings(limit_ngspice, tmp_path):
    environment = limit_ngspice("10n")
    figures, limit, _ = model_params.run_deck_step_limits("benches/loop.sp", str(tmp_path / "run"), OFFSET_NAMES,
                                                          {"t_stop": "{12*period + 2.3u}"}, environment)
    assert limit == pytest.approx(1e-8)
    deck = (tmp_path / "run" / model_params.RETRY_FOLDER / "run.sp").read_text()
    assert ".param t_stop={12*period + 2.3u}" in deck


def test_step_limits_stop_under_every_limit_fails(limit_ngspice, tmp_path):
    environment = limit_ngspice("20n")
    with pytest.raises(ParameterError, match="every step limit"):
        model_params.run_deck_step_limits("benches/ota_offset.sp", str(tmp_path / "run"), OFFSET_NAMES,
                                          environment=environment)


def test_step_limits_other_failure_is_not_retried(limit_ngspice, tmp_path):
    environment = limit_ngspice("50n", other_failure=True)
    with pytest.raises(ParameterError, match="measure failed"):
        model_params.run_deck_step_limits("benches/ota_offset.sp", str(tmp_path / "run"), OFFSET_NAMES,
                                          environment=environment)
    assert not (tmp_path / "run" / model_params.RETRY_FOLDER).exists()


def test_step_limits_deck_without_limit_fails(limit_ngspice, tmp_path):
    environment = limit_ngspice("100n")
    with pytest.raises(ParameterError, match="t_max"):
        model_params.run_deck_step_limits("benches/unit_cap.sp", str(tmp_path / "run"), OFFSET_NAMES,
                                          environment=environment)


def test_spice_time():
    assert model_params.spice_time(1e-7) == "100n"
    assert model_params.spice_time(5e-8) == "50n"
    assert model_params.spice_time(1e-9) == "1n"
    assert model_params.spice_number(model_params.spice_time(2e-9)) == pytest.approx(2e-9)


# SHARED RUNS

@pytest.fixture
def counting_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that counts its runs, prints the sweep log, writes a data file and
    exits with the given code; the environment names a sign-off run's .spiceinit."""
    def make(code=0):
        script = tmp_path / "bin" / "ngspice"
        script.parent.mkdir(exist_ok=True)
        (tmp_path / "fake.log").write_text(case("sweep.log"))
        script.write_text(f"#!/bin/sh\necho run >> {tmp_path / 'count'}\ncat {tmp_path / 'fake.log'}\n"
                          f"echo 1 2 3 > sweep.dat\nexit {code}\n")
        environment = install_ngspice(script, tmp_path, monkeypatch)
        init = tmp_path / "init"
        init.mkdir()
        (init / ".spiceinit").write_text("set num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(init)
        monkeypatch.setattr(model_params, "KEPT_RUNS", str(tmp_path / "kept"))
        return environment
    return make


def runs(tmp_path):
    path = tmp_path / "count"
    return len(path.read_text().splitlines()) if path.exists() else 0


def test_shared_run_simulates_once(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    first = model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "a"), SWEEP_NAMES, environment=environment)
    second = model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "b"), SWEEP_NAMES, environment=environment)
    assert runs(tmp_path) == 1
    assert first == second
    assert (tmp_path / "b" / "sweep.dat").read_text() == "1 2 3\n"
    assert str(tmp_path / "a") in (tmp_path / "b" / model_params.REUSED_FILE).read_text()
    assert not (tmp_path / "a" / model_params.REUSED_FILE).exists()


def test_shared_run_other_netlist_simulates_again(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "a"), SWEEP_NAMES, environment=environment)
    (tmp_path / "cells.spice").write_text("* cells\nr1 a 0 1k\n")
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "b"), SWEEP_NAMES, environment=environment)
    assert runs(tmp_path) == 2
    assert not (tmp_path / "b" / model_params.REUSED_FILE).exists()


def test_shared_run_reads_includes_not_their_names(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "a"), SWEEP_NAMES, environment=environment)
    other = tmp_path / "other"
    other.mkdir()
    (other / "header.spice").write_text("* header of another bench\n")
    (other / "cells.spice").write_text("* the cells of another bench\n* cells\n")
    moved = dict(environment, SIGNOFF_HEADER=str(other / "header.spice"), SIGNOFF_NETLIST=str(other / "cells.spice"))
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "b"), SWEEP_NAMES, environment=moved)
    assert runs(tmp_path) == 1
    (other / "cells.spice").write_text("* cells\nr1 a 0 1k\n")
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "c"), SWEEP_NAMES, environment=moved)
    assert runs(tmp_path) == 2


def test_shared_run_other_settings_simulate_again(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "a"), SWEEP_NAMES, environment=environment)
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "b"), SWEEP_NAMES, {"gate_load": "15f"},
                          environment=environment)
    assert runs(tmp_path) == 2


def test_shared_run_lasts_one_signoff_run(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "a"), SWEEP_NAMES, environment=environment)
    init = tmp_path / "init" / ".spiceinit"
    state = init.stat()
    os.utime(init, ns=(state.st_atime_ns, state.st_mtime_ns + 1_000_000_000))
    model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "b"), SWEEP_NAMES, environment=environment)
    assert runs(tmp_path) == 2


def test_shared_run_keeps_a_failure(counting_ngspice, tmp_path):
    environment = counting_ngspice(code=1)
    for folder in ("a", "b"):
        with pytest.raises(ParameterError, match="exited 1"):
            model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / folder), SWEEP_NAMES,
                                  environment=environment)
    assert runs(tmp_path) == 1


def test_shared_run_without_signoff_simulates_each_time(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    del environment["SPICE_USERINIT_DIR"]
    for folder in ("a", "b"):
        model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / folder), SWEEP_NAMES, environment=environment)
    assert runs(tmp_path) == 2


def test_shared_run_without_spiceinit_fails(counting_ngspice, tmp_path):
    environment = counting_ngspice()
    (tmp_path / "init" / ".spiceinit").unlink()
    with pytest.raises(ParameterError, match="spiceinit"):
        model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "a"), SWEEP_NAMES, environment=environment)
    assert runs(tmp_path) == 0


def test_run_deck_without_header_fails(tmp_path):
    with pytest.raises(ParameterError, match="SIGNOFF_HEADER"):
        model_params.run_deck("benches/switch_sweep.sp", str(tmp_path / "run"), SWEEP_NAMES, environment={})


@pytest.mark.parametrize("script", ["bench_model.py", "bench_thd.py", "bench_offset.py", "bench_step.py", "bench_loop.py",
                                    "model_params.py"])
def test_command_without_signoff_fails(script, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    arguments = [str(tmp_path / "params.txt")] if script == "model_params.py" else []
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)] + arguments,
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# THD DRIVE

def test_thd_input_amplitude():
    import bench_thd
    # the plan's H(z) at 1 kHz, written out for C1 = C5 = 2, C4 = 6, C6 = 5, CA = CB = 54
    k1, k5, k4, k6 = 2 / 54, 2 / 54, 6 / 54, 5 / 54
    z = complex(math.cos(2 * math.pi / 200), math.sin(2 * math.pi / 200))
    gain = abs(k1 * k4 * z / ((1 + k6) * z * z + (k4 * k5 - k6 - 2) * z + 1))
    assert bench_thd.input_amplitude() == pytest.approx(0.4 / gain, rel=1e-9)
    assert 0.35 < bench_thd.input_amplitude() < 0.45


# CHARGE GRID

GATE_LOADS = (1e-18, 15e-15)


def sweep_runs(monkeypatch, runs):
    """run_deck stand-in that returns one canned sweep run for each gate load; the runs go side by side."""
    by_load = {f"{load:g}": run for load, run in zip(GATE_LOADS, runs)}

    def fake_run(deck, folder, names, replace=None, environment=None):
        assert deck == "benches/switch_sweep.sp"
        return by_load[replace["gate_load"]]
    monkeypatch.setattr(model_params, "run_deck", fake_run)


def sweep_run(fall_ns, vicm=0.2, lag_ns=3.4, charges=(-1e-3, 0.0, 2e-3)):
    return {"vicm_v": vicm, "fall_ns": fall_ns, "lag_ns": lag_ns, "charge_low_fc": charges[0],
            "charge_mid_fc": charges[1], "charge_high_fc": charges[2]}


def test_charge_grid(monkeypatch, tmp_path):
    sweep_runs(monkeypatch, [sweep_run(2.0, lag_ns=3.4), sweep_run(3.0, lag_ns=9.0, charges=(1e-3, 2e-3, 3e-3))])
    grid = model_params.charge_grid(str(tmp_path), gate_loads=GATE_LOADS)
    assert grid["fall"] == pytest.approx(2e-9)
    assert grid["lag"] == pytest.approx(3.4e-9)
    assert grid["charge"][0] == pytest.approx((0.15, 2e-9, -1e-18))
    assert grid["charge"][5] == pytest.approx((0.25, 3e-9, 3e-18))


def test_charge_grid_passes_settings_to_every_run(monkeypatch, tmp_path):
    seen = []

    def fake_run(deck, folder, names, replace=None, environment=None):
        seen.append(dict(replace))
        return sweep_run(2.0 if replace["gate_load"] == "1e-18" else 3.0)
    monkeypatch.setattr(model_params, "run_deck", fake_run)
    model_params.charge_grid(str(tmp_path), gate_loads=GATE_LOADS, replace={"t_edge": "29.925u"})
    assert sorted(run["gate_load"] for run in seen) == ["1.5e-14", "1e-18"]
    assert all(run["t_edge"] == "29.925u" and run["level_step"] == "0.05" for run in seen)


def test_charge_grid_fall_not_slowed_fails(monkeypatch, tmp_path):
    sweep_runs(monkeypatch, [sweep_run(3.0), sweep_run(2.0)])
    with pytest.raises(ParameterError, match="does not slow the fall"):
        model_params.charge_grid(str(tmp_path), gate_loads=GATE_LOADS)


def test_charge_grid_vicm_moved_fails(monkeypatch, tmp_path):
    sweep_runs(monkeypatch, [sweep_run(2.0), sweep_run(3.0, vicm=0.205)])
    with pytest.raises(ParameterError, match="VICM"):
        model_params.charge_grid(str(tmp_path), gate_loads=GATE_LOADS)
