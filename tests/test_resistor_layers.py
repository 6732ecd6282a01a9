import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "resistor_layers.py")

# LAYERS
# Typed in from the kit's layer map, apart from the script's own table
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
GRID = 0.001


def resistor_boxes(x):
    """One segment as Magic draws it: a 0.5 x 25 um body, 0.43 um heads and pSD 0.18 um around."""
    return [
        (POLYRES, (x, 0, x + 0.5, 25)),
        (GATPOLY, (x, -0.43, x + 0.5, 0)),
        (GATPOLY, (x, 25, x + 0.5, 25.43)),
        (PSD, (x - 0.18, -0.61, x + 0.68, 25.61)),
    ]


def write(path, cells):
    """cells: {name: boxes}; every cell but the top one is placed once in the top cell."""
    layout = db.Layout()
    layout.dbu = GRID
    top = layout.create_cell("top")
    for name, boxes in cells.items():
        cell = top if name == "top" else layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        if cell is not top:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(10, 20)))
    layout.write(str(path))
    return str(path)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def region(path, cell_name, layer):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.shapes(index))
    found.merge()
    return found


def extblock_expected(x):
    """Body 0.2 um wider each side, heads 0.18 um larger all round."""
    return microns([(x - 0.2, 0, x + 0.7, 25), (x - 0.18, -0.61, x + 0.68, 0.18), (x - 0.18, 24.82, x + 0.68, 25.61)])


def close_to(found, expected):
    """found covers expected and adds at most the four 0.02 um corners where a head meets the body."""
    return (expected - found).is_empty() and (found - expected).area() * GRID ** 2 <= 4 * 0.02 ** 2 + 1e-9


def microns(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*[int(round(value / GRID)) for value in box]))
    found.merge()
    return found


# EXTBLOCK AND NSD
def test_rppd_gets_extblock_over_body_and_heads(tmp_path):
    path = write(tmp_path / "rppd.gds", {"rppd_A1": resistor_boxes(0)})
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert close_to(region(path, "rppd_A1", EXTBLOCK), extblock_expected(0))
    assert region(path, "rppd_A1", NSD).is_empty()
    assert region(path, "top", EXTBLOCK).is_empty()


def test_rhigh_gets_nsd_on_its_psd(tmp_path):
    path = write(tmp_path / "rhigh.gds", {"rhigh_B2": resistor_boxes(0)})
    assert run(path).returncode == 0
    assert (region(path, "rhigh_B2", NSD) ^ microns([(-0.18, -0.61, 0.68, 25.61)])).is_empty()
    assert close_to(region(path, "rhigh_B2", EXTBLOCK), extblock_expected(0))


def test_segments_closer_than_extblock_space_share_one_shape(tmp_path):
    # bodies 0.48 um apart leave 0.08 um between their EXTBlock, under the 0.31 um space
    boxes = resistor_boxes(0) + resistor_boxes(0.98) + [(PSD, (0.5, -0.61, 1.5, 25.61))]
    path = write(tmp_path / "pair.gds", {"rppd_C3": boxes})
    assert run(path).returncode == 0
    extblock = region(path, "rppd_C3", EXTBLOCK)
    assert extblock.count() == 1
    assert extblock.bbox() == microns([(-0.2, -0.61, 1.68, 25.61)]).bbox()


def test_segments_far_apart_keep_their_own_shapes(tmp_path):
    path = write(tmp_path / "apart.gds", {"rppd_D4": resistor_boxes(0) + resistor_boxes(3)})
    assert run(path).returncode == 0
    extblock = region(path, "rppd_D4", EXTBLOCK)
    assert extblock.count() == 2
    assert close_to(extblock, extblock_expected(0) + extblock_expected(3))


def test_second_run_changes_nothing(tmp_path):
    path = write(tmp_path / "twice.gds", {"rhigh_E5": resistor_boxes(0)})
    assert run(path).returncode == 0
    first = (region(path, "rhigh_E5", EXTBLOCK), region(path, "rhigh_E5", NSD))
    assert run(path).returncode == 0
    assert (region(path, "rhigh_E5", EXTBLOCK) ^ first[0]).is_empty()
    assert (region(path, "rhigh_E5", NSD) ^ first[1]).is_empty()


# NOTHING TO ADD
def test_layout_without_resistor_is_unchanged(tmp_path):
    path = write(tmp_path / "plain.gds", {"top": [(GATPOLY, (0, 0, 0.13, 1)), (PSD, (-1, -1, 1, 2))]})
    with open(path, "rb") as handle:
        before = handle.read()
    result = run(path)
    assert result.returncode == 0
    with open(path, "rb") as handle:
        assert handle.read() == before
    assert "0 rppd and 0 rhigh" in result.stdout


# FAILURES
def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    result = run(str(path))
    assert result.returncode != 0
    assert "can't be read" in result.stderr


def test_body_in_an_unnamed_cell_fails(tmp_path):
    path = write(tmp_path / "unnamed.gds", {"top": resistor_boxes(0)})
    result = run(path)
    assert result.returncode != 0
    assert "named after neither" in result.stderr


def test_rhigh_without_psd_fails(tmp_path):
    boxes = [box for box in resistor_boxes(0) if box[0] != PSD]
    path = write(tmp_path / "bare.gds", {"rhigh_F6": boxes})
    result = run(path)
    assert result.returncode != 0
    assert "pSD" in result.stderr
