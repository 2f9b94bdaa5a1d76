#!/usr/bin/env python3
"""Butterfly test cases"""
from pathlib import Path

import numpy as np

RAIL = 1.2
STEP = 0.002
# slope of the logistic test inverter (V); steep, but with finite gain
SLOPE = 0.0005
HEADER = " v-sweep           q                 qb               "


def inverter(vin, threshold):
    exponent = np.clip((vin - threshold) / SLOPE, -50.0, 50.0)
    return RAIL / (1.0 + np.exp(exponent))


def rows(sweep, q, qb):
    return [HEADER] + [f" {s:e} {a:e} {b:e} " for s, a, b in zip(sweep, q, qb)]


def forward(threshold):
    """Q swept, QB from an inverter switching at threshold"""
    sweep = np.round(np.arange(0.0, RAIL + STEP / 2, STEP), 6)
    return rows(sweep, sweep, inverter(sweep, threshold))


def reverse(threshold):
    """QB swept, Q from an inverter switching at threshold"""
    sweep = np.round(np.arange(0.0, RAIL + STEP / 2, STEP), 6)
    return rows(sweep, inverter(sweep, threshold), sweep)


def write(folder, name, lines):
    path = Path(__file__).parent / folder / name
    path.parent.mkdir(exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))
    print(f"wrote {path}")


def main():
    # ideal squares: Q-high lobe min(RAIL - forward, reverse), Q-low lobe min(forward, RAIL - reverse)
    low = {"forward": forward(0.501), "reverse": reverse(0.601)}
    high = {"forward": forward(0.701), "reverse": reverse(0.601)}
    for name in ("forward", "reverse"):
        write("butterfly_low_lobe_smaller", f"butterfly_{name}.txt", low[name])
        write("butterfly_high_lobe_smaller", f"butterfly_{name}.txt", high[name])

    write("butterfly_missing_reverse", "butterfly_forward.txt", low["forward"])

    write("butterfly_empty_forward", "butterfly_forward.txt", [])
    write("butterfly_empty_forward", "butterfly_reverse.txt", low["reverse"])

    # damage one number in the middle of the forward curve
    garbled = list(low["forward"])
    garbled[300] = garbled[300][:14] + "5.90.60Z000e+00"
    write("butterfly_garbled_row", "butterfly_forward.txt", garbled)
    write("butterfly_garbled_row", "butterfly_reverse.txt", low["reverse"])

    # each curve in the other's file
    write("butterfly_swapped_files", "butterfly_forward.txt", low["reverse"])
    write("butterfly_swapped_files", "butterfly_reverse.txt", low["forward"])


if __name__ == "__main__":
    main()
