#!/usr/bin/env python3
# Wide-metal spacing
import argparse
import sys

import klayout.db as db

from layout_file import InputError, box_text, flat_region, read_top, to_dbu

# rule, layer name, layer, width above, run above, space (um)
RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]
IND = (27, 0)


class MetalIndex:
    def __init__(self, layout, metal):
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.cell = self.layout.create_cell("metal")
        self.layer = self.layout.layer()
        self.cell.shapes(self.layer).insert(metal)

    def boxes(self, probe):
        found = db.Region()
        for shape in self.cell.shapes(self.layer).each_overlapping(probe):
            found.insert(shape.polygon)
        found &= db.Region(probe)
        for polygon in found.each():
            for piece in polygon.decompose_trapezoids():
                yield piece.bbox()


def frame(edge, depth):
    # Hull and hole edges keep the metal on their right, so the space lies to the left.
    if edge.dy() == 0:
        outward = 1 if edge.dx() > 0 else -1
        low, high = sorted((edge.p1.x, edge.p2.x))
        base = edge.p1.y
        probe = db.Box(low, base, high, base + outward * depth)
        return "x", base, outward, low, high, probe
    outward = -1 if edge.dy() > 0 else 1
    low, high = sorted((edge.p1.y, edge.p2.y))
    base = edge.p1.x
    probe = db.Box(base, low, base + outward * depth, high)
    return "y", base, outward, low, high, probe


def profile(edge, index, depth):
    axis, base, outward, low, high, probe = frame(edge, depth)

    # project metal in front of the edge onto it
    spans = []
    for box in index.boxes(probe):
        if axis == "x":
            start, end = box.left, box.right
            gap = box.bottom - base if outward > 0 else base - box.top
        else:
            start, end = box.bottom, box.top
            gap = box.left - base if outward > 0 else base - box.right
        start, end = max(start, low), min(end, high)
        if end > start:
            spans.append((start, end, gap))

    # find the nearest metal along the edge
    cuts = sorted({low, high} | {value for span in spans for value in span[:2]})
    steps = []
    for start, end in zip(cuts, cuts[1:]):
        gaps = [gap for first, last, gap in spans if first <= start and last >= end]
        steps.append((start, end, min(gaps) if gaps else None, base))
    return axis, outward, steps


def sides(polygon, jog):
    """Edges that face one way, joined across steps shorter than jog"""
    found = []
    for contour in range(polygon.holes() + 1):
        edges = list(polygon.each_edge(contour))
        count = len(edges)

        # An edge continues through a short perpendicular step into the next
        # edge facing the same way, as where a line is drawn in stepped pieces.
        def joins(k):
            step, following = edges[(k + 1) % count], edges[(k + 2) % count]
            same_way = (edges[k].dx() * following.dx() > 0) or (edges[k].dy() * following.dy() > 0)
            return same_way and step.length() < jog

        starts = [k for k in range(count) if not joins((k - 2) % count)]
        for start in starts:
            chain, k = [edges[start]], start
            while joins(k) and len(chain) < count:
                k = (k + 2) % count
                chain.append(edges[k])
            found.append(chain)
    return found


def side_profile(chain, index, depth):
    steps = []
    for edge in chain:
        axis, outward, edge_steps = profile(edge, index, depth)
        steps += edge_steps
    steps.sort(key=lambda step: step[0])
    return axis, outward, steps


def stretches(steps, accept):
    found, current = [], []
    for step in steps:
        gap = step[2]
        if gap is not None and gap > 0 and accept(gap):
            current.append(step)
        elif current:
            found.append(current)
            current = []
    if current:
        found.append(current)
    return found


def extent(stretch):
    return stretch[-1][1] - stretch[0][0], max(step[2] for step in stretch)


def bottleneck(steps, run):
    for threshold in sorted({step[2] for step in steps if step[2]}):
        if any(extent(stretch)[0] > run for stretch in stretches(steps, lambda gap: gap <= threshold)):
            return threshold
    return None


def check_rule(layout, rule, metal, index, ind):
    name, layer_name, layer, width_um, run_um, space_um = rule
    half = to_dbu(layout, width_um / 2, f"{name} half width")
    run = to_dbu(layout, run_um, f"{name} run")
    space = to_dbu(layout, space_um, f"{name} space")
    unit = layout.dbu

    # keep the parts of lines wider than the rule width
    source = metal - ind if layer_name == "TopMetal2" else metal
    wide = source.sized(-half).sized(half)
    chains = [chain for polygon in wide.each() for chain in sides(polygon, space)]
    print(f"{name}: {layer_name} {layer[0]}/{layer[1]}, {wide.count()} wide parts, {len(chains)} sides", flush=True)

    # measure the space in front of every side of a wide part
    margin, spots = None, []
    for chain in chains:
        axis, outward, steps = side_profile(chain, index, 2 * space)
        tightest = bottleneck(steps, run)
        if tightest is not None and (margin is None or tightest - space < margin):
            margin = tightest - space
        for stretch in stretches(steps, lambda gap: gap < space):
            length, gap = extent(stretch)
            if length <= run:
                continue
            box = db.Box()
            for start, end, step_gap, base in stretch:
                if axis == "x":
                    box += db.Box(start, base, end, base + outward * step_gap)
                else:
                    box += db.Box(base, start, base + outward * step_gap, end)
            spots.append((box, gap, length))

    # merge the spots seen from both sides of one space
    merged = db.Region()
    for box, _, _ in spots:
        merged.insert(box)
    merged.merge()
    for polygon in merged.each():
        inside = [(gap, length) for box, gap, length in spots if polygon.bbox().contains(box.center())]
        gap = min(gap for gap, _ in inside) * unit
        length = max(length for _, length in inside) * unit
        print(f"{name} violation: {layer_name} {layer[0]}/{layer[1]} space {gap:.3f} um (at least {space_um}) "
              f"beside a line wider than {width_um} um over a run of {length:.3f} um "
              f"at {box_text(layout, polygon.bbox())}")
    return wide.count(), merged.count(), None if margin is None else margin * unit


def main():
    parser = argparse.ArgumentParser(description="Check wide-metal spacing on a flattened GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        layout, cell = read_top(arguments.gds, arguments.top)

        # flatten the metal layers
        metals, indexes = {}, {}
        for _, layer_name, layer, *_ in RULES:
            if layer_name in metals:
                continue
            metals[layer_name] = flat_region(layout, cell, layer)
            print(f"flattened {layer_name}: {metals[layer_name].count()} polygons", flush=True)
            if not metals[layer_name].non_rectilinear().is_empty():
                raise InputError(f"{layer_name} has non-rectilinear shapes, which this check does not measure")
        if all(metal.is_empty() for metal in metals.values()):
            raise InputError(f"cell {arguments.top} has no Metal1 to Metal5 or TopMetal2")
        ind = flat_region(layout, cell, IND)

        # check each rule on its layer
        total, margins = 0, []
        for rule in RULES:
            name, layer_name = rule[0], rule[1]
            label = name.lower().replace(".", "_")
            metal = metals[layer_name]
            if metal.is_empty():
                print(f"{name}: no {layer_name} in the cell")
                continue
            if layer_name not in indexes:
                indexes[layer_name] = MetalIndex(layout, metal)
            parts, violations, margin = check_rule(layout, rule, metal, indexes[layer_name], ind)
            total += violations
            print(f"{label}_wide_parts = {parts}")
            print(f"{label}_violations = {violations}")
            if margin is None:
                print(f"{name}: no run beside a wide line within twice the space")
            else:
                print(f"{label}_margin_um = {margin:.3f}")
                margins.append(margin)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"wide_metal_violations = {total}")
    if margins:
        print(f"wide_metal_margin_um = {min(margins):.3f}")
    else:
        print("no run beside a wide line on any layer")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
