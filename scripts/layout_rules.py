#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py   latch-up reach and wide-metal spacing
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# SG13G2 layers (layer, datatype)
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
IND         = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

METALS_2_5 = (METAL2, METAL3, METAL4, METAL5)

# ---------------------------------------------------------------------------
# Rule values (um)
# ---------------------------------------------------------------------------

LU_B_REACH = 20.0

# name, layers, line wider than, parallel run above, minimum space, not wide under
SPACING_RULES = (
    ("metal1_wide_space_violations",    (METAL1,),              0.30,  1.0, 0.22, None),
    ("metal2_5_wide_space_violations",  METALS_2_5,             0.39,  1.0, 0.24, None),
    ("metal1_5_10um_space_violations",  (METAL1, *METALS_2_5), 10.00, 10.0, 0.60, None),
    ("topmetal2_wide_space_violations", (TOPMETAL2,),           5.00, 50.0, 5.00, IND),
)

LAYERS_READ = (ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, IND, METAL1, *METALS_2_5, TOPMETAL2)

# exit codes
VIOLATIONS   = 1
NOT_MEASURED = 2


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout input
# ---------------------------------------------------------------------------

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {str(error).splitlines()[0]}")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: several top cells ({names}), name one with --top")
    return layout, tops[0]


def read_layers(layout, cell):
    regions = {}
    for layer in LAYERS_READ:
        index = layout.find_layer(*layer)
        regions[layer] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {cell.name} has no shapes on any layer the rules read")
    return regions


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def disc(radius, points=64):
    # Truncating keeps every vertex inside the circle, so the reach errs
    # short by at most 24 nm at 20 um rather than long.
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / points)),
                                int(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def lu_b_violations(regions, dbu):
    wells = regions[NWELL] + regions[PWELL_BLOCK]
    nplus = regions[ACTIV] - regions[PSD] - regions[NSD_BLOCK] - wells
    ties  = (regions[ACTIV] & regions[PSD]) - wells

    # An area counts when any part of it is out of reach, as LU.b is worded.
    # The kit's deck flags only areas wholly out of reach.
    reach = ties.minkowski_sum(disc(LU_B_REACH / dbu))
    return nplus.interacting(nplus - reach).count()


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def wide_space_violations(metal, excluded, wider, run, space, dbu):
    half = round(wider / 2 / dbu)
    wide = (metal - excluded).sized(-half).sized(half)

    # Shielding is off because the wide line's own edges would otherwise hide
    # a second wide line across the gap, which is how the kit's deck misses it.
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)

    # two wide lines report the gap once from each side
    return pairs.polygons().merged().count()


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(path, top_name=None):
    layout, cell = load(path, top_name)
    regions = read_layers(layout, cell)
    dbu = layout.dbu

    counts = {"lu_b_violations": lu_b_violations(regions, dbu)}
    for name, layers, wider, run, space, excluded in SPACING_RULES:
        excluded_region = regions[excluded] if excluded else db.Region()
        counts[name] = sum(wide_space_violations(regions[layer], excluded_region, wider, run, space, dbu)
                           for layer in layers)
    return counts


def main(argv):
    parser = argparse.ArgumentParser(prog="layout_rules.py")
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv[1:])

    try:
        counts = measure(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return NOT_MEASURED

    for name, count in counts.items():
        print(f"{name} = {count}")
    return VIOLATIONS if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
