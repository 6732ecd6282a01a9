import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import bench_startup  # noqa: E402
import model_params  # noqa: E402
from model_params import ParameterError  # noqa: E402

EXTRACTED = os.path.join(HERE, "cases", "startup", "extracted_bias.spice")
FIGURES = {"idd_op_ua": 1.36, "leg_na": 0.37, "ramp_us": 1.81, "enable_us": 1.96, "ramp_ratio": 1.0,
           "enable_ratio": 1.0}


def test_finds_the_drawn_pull_up():
    assert bench_startup.leg_device(EXTRACTED) == "x1"


def test_finds_the_schematic_pull_up(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias VDD VSS\nXM10 VBP start VCMB VSS sg13_lv_nmos w=0.5u l=100u\n"
                       "XM11 start_x VBNC VBPC VDD sg13_lv_pmos w=0.15u l=100u m=1\n"
                       "XM12 start enb start_x VDD sg13_lv_pmos w=0.3u l=0.5u\n.ends\n")
    assert bench_startup.leg_device(str(netlist)) == "xm11"


@pytest.mark.parametrize("lengths", [["2u"], ["100u", "1e-4"]])
def test_none_or_two_pull_ups_fail(tmp_path, lengths):
    lines = [f"X{index} a b c VDD sg13_lv_pmos w=0.15u l={length}" for index, length in enumerate(lengths)]
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    with pytest.raises(ParameterError, match="not one"):
        bench_startup.leg_device(str(netlist))


def test_probes_the_found_device(monkeypatch, tmp_path, capsys):
    decks = []

    def run(deck, folder, names, replace=None, environment=None, edit=None):
        decks.append(edit(open(os.path.join(model_params.ROOT, deck)).read()))
        return FIGURES
    monkeypatch.setattr(model_params, "run_deck", run)
    monkeypatch.setenv("SIGNOFF_NETLIST", EXTRACTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_startup.main() == 0
    assert "@n.xop.x1.nsg13_lv_pmos[ids]" in decks[0]
    assert "xop.xm11." not in decks[0]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["leg_na"]) == pytest.approx(0.37)


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_startup.main() == 1
    assert capsys.readouterr().out == ""
