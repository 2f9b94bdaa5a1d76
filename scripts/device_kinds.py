#!/usr/bin/env python3
# Device kinds in the schematic netlists
import argparse
import pathlib
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
WIRE_PREFIX = "CW_"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlists(folders):
    netlists = {}
    for folder in folders:
        path = pathlib.Path(folder)
        if path.is_file():
            files = [path]
        elif path.is_dir():
            files = sorted(path.glob("*.spice"))
            if not files:
                raise FileNotFoundError(f"no .spice netlist in {path}")
        else:
            raise FileNotFoundError(f"no netlist or folder {path}")
        for file in files:
            netlists[str(file)] = logical_lines(file.read_text())
    return netlists


def instance_model(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise ValueError(f"instance without a subcircuit: {' '.join(tokens)}")
    return names[-1]


def foreign_elements(netlists):
    defined = set()
    for lines in netlists.values():
        for line in lines:
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                defined.add(tokens[1].lower())

    found = []
    for file, lines in netlists.items():
        subckt = "(top)"
        for line in lines:
            tokens = line.split()
            word = tokens[0].lower()
            if word == ".subckt":
                subckt = tokens[1]
                continue
            if word.startswith(".ends"):
                subckt = "(top)"
                continue
            if word.startswith("."):
                continue
            kind = word[0]
            if kind == "x":
                model = instance_model(tokens)
                if model.lower() in MOS_MODELS or model.lower() in defined:
                    continue
            elif kind == "c" and tokens[0].upper().startswith(WIRE_PREFIX):
                continue
            else:
                model = tokens[-1]
            found.append((file, subckt, tokens[0], model))
    return found


def main():
    parser = argparse.ArgumentParser(
        description="count elements that are neither sg13_lv MOS transistors nor wire estimates")
    parser.add_argument("netlists", nargs="+", help="netlist files, or folders of .spice netlists")
    args = parser.parse_args()

    try:
        netlists = read_netlists(args.netlists)
        found = foreign_elements(netlists)
    except (OSError, ValueError) as error:
        print(f"device_kinds: {error}", file=sys.stderr)
        return 1

    print(f"device_kinds: read {len(netlists)} netlists")
    for file, subckt, name, model in found:
        print(f"device_kinds: {file}: {subckt}: {name} is {model}")
    print(f"foreign_devices = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
