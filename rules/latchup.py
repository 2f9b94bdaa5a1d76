#!/usr/bin/env python3
# LU.b substrate tie distance
import argparse
import math
import sys

import klayout.db as db

from layout_file import InputError, box_text, flat_region, read_top, to_dbu

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT_UM = 20.0

# The halo polygon has its vertices on the circle, so its edges fall up to
# 1.5 nm inside it at 20 um. A point that close to the limit is flagged.
CIRCLE_POINTS = 256


def halo(ties, radius):
    if radius <= 0:
        return ties.dup()
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return ties.minkowski_sum(circle)


def farthest(area, ties):
    box = area.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (area - halo(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def main():
    parser = argparse.ArgumentParser(description="Check LU.b on a flattened GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        layout, cell = read_top(arguments.gds, arguments.top)
        unit = layout.dbu
        limit = to_dbu(layout, LIMIT_UM, "LU.b limit")

        # flatten the layers
        layers = {name: flat_region(layout, cell, layer) for name, layer in [
            ("activ", ACTIV), ("cont", CONT), ("nsd_block", NSD_BLOCK), ("psd", PSD),
            ("nwell", NWELL), ("pwell_block", PWELL_BLOCK), ("digisub", DIGISUB)]}
        for name, region in layers.items():
            print(f"flattened {name}: {region.count()} polygons", flush=True)

        # DigiSub changes which substrate an area sits in, and is not modelled here
        if not layers["digisub"].is_empty():
            raise InputError("DigiSub (60/0) is drawn, and this check does not model it")

        # derive N+ areas and ties in the p-substrate
        substrate_wells = layers["nwell"] + layers["pwell_block"]
        nplus = (layers["activ"] - layers["psd"] - layers["nsd_block"] - substrate_wells).merged()
        pplus = (layers["activ"] & layers["psd"]) - substrate_wells
        ties = pplus.merged().overlapping(layers["cont"])
        uncontacted = pplus.merged().count() - ties.count()
        if nplus.is_empty():
            raise InputError(f"cell {arguments.top} has no N+ Activ outside NWell")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"N+ areas outside NWell: {nplus.count()}", flush=True)
    print(f"contacted substrate ties: {ties.count()}", flush=True)
    if uncontacted:
        print(f"P+ Activ areas without Cont, not counted as ties: {uncontacted}", flush=True)

    # flag every area when the cell has no tie
    if ties.is_empty():
        for polygon in nplus.each():
            print(f"LU.b violation: N+ Activ {ACTIV[0]}/{ACTIV[1]} at {box_text(layout, polygon.bbox())}, "
                  f"no substrate tie in the cell")
        print(f"lub_nplus_areas = {nplus.count()}")
        print("lub_ties = 0")
        print(f"lub_violations = {nplus.count()}")
        return 1

    # list every area with a part beyond the limit
    print(f"sizing ties by {LIMIT_UM} um", flush=True)
    beyond = nplus - halo(ties, limit)
    violations = 0
    for polygon in nplus.each():
        area = db.Region(polygon)
        if (area & beyond).is_empty():
            continue
        violations += 1
        distance = farthest(area, ties) * unit
        print(f"LU.b violation: N+ Activ {ACTIV[0]}/{ACTIV[1]} at {box_text(layout, polygon.bbox())}, "
              f"{distance:.3f} um from the nearest tie")

    # find the largest distance over all areas
    print("searching the largest distance to a tie", flush=True)
    worst = farthest(nplus, ties) * unit

    print(f"lub_nplus_areas = {nplus.count()}")
    print(f"lub_ties = {ties.count()}")
    print(f"lub_violations = {violations}")
    print(f"lub_worst_um = {worst:.3f}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
