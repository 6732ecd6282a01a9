import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import rules  # noqa: E402

# LAYERS AND LIMITS
# Typed in from the kit's layer map and layout rules, apart from the script's own table
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}
NARROW_RULES = [  # layer, space, wider than, run above
    ("m1", 0.22, 0.3, 1.0),
    ("m2", 0.24, 0.39, 1.0),
    ("m3", 0.24, 0.39, 1.0),
    ("m4", 0.24, 0.39, 1.0),
    ("m5", 0.24, 0.39, 1.0),
]
WIDE_RULES = [(layer, 0.6, 10.0, 10.0) for layer in METAL if layer != "tm2"] + [("tm2", 5.0, 5.0, 50.0)]
GRID = 0.001


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = GRID
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def measure(tmp_path, boxes):
    return rules.measure(write(tmp_path / "case.gds", boxes))


# LU.B CASES
def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


@pytest.mark.parametrize("reach, violations", [(20.0, 0), (20.01, 1)])
def test_lub_limit_along_an_axis(tmp_path, reach, violations):
    result = measure(tmp_path, tie(0, 0) + [(ACTIV, (5, 0, 1 + reach, 1))])
    assert result["lub_violations"] == violations
    assert result["lub_worst_um"] == pytest.approx(reach, abs=0.006)


@pytest.mark.parametrize("corner, violations", [(14.1, 0), (14.2, 1)])
def test_lub_limit_on_a_diagonal(tmp_path, corner, violations):
    # the far corner lies corner * sqrt(2) from the tie's corner: 19.94 and 20.08 um
    result = measure(tmp_path, tie(0, 0) + [(ACTIV, (10, 10, 1 + corner, 1 + corner))])
    assert result["lub_violations"] == violations
    assert result["lub_worst_um"] == pytest.approx(corner * math.sqrt(2), abs=0.01)


def test_lub_counts_only_the_part_out_of_reach(tmp_path):
    # one long N+ area between two ties 60 um apart has a middle stretch out of reach of both
    boxes = tie(0, 0) + tie(61, 0) + [(ACTIV, (2, 0, 60, 1))]
    result = measure(tmp_path, boxes)
    assert result["lub_violations"] == 1
    assert result["lub_worst_um"] == pytest.approx(30.0, abs=0.006)


@pytest.mark.parametrize("first, second", [(18.0, 19.0), (19.0, 18.0)])
def test_lub_worst_takes_the_farther_area_in_both_orders(tmp_path, first, second):
    boxes = tie(0, 0) + [(ACTIV, (5, 0, 1 + first, 1)), (ACTIV, (0, 5, 1, 1 + second))]
    result = measure(tmp_path, boxes)
    assert result["lub_n_areas"] == 2
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(max(first, second), abs=0.006)


def test_lub_skips_n_plus_inside_nwell(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, (5, 0, 40, 1)), (NWELL, (20, -1, 41, 2))]
    result = measure(tmp_path, boxes)
    assert result["lub_violations"] == 0
    assert result["lub_worst_um"] == pytest.approx(19.0, abs=0.006)


def test_lub_p_plus_inside_nwell_is_no_tie(tmp_path):
    boxes = tie(0, 0) + [(NWELL, (-2, -2, 3, 3)), (ACTIV, (5, 0, 10, 1))]
    result = measure(tmp_path, boxes)
    assert result["lub_ties"] == 0
    assert result["lub_violations"] == 1


def test_lub_p_plus_under_pwell_block_is_no_tie(tmp_path):
    boxes = tie(0, 0) + [(PWELL_BLOCK, (-2, -2, 3, 3)), (ACTIV, (5, 0, 10, 1))]
    assert measure(tmp_path, boxes)["lub_violations"] == 1


def test_lub_every_area_without_a_tie_fails(tmp_path):
    result = measure(tmp_path, [(ACTIV, (0, 0, 5, 1)), (ACTIV, (0, 3, 5, 4))])
    assert result["lub_ties"] == 0
    assert result["lub_violations"] == 2


# WIDE METAL CASES
def pair(layer, space, width, run, other=0.2):
    """A line of the given width beside a narrower one, over a common run."""
    return [(METAL[layer], (0, 0, width, run)), (METAL[layer], (width + space, 0, width + space + other, run))]


def violations(result, layer):
    return sum(value for name, value in result.items()
               if name.startswith(f"{layer}_") and name.endswith("_violations"))


@pytest.mark.parametrize("layer, space, width, run", NARROW_RULES)
@pytest.mark.parametrize("case, expected", [
    ("space", 0), ("space_under", 1), ("width", 0), ("width_over", 1), ("run", 0), ("run_over", 1),
])
def test_wide_line_limits(tmp_path, layer, space, width, run, case, expected):
    geometry = {
        "space": (space, width + GRID, run + GRID),
        "space_under": (space - GRID, width + GRID, run + GRID),
        "width": (space - GRID, width, run + GRID),
        "width_over": (space - GRID, width + GRID, run + GRID),
        "run": (space - GRID, width + GRID, run),
        "run_over": (space - GRID, width + GRID, run + GRID),
    }[case]
    result = measure(tmp_path, pair(layer, *geometry))
    assert violations(result, layer) == expected
    assert result["wide_metal_violations"] == expected


@pytest.mark.parametrize("layer, space, width, run", WIDE_RULES)
@pytest.mark.parametrize("case, expected", [
    ("space", 0), ("space_under", 1), ("width", 0), ("width_over", 1), ("run", 0), ("run_over", 1),
])
def test_very_wide_line_limits(tmp_path, layer, space, width, run, case, expected):
    geometry = {
        "space": (space, width + GRID, run + GRID),
        "space_under": (space - GRID, width + GRID, run + GRID),
        "width": (space - GRID, width, run + GRID),
        "width_over": (space - GRID, width + GRID, run + GRID),
        "run": (space - GRID, width + GRID, run),
        "run_over": (space - GRID, width + GRID, run + GRID),
    }[case]
    result = measure(tmp_path, pair(layer, *geometry, other=1.0))
    assert result["wide_metal_violations"] == expected


def test_two_wide_lines_are_flagged_from_both_sides(tmp_path):
    boxes = [(METAL["m1"], (0, 0, 0.4, 5)), (METAL["m1"], (0.61, 0, 1.01, 5))]
    result = measure(tmp_path, boxes)
    assert result["m1_e_violations"] == 2
    assert result["wide_metal_worst_margin_um"] == pytest.approx(-0.01, abs=1e-9)


def test_notch_inside_one_wide_shape(tmp_path):
    boxes = [(METAL["m2"], (0, 0, 2, 5)), (METAL["m2"], (2.2, 0, 3, 5)), (METAL["m2"], (0, 0, 3, 0.5))]
    assert measure(tmp_path, boxes)["m2_e_violations"] > 0


def test_lone_wide_line_is_clean(tmp_path):
    result = measure(tmp_path, [(METAL["m3"], (0, 0, 20, 20)), (METAL["m3"], (0, 0, 40, 1))])
    assert result["wide_metal_violations"] == 0
    assert "wide_metal_worst_margin_um" not in result


@pytest.mark.parametrize("first, second", [(0.21, 0.20), (0.20, 0.21)])
def test_worst_margin_takes_the_closer_pair_in_both_orders(tmp_path, first, second):
    boxes = pair("m1", first, 0.5, 5) + [(box[0], (box[1][0], box[1][1] + 10, box[1][2], box[1][3] + 10))
                                         for box in pair("m1", second, 0.5, 5)]
    result = measure(tmp_path, boxes)
    assert result["m1_e_violations"] == 2
    assert result["wide_metal_worst_margin_um"] == pytest.approx(min(first, second) - 0.22, abs=1e-9)


def test_worst_margin_across_layers(tmp_path):
    boxes = pair("m1", 0.25, 0.5, 5) + pair("m4", 0.26, 0.5, 5)
    result = measure(tmp_path, boxes)
    assert result["wide_metal_violations"] == 0
    assert result["wide_metal_worst_margin_um"] == pytest.approx(0.02, abs=1e-9)


# COMMAND LINE
def run(*args):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=environment)


def test_prints_figures(tmp_path):
    path = write(tmp_path / "case.gds", tie(0, 0) + [(ACTIV, (5, 0, 25, 1))] + pair("m1", 0.2, 0.5, 5))
    completed = run(path)
    assert completed.returncode == 0
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(figures["lub_violations"]) == 1
    assert float(figures["lub_worst_um"]) == pytest.approx(24.0, abs=0.006)
    assert float(figures["wide_metal_violations"]) == 1
    assert float(figures["m1_e_violations"]) == 1


def test_missing_gds_fails(tmp_path):
    completed = run(str(tmp_path / "none.gds"))
    assert completed.returncode != 0
    assert "no layout" in completed.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    assert run(str(path)).returncode != 0


def test_truncated_gds_fails(tmp_path):
    whole = write(tmp_path / "whole.gds", tie(0, 0) + [(ACTIV, (5, 0, 25, 1))])
    cut = tmp_path / "cut.gds"
    data = open(whole, "rb").read()
    cut.write_bytes(data[: len(data) // 2])
    assert run(str(cut)).returncode != 0


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(tmp_path / "empty.gds"))
    assert run(str(tmp_path / "empty.gds")).returncode != 0


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path / "case.gds", tie(0, 0))
    completed = run(path, "--cell", "integ1")
    assert completed.returncode != 0
    assert "no cell integ1" in completed.stderr


# NETLIST CROSS-CHECK
GATPOLY = (5, 0)
MIM = (36, 0)


def one_of_each(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, (3, 0, 4, 1)), (GATPOLY, (3.4, -0.2, 3.6, 1.2)), (MIM, (10, 10, 16.5, 16.5))]
    return write(tmp_path / "case.gds", boxes)


def netlist(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(".subckt case A B VSS\n" + text + ".ends\n")
    return str(path)


def test_matching_netlist_passes(tmp_path):
    path = netlist(tmp_path, "X1 A B A VSS sg13_lv_nmos w=0.2u l=1u\nX2 A B cap_cmim w=6.5u l=6.5u\n")
    result = rules.measure(one_of_each(tmp_path), netlist=path)
    assert (result["gates"], result["mim_units"]) == (1, 1)


@pytest.mark.parametrize("text", [
    "X1 A B A VSS sg13_lv_nmos w=0.2u l=1u ng=2\nX2 A B cap_cmim w=6.5u l=6.5u\n",
    "X1 A B A VSS sg13_lv_nmos w=0.2u l=1u\nX2 A B cap_cmim w=6.5u l=6.5u m=2\n",
    "X2 A B cap_cmim w=6.5u l=6.5u\n",
])
def test_netlist_of_another_layout_fails(tmp_path, text):
    completed = run(one_of_each(tmp_path), "--netlist", netlist(tmp_path, text))
    assert completed.returncode != 0
    assert "gates" in completed.stderr


def test_missing_netlist_fails(tmp_path):
    completed = run(one_of_each(tmp_path), "--netlist", str(tmp_path / "none.spice"))
    assert completed.returncode != 0
    assert "no netlist" in completed.stderr


def test_netlist_taken_from_the_environment(tmp_path):
    path = netlist(tmp_path, "X1 A B A VSS sg13_lv_nmos w=0.2u l=1u\n")
    completed = subprocess.run([sys.executable, SCRIPT, one_of_each(tmp_path)], capture_output=True, text=True,
                               env={**os.environ, "SIGNOFF_NETLIST": path})
    assert completed.returncode != 0
