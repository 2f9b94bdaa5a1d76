#!/usr/bin/env python3
"""Read static noise margin from butterfly curves"""
import os
import sys

import numpy as np

FILES = {"forward": "butterfly_forward.txt", "reverse": "butterfly_reverse.txt"}
DRIVEN = {"forward": "q", "reverse": "qb"}
MIN_POINTS = 20


class CurveError(Exception):
    pass


def read_curve(path, driven):
    """Return (q, qb) from a wrdata file whose header names q and qb."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if "q" not in header or "qb" not in header:
        raise CurveError(f"{path}: header names no q and qb columns")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]], dtype=float)
    except ValueError as error:
        raise CurveError(f"{path}: not a number ({error})") from None
    if table.ndim != 2 or table.shape[0] < MIN_POINTS or table.shape[1] != len(header):
        raise CurveError(f"{path}: {len(lines) - 1} rows, expected at least {MIN_POINTS} of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: values that are not finite")
    q = table[:, header.index("q")]
    qb = table[:, header.index("qb")]

    # reject a file whose driven node is not a rising sweep, such as the other half's curve
    sweep = q if driven == "q" else qb
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path}: {driven} is not a rising sweep")
    return q, qb


def rotate(q, qb):
    """Coordinates turned by 45 degrees: u along the anti-diagonal, v along the diagonal."""
    u = (q - qb) / np.sqrt(2.0)
    v = (q + qb) / np.sqrt(2.0)
    order = np.argsort(u)
    return u[order], v[order]


def lobes(forward, reverse, points=4001):
    """Largest squares (V) in the lobe that holds Q high and in the one that holds Q low."""
    u_forward, v_forward = rotate(*forward)
    u_reverse, v_reverse = rotate(*reverse)
    low = max(u_forward[0], u_reverse[0])
    high = min(u_forward[-1], u_reverse[-1])
    if high <= low:
        raise CurveError("the two curves share no range")
    u = np.linspace(low, high, points)
    gap = np.interp(u, u_reverse, v_reverse) - np.interp(u, u_forward, v_forward)

    # take each lobe's widest gap along the diagonal, which is the square's diagonal
    one = gap.max() / np.sqrt(2.0)
    zero = (-gap).max() / np.sqrt(2.0)
    return one, zero


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("butterfly: no run folder (give it as an argument or in SIGNOFF_DIR)")
    print(f"butterfly: reading curves in {folder}", flush=True)
    try:
        curves = {key: read_curve(os.path.join(folder, name), DRIVEN[key]) for key, name in FILES.items()}
        one, zero = lobes(curves["forward"], curves["reverse"])
    except CurveError as error:
        sys.exit(f"butterfly: {error}")
    for key, (q, qb) in curves.items():
        print(f"butterfly: {key} curve has {len(q)} points", flush=True)

    print(f"snm_one_mv = {one * 1e3:.2f}")
    print(f"snm_zero_mv = {zero * 1e3:.2f}")
    print(f"snm_mv = {min(one, zero) * 1e3:.2f}")


if __name__ == "__main__":
    main()
