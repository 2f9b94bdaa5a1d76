#!/usr/bin/env python3
"""Own subcircuit of an xschem netlist"""
import sys


def own_subckt(name, text):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise ValueError(f"no complete .subckt {name} in the netlist")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: own_subckt.py CELL NETLIST")
    name, path = sys.argv[1], sys.argv[2]
    with open(path) as netlist:
        text = netlist.read()
    try:
        sys.stdout.write(f"* {name}, netlisted by xschem from cells/{name}.sch\n")
        sys.stdout.write(own_subckt(name, text))
    except ValueError as error:
        sys.exit(f"own_subckt: {path}: {error}")


if __name__ == "__main__":
    main()
