#!/usr/bin/env python3
"""Plots of the datasheet"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import butterfly  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
GRID = re.compile(r"^(?P<corner>[a-z_]+)_vdd_(?P<vdd>[0-9.]+)_vdda_(?P<vdda>[0-9.]+)$")
ACCESS = re.compile(r"^access_ns = (?P<value>\S+)$", re.M)
SNM = re.compile(r"^snm_mv = (?P<value>\S+)$", re.M)


class PlotError(Exception):
    pass


def single_figure(log, pattern, name):
    """The one value that a log prints under a name"""
    if not log.is_file():
        raise PlotError(f"missing {log}")
    found = pattern.findall(log.read_text())
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} {name} lines, expected one")
    return float(found[0])


def read_access(spec):
    """Access time of every read_path grid point, by corner and VDDA"""
    folders = sorted((spec / "read_path").glob("*_vdd_*_vdda_*"))
    if not folders:
        raise PlotError(f"no read_path grid runs under {spec}")
    points = {}
    for folder in folders:
        match = GRID.match(folder.name)
        if not match or match["corner"] not in CORNERS:
            raise PlotError(f"cannot read the grid point of {folder.name}")
        access = single_figure(folder / "run.log", ACCESS, "access_ns")
        vdd, vdda = float(match["vdd"]), float(match["vdda"])
        points.setdefault((match["corner"], vdda), []).append((vdd, access))
    return points


def plot_access(points, run, output):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), sharey=True)
    for side, vdda in zip(axes, (1.08, 1.32)):
        for corner in CORNERS:
            # VDDP above VDDA is not a legal pair, and the bench runs it at VDDA = VDDP
            curve = sorted(point for point in points.get((corner, vdda), []) if point[0] <= vdda)
            if not curve:
                raise PlotError(f"no read_path points for {corner} at VDDA {vdda} V")
            side.plot([vdd for vdd, _ in curve], [access for _, access in curve], marker="o", label=corner)
        side.set_title(f"VDDA {vdda} V", fontsize=9)
        side.set_xlabel("VDDP (V)")
        side.grid(True, alpha=0.3)
    axes[0].set_ylabel("clock to Q (ns)")
    axes[0].set_ylim(bottom=0)
    axes[1].legend(fontsize=7)
    figure.suptitle(f"read access, read_path, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_butterfly(folder, run, output):
    snm = single_figure(folder / "post.log", SNM, "snm_mv")
    try:
        forward = butterfly.read_curve(str(folder / butterfly.FILES["forward"]), "q")
        reverse = butterfly.read_curve(str(folder / butterfly.FILES["reverse"]), "qb")
    except butterfly.CurveError as error:
        raise PlotError(str(error)) from None

    figure, axes = plt.subplots(figsize=(3.6, 3.6))
    axes.plot(forward[0], forward[1], label="QB against Q")
    axes.plot(reverse[0], reverse[1], label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"read SNM {snm:.1f} mV, {folder.name}", fontsize=8)
    figure.suptitle(f"read_snm, {run}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def read_failure(spec):
    """Model margin over the legal supply range, by corner"""
    curves = {}
    for corner in CORNERS:
        table = spec / "yield_model" / corner / "model" / "failure.csv"
        if not table.is_file():
            raise PlotError(f"missing {table}")
        lines = table.read_text().split()
        if not lines or lines[0] != "vddp,vdda,sigma,log10_failure":
            raise PlotError(f"{table}: unexpected header")
        rows = []
        for line in lines[1:]:
            try:
                rows.append(tuple(float(field) for field in line.split(",")))
            except ValueError:
                raise PlotError(f"{table}: cannot read {line!r}") from None
            if len(rows[-1]) != 4:
                raise PlotError(f"{table}: cannot read {line!r}")
        curves[corner] = rows
    return curves


def plot_failure(curves, run, output):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), sharey=True)
    for side, vdda in zip(axes, (1.08, 1.32)):
        for corner in CORNERS:
            curve = sorted((vddp, log10) for vddp, rail, _, log10 in curves[corner]
                           if abs(rail - vdda) < 1e-6)
            if not curve:
                raise PlotError(f"no model points for {corner} at VDDA {vdda} V")
            side.plot([vddp for vddp, _ in curve], [log10 for _, log10 in curve], label=corner)
        side.set_title(f"VDDA {vdda} V", fontsize=9)
        side.set_xlabel("VDDP (V)")
        side.grid(True, alpha=0.3)
    axes[0].set_ylabel("log10 read-failure probability per bit")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"yield model, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("macro", type=Path, help="signoff out folder of the macro")
    parser.add_argument("--run", required=True, help="words naming the run")
    parser.add_argument("--snm-run", default="ff_hot_vdda_1.08_sample_1", help="read_snm run folder to draw")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    spec = args.macro / "spec"

    try:
        print(f"reading read_path grid runs under {spec}")
        plot_access(read_access(spec), args.run, args.doc / "read_access.png")
        print(f"wrote {args.doc / 'read_access.png'}")

        print(f"reading butterfly curves of read_snm/{args.snm_run}")
        plot_butterfly(spec / "read_snm" / args.snm_run, args.run, args.doc / "read_snm_butterfly.png")
        print(f"wrote {args.doc / 'read_snm_butterfly.png'}")

        print(f"reading the yield model's failure tables under {spec}")
        plot_failure(read_failure(spec), args.run, args.doc / "read_failure.png")
        print(f"wrote {args.doc / 'read_failure.png'}")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
