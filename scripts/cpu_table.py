#!/usr/bin/env python3
"""Seconds of every bench at every corner of a signoff run"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def corner_of(run):
    matches = [name for name in CORNERS if run == name or run.startswith(name + "_")]
    if not matches:
        raise ValueError(f"run folder {run} names no corner")
    return max(matches, key=len)


def run_seconds(folder):
    """Time from the deck, or a command bench's command line, being written to the last line of its log"""
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        deck, log = folder / start, folder / end
        if deck.is_file() and log.is_file():
            return log.stat().st_mtime - deck.stat().st_mtime
    raise FileNotFoundError(f"{folder} lacks run.sp and run.log, or command.log.cmd and command.log")


def table(spec):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            key = (bench.name, corner_of(folder.name))
            seconds[key] += run_seconds(folder)
            runs[key] += 1
    if not seconds:
        raise FileNotFoundError(f"no runs under {spec}")
    return seconds, runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="for example build/signoff/sokwl/spec")
    args = parser.parse_args()
    try:
        seconds, runs = table(args.spec)
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")

    # one row a bench, one column a corner, runs in parentheses
    benches = sorted({bench for bench, _ in seconds})
    print("| bench | " + " | ".join(CORNERS) + " | total |")
    print("|---" * (len(CORNERS) + 2) + "|")
    totals = defaultdict(float)
    for bench in benches:
        cells, row = [], 0.0
        for corner in CORNERS:
            key = (bench, corner)
            if key in seconds:
                cells.append(f"{seconds[key]:,.0f} ({runs[key]})")
                row += seconds[key]
                totals[corner] += seconds[key]
            else:
                cells.append("")
        print(f"| {bench} | " + " | ".join(cells) + f" | {row:,.0f} |")
    grand = sum(totals.values())
    print("| total | " + " | ".join(f"{totals[corner]:,.0f}" for corner in CORNERS) + f" | {grand:,.0f} |")


if __name__ == "__main__":
    main()
