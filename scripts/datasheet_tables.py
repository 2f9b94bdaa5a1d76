#!/usr/bin/env python3
"""Results table of the datasheet"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
WHERE = re.compile(
    r"^(?P<corner>[a-z][a-z0-9_]*)"
    r"(?P<at>(?: [a-z][a-z0-9_]*=-?[0-9.]+)*)"
    r"(?:(?P<sample> sample (?P<number>[0-9]+))"
    r"|(?P<statistic>, (?P<name>[a-z0-9/]+) of (?P<count>[0-9]+) samples))?$"
)


class TableError(Exception):
    pass


def read_config(path, locked=False):
    """Rows and benches of a configuration, each row marked if it comes from an included file"""
    if not path.is_file():
        raise TableError(f"missing configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    rows, benches = [], {}

    # Paths in a configuration are relative to the project root, one level above it
    include = config.get("include")
    if include:
        rows, benches = read_config(path.parent.parent / include, locked=True)
    rows = rows + [dict(spec, locked=locked) for spec in config.get("spec", [])]
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    return rows, benches


def read_pending(path):
    if not path.is_file():
        raise TableError(f"missing pending list {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def read_values(out):
    """Lines of values.csv grouped by row, each with its parsed place"""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"missing {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
            row, where, value, unit, netlist = line
            if not value.strip():
                raise TableError(f"{path}:{number}: row {row} has no value")
            try:
                figure = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: row {row} value {value!r} is not a number") from None
            match = WHERE.match(where)
            if not match:
                raise TableError(f"{path}:{number}: cannot read the place {where!r}")
            # "configured": the configuration's own netlists, extractions included
            if netlist not in ("schematic", "layout", "configured"):
                raise TableError(f"{path}:{number}: netlist {netlist!r} is not schematic, layout or configured")
            values.setdefault(row, []).append(
                {"match": match, "value": figure, "unit": unit, "netlist": netlist}
            )
    return values


def margin(value, spec):
    """Distance inside the limit, negative when the limit is missed"""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise TableError(f"row {spec['name']} has neither min nor max")
    return min(sides)


def worst(values, spec):
    return min(values, key=lambda value: margin(value, spec))


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {number(spec['min'])}{unit}"
    return f"at most {number(spec['max'])}{unit}"


def place_text(corner, at):
    words = [corner]
    pairs = dict(item.split("=") for item in at.split())
    if "vdd" in pairs:
        words.append(f"VDDP {pairs.pop('vdd')} V")
    if "vdda" in pairs:
        words.append(f"VDDA {pairs.pop('vdda')} V")
    if "temp" in pairs:
        words.append(f"{pairs.pop('temp')} C")
    words += [f"{key} {value}" for key, value in pairs.items()]
    return ", ".join(words)


def extracted_cells(out, bench):
    """Cells that a bench's first run folder simulates from an extraction"""
    folders = sorted((out / "spec" / bench).glob("*/run.sp"))
    if not folders:
        raise TableError(f"no run folder of bench {bench} under {out / 'spec'}")
    folder = folders[0].parent
    cells_file = folder / "cells.spice"
    if not cells_file.is_file():
        raise TableError(f"missing {cells_file}")
    extracted = set(re.findall(r"^\* (\S+), extracted by", cells_file.read_text(), re.M))
    used = set()
    for line in (folder / "run.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in extracted:
            used.add(words[-1])
    return used


# short names of the drawn blocks in the netlist column
DRAWN_NAMES = {"wl_driver_column": "column", "bit_array": "array", "bitcell": "cell"}


def source_text(spec, benches, out, lines, config_name):
    bench = spec["figure"].split(".")[0]
    if bench not in benches:
        raise TableError(f"row {spec['name']}: bench {bench} is not in the configuration")
    if "command" in benches[bench]:
        return "yield model"
    if any(line["netlist"] == "layout" for line in lines):
        return "extracted " + DRAWN_NAMES.get(config_name, config_name)
    used = extracted_cells(out, bench)
    if used:
        return "schematic, extracted " + ", ".join(DRAWN_NAMES.get(cell, cell) for cell in sorted(used))
    return "schematic"


def corner_key(text):
    corner = text.split(",")[0]
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


def row_lines(spec, benches, out, values, pending, config_name):
    """One table line per corner and supply point of a row"""
    name = spec["name"]
    lines = values.get(name, [])
    bench = spec["figure"].split(".")[0]
    stretch = " (stretch)" if spec.get("stretch") else ""
    if not lines:
        if f"{config_name}:spec:{name}" not in pending:
            raise TableError(f"row {name} has no value in {out} and is not pending")
        return [[name, "", limit_text(spec), "not yet measured", "", "open, no figure yet" + stretch, bench]]
    source = source_text(spec, benches, out, lines, config_name)
    groups = {}
    for line in lines:
        match = line["match"]
        key = place_text(match["corner"], match["at"].strip())
        groups.setdefault(key, []).append(line)
    table = []
    for place in sorted(groups, key=corner_key):
        group = groups[place]
        chosen = worst([line["value"] for line in group], spec)
        unit = group[0]["unit"]
        match = group[0]["match"]
        if match["number"]:
            place += f", worst of {len(group)} samples"
        elif match["statistic"]:
            statistic = match["name"].replace("3sigma", "3 sigma")
            place += f", {statistic} of {match['count']} samples"
        vdd, vdda = re.search(r"vdd=([0-9.]+)", match["at"]), re.search(r"vdda=([0-9.]+)", match["at"])
        if vdd and vdda and float(vdd[1]) > float(vdda[1]):
            place += f", run at VDDA {vdd[1]} V"
        status = "met" if margin(chosen, spec) >= 0 else "missed"
        figure = number(chosen) + (f" {unit}" if unit else "")
        table.append([name, place, limit_text(spec), figure, source, status + stretch, bench])
    return table


def rst_table(title, lines):
    header = ["Row", "Corner and conditions", "Limit", "Figure", "Netlist", "Status", "Bench"]
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 14 26 12 10 14 10 14", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def build(args):
    pending = read_pending(args.pending)
    macro_rows, macro_benches = read_config(args.config)
    column_rows, column_benches = read_config(args.column_config)
    macro_values = read_values(args.macro)
    column_values = read_values(args.column)

    known = {spec["name"] for spec in macro_rows}
    for row in macro_values:
        if row not in known:
            raise TableError(f"row {row} of {args.macro} is not in {args.config}")
    known_column = {spec["name"] for spec in column_rows}
    for row in column_values:
        if row not in known_column:
            raise TableError(f"row {row} of {args.column} is not in {args.column_config}")

    specification, project = [], []
    for spec in macro_rows:
        lines = row_lines(spec, macro_benches, args.macro, macro_values, pending, args.config.stem)
        (specification if spec["locked"] else project).extend(lines)
    column = []
    for spec in column_rows:
        column.extend(row_lines(spec, column_benches, args.column, column_values, pending,
                                args.column_config.stem))
    drawn = []
    for config_path, out in args.drawn:
        config_path, out = Path(config_path), Path(out)
        rows, benches = read_config(config_path)
        values = read_values(out)
        known_drawn = {spec["name"] for spec in rows}
        for row in values:
            if row not in known_drawn:
                raise TableError(f"row {row} of {out} is not in {config_path}")
        lines = []
        for spec in rows:
            lines.extend(row_lines(spec, benches, out, values, pending, config_path.stem))
        title = "Drawn " + {"bitcell": "bitcell", "bit_array": "array"}.get(config_path.stem, config_path.stem)
        drawn.append(rst_table(title, lines))

    parts = [
        ".. Generated by scripts/datasheet_tables.py. Do not edit, run make datasheet.",
        "",
        f"This table is generated by ``scripts/datasheet_tables.py`` from the {args.run}.",
        "",
        rst_table("Specification rows, macro", specification),
        rst_table("Project rows, macro", project),
        rst_table("Drawn driver column", column),
    ] + drawn
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("macro", type=Path, help="signoff out folder of the macro")
    parser.add_argument("column", type=Path, help="signoff out folder of the driver column")
    parser.add_argument("--run", required=True, help="words naming the run, as in 'CI run on c366533'")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "results_table.rst")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "sokwl.toml")
    parser.add_argument("--column-config", type=Path, default=ROOT / "signoff" / "wl_driver_column.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--drawn", nargs=2, action="append", default=[], metavar=("CONFIG", "OUT"),
                        help="another drawn block's configuration and signoff out folder, one table each")
    args = parser.parse_args()

    print(f"reading {args.macro} and {args.column}")
    try:
        text = build(args)
    except (TableError, KeyError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
