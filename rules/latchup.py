#!/usr/bin/env python3
# LU.b substrate tie distance and LU.d1 tie reach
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
REACH_UM = 6.0

# A tie reaches through its own Activ in steps shorter than the Activ space
# (0.21 um), so the reach never crosses a gap. Take the steps on a grid ten
# times finer with polygons inside their circles, because on the layout grid
# the rounding made the front ragged and up to 30 nm short. The reach is then
# exact along a straight strip and at most 3 nm short off its axis. Where the
# Activ turns, a step can cut the inner corner, so the reach can run up to
# 0.04 um (0.41 of a step) too far for each inner corner that it rounds.
REACH_STEP_UM = 0.1
REACH_STEP_POINTS = 64
REACH_SCALE = 10


def reach(pplus, cont, step, steps):
    finer = db.ICplxTrans(REACH_SCALE)
    area = pplus.transformed(finer)
    radius = step * REACH_SCALE
    disk = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / REACH_STEP_POINTS)),
                                int(radius * math.sin(2 * math.pi * k / REACH_STEP_POINTS)))
                       for k in range(REACH_STEP_POINTS)])
    reached = area & cont.transformed(finer)
    for _ in range(steps):
        reached = reached.minkowski_sum(disk) & area
    return reached.merged().transformed(db.ICplxTrans(1.0 / REACH_SCALE)) & pplus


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
    parser = argparse.ArgumentParser(description="Check LU.b and LU.d1 on a flattened GDS cell.")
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

        # derive N+ areas and P+ areas in the p-substrate
        substrate_wells = layers["nwell"] + layers["pwell_block"]
        nplus = (layers["activ"] - layers["psd"] - layers["nsd_block"] - substrate_wells).merged()
        pplus = ((layers["activ"] & layers["psd"]) - substrate_wells).merged()
        contacted = pplus.overlapping(layers["cont"])
        uncontacted = pplus.count() - contacted.count()
        if nplus.is_empty():
            raise InputError(f"cell {arguments.top} has no N+ Activ outside NWell")
        step = to_dbu(layout, REACH_STEP_UM, "tie reach step")
        steps = round(REACH_UM / REACH_STEP_UM)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"N+ areas outside NWell: {nplus.count()}", flush=True)
    print(f"contacted P+ areas: {contacted.count()}", flush=True)
    if uncontacted:
        print(f"P+ Activ areas without Cont, not counted as ties: {uncontacted}", flush=True)

    # keep the tie Activ within reach of a contact
    print(f"growing contacts by {REACH_UM} um inside their Activ", flush=True)
    ties = reach(contacted, layers["cont"], step, steps)
    far = (contacted - ties).merged()
    for polygon in far.each():
        print(f"LU.d1 violation: tie Activ {ACTIV[0]}/{ACTIV[1]} at {box_text(layout, polygon.bbox())}, "
              f"more than {REACH_UM} um from a contact")
    print(f"lud1_violations = {far.count()}")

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
    print(f"lub_ties = {contacted.count()}")
    print(f"lub_violations = {violations}")
    print(f"lub_worst_um = {worst:.3f}")
    return 1 if violations or not far.is_empty() else 0


if __name__ == "__main__":
    sys.exit(main())
