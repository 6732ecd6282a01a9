#!/usr/bin/env python3
"""Adds the EXTBlock and nSD that Magic leaves out of rppd and rhigh resistors to a GDS, in place."""

import argparse
import os
import sys

import klayout.db as db

# KIT LAYERS
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# EXTENTS
# As the kit's rppd and rhigh PCells draw them: EXTBlock over the body 0.2 um beyond its sides
# (Sal.c) and over each head 0.18 um beyond the poly (Rppd.d, Rhi.e); gaps under 0.31 um
# closed (EXTB.b). On rhigh, nSD lies exactly on the pSD (Rhi.b).
BODY_SIDE = 0.2
HEAD_MARGIN = 0.18
EXTBLOCK_SPACE = 0.31

# Magic's device generators name each resistor's cell after its device
KINDS = ("rppd", "rhigh")


class ResistorError(Exception):
    pass


def kind_of(cell_name):
    for kind in KINDS:
        if cell_name == kind or cell_name.startswith(kind + "_"):
            return kind
    return None


def own_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.shapes(index))
    found.merge()
    return found


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def extblock(layout, body, heads):
    side = to_dbu(layout, BODY_SIDE)
    area = body.sized(side, 0) + heads.sized(to_dbu(layout, HEAD_MARGIN))
    half_gap = to_dbu(layout, EXTBLOCK_SPACE) // 2
    closed = area.sized(half_gap).sized(-half_gap)
    closed.merge()
    return closed


def add(layout, cell, layer, region):
    """Merges region into the cell's own shapes on layer, so a second run changes nothing."""
    index = layout.layer(*layer)
    merged = db.Region(cell.shapes(index)) + region
    merged.merge()
    cell.shapes(index).clear()
    cell.shapes(index).insert(merged)


def mend(layout):
    """Adds the layers to every resistor cell; returns the count of cells of each kind."""
    counts = dict.fromkeys(KINDS, 0)
    for cell in layout.each_cell():
        body = own_region(layout, cell, POLYRES)
        if body.is_empty():
            continue
        kind = kind_of(cell.name)
        if kind is None:
            raise ResistorError(f"cell {cell.name} holds a poly resistor body but is named after neither {' nor '.join(KINDS)}")
        heads = own_region(layout, cell, GATPOLY).interacting(body)
        if heads.count() != 2 * body.count():
            raise ResistorError(f"cell {cell.name}: {body.count()} resistor bodies with {heads.count()} heads")
        add(layout, cell, EXTBLOCK, extblock(layout, body, heads))
        if kind == "rhigh":
            psd = own_region(layout, cell, PSD).interacting(body)
            needed = (body + heads).sized(to_dbu(layout, HEAD_MARGIN))
            if psd.is_empty() or not (needed - psd).is_empty():
                raise ResistorError(f"cell {cell.name}: its pSD does not cover the rhigh bodies and heads by {HEAD_MARGIN} um")
            add(layout, cell, NSD, psd)
        counts[kind] += 1
    return counts


def run(path):
    if not os.path.isfile(path):
        raise ResistorError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise ResistorError(f"{path} can't be read: {error}")
    counts = mend(layout)
    # a layout with no resistor is left exactly as it was
    if any(counts.values()):
        layout.write(path)
    return counts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv[1:])
    for path in args.gds:
        try:
            counts = run(path)
        except ResistorError as error:
            print(f"resistor_layers failed: {error}", file=sys.stderr)
            return 1
        print(f"{path}: EXTBlock on {counts['rppd']} rppd and {counts['rhigh']} rhigh cells, nSD on the rhigh")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
