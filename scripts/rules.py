#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS with the klayout module."""

import argparse
import math
import os
import sys

import klayout.db as db

# KIT LAYERS
# GDS numbers from the kit's KLayout layer map and the layer list of its rule deck
ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b
# SG13G2 layout rules, section 7.2, LU.b: any portion of N+Activ inside PWell lies within
# 20 um of a pSD-PWell tie
LUB_DISTANCE = 20.0
CIRCLE_POINTS = 256        # the inscribed polygon falls short of a true circle by 1.5 nm at 20 um
WORST_STEP = 0.005         # bisection stops at 5 nm

# WIDE METAL
# SG13G2 layout rules, sections 5.16, 5.17 and 5.25: (rule, layer, space, wider than, run above)
WIDE_RULES = [
    ("m1_e", METAL1, 0.22, 0.3, 1.0),
    ("m1_f", METAL1, 0.6, 10.0, 10.0),
    ("m2_e", METAL2, 0.24, 0.39, 1.0),
    ("m2_f", METAL2, 0.6, 10.0, 10.0),
    ("m3_e", METAL3, 0.24, 0.39, 1.0),
    ("m3_f", METAL3, 0.6, 10.0, 10.0),
    ("m4_e", METAL4, 0.24, 0.39, 1.0),
    ("m4_f", METAL4, 0.6, 10.0, 10.0),
    ("m5_e", METAL5, 0.24, 0.39, 1.0),
    ("m5_f", METAL5, 0.6, 10.0, 10.0),
    ("tm2_br", TOPMETAL2, 5.0, 5.0, 50.0),
]
MARGIN_WINDOW = 0.5        # neighbours this far beyond their limit still count for the worst margin


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path} can't be read: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# LU.B
def substrate(layout, cell):
    """N+ areas and substrate ties as the kit's deck derives them (nact_fet and ptap)."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = (db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK)
             - region(layout, cell, NWELL) - digisub_gap)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def circle(layout, microns):
    radius = microns / layout.dbu
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(layout, areas, ties, microns):
    reach = ties.minkowski_sum(circle(layout, microns)) + ties
    reach.merge()
    left = areas - reach
    left.merge()
    return left


def worst_distance(layout, areas, ties):
    """Largest distance from any point of an N+ area to its nearest tie, by bisection."""
    low, high = 0.0, LUB_DISTANCE
    while not uncovered(layout, areas, ties, high).is_empty():
        low, high = high, 2 * high
    if uncovered(layout, areas, ties, 0.0).is_empty():
        return 0.0
    while high - low > WORST_STEP:
        middle = 0.5 * (low + high)
        if uncovered(layout, areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    areas, ties = substrate(layout, cell)
    result = {"lub_n_areas": areas.count(), "lub_ties": ties.count()}
    if areas.is_empty():
        result["lub_violations"] = 0
        return result
    if ties.is_empty():
        result["lub_violations"] = areas.count()
        return result
    result["lub_violations"] = uncovered(layout, areas, ties, LUB_DISTANCE).count()
    result["lub_worst_um"] = worst_distance(layout, areas, ties)
    return result


# WIDE METAL
def spacing_pairs(layout, metal, space, width, run):
    """Edge pairs closer than space between any metal and the parts of lines wider than width,
    facing each other over a run above run."""
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    return metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Euclidian, None,
                                  to_dbu(layout, run) + 1, None, False)


def wide_metal(layout, cell):
    result = {}
    total = 0
    margins = []
    for name, layer, space, width, run in WIDE_RULES:
        metal = region(layout, cell, layer)
        if layer == TOPMETAL2:
            metal = metal - region(layout, cell, IND)
        pairs = spacing_pairs(layout, metal, space, width, run)
        result[f"{name}_violations"] = pairs.count()
        total += pairs.count()
        near = spacing_pairs(layout, metal, space + MARGIN_WINDOW, width, run)
        margins += [pair.distance() * layout.dbu - space for pair in near.each()]
    result["wide_metal_violations"] = total
    if margins:
        result["wide_metal_worst_margin_um"] = min(margins)
    return result


# NETLIST CROSS-CHECK
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def netlist_devices(path):
    """MOS gates and MIM units in a SPICE netlist, counting m= and ng=."""
    if not os.path.isfile(path):
        raise LayoutError(f"no netlist at {path}")
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    mos = mim = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0].upper() in "XMC":
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            copies = int(float(parameters.get("m", "1")))
            fingers = int(float(parameters.get("ng", "1")))
        except ValueError:
            raise LayoutError(f"{path}: unreadable m or ng in: {line.strip()}")
        if any(model in fields for model in MOS_MODELS):
            mos += copies * fingers
        elif "cap_cmim" in fields:
            mim += copies
    if mos + mim == 0:
        raise LayoutError(f"{path} holds no MOS and no cap_cmim")
    return mos, mim


def layout_devices(layout, cell):
    gates = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    return gates.count(), region(layout, cell, MIM).count()


def measure(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    result = {}
    if netlist:
        # the layout measured must be the one whose extraction is simulated
        drawn = layout_devices(layout, cell)
        listed = netlist_devices(netlist)
        if drawn != listed:
            raise LayoutError(f"{path} has {drawn[0]} gates and {drawn[1]} MIM units, "
                              f"{netlist} has {listed[0]} and {listed[1]}")
        result["gates"], result["mim_units"] = drawn
    result.update(latchup(layout, cell))
    result.update(wide_metal(layout, cell))
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose devices the layout must hold (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv[1:])
    try:
        result = measure(args.gds, args.cell, args.netlist)
    except LayoutError as error:
        print(f"rules failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
