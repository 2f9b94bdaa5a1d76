#!/usr/bin/env python3
"""Box symbol for an xschem leaf"""
import argparse

SUPPLIES = {"VDD", "VDDA", "VDDP", "VSS", "VSSA"}


def pin_direction(name, outputs):
    if name in SUPPLIES:
        return "inout"
    return "out" if name in outputs else "in"


def symbol(cell, ports, outputs):
    left = [p for p in ports if pin_direction(p, outputs) == "in"]
    right = [p for p in ports if p not in left]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'generator="scripts/make_symbol.py {cell} {" ".join(ports)} --outputs {" ".join(outputs)}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 -60 -10 60 {height - 10} {{}}",
    ]

    # place pins in port order, inputs left and the rest right
    for index, name in enumerate(left):
        y = 20 * index + 10
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir=in}}")
        lines.append(f"T {{{name}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    for index, name in enumerate(right):
        y = 20 * index + 10
        direction = pin_direction(name, outputs)
        lines.append(f"L 4 60 {y} 80 {y} {{}}")
        lines.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"T {{{name}}} 55 {y - 5} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {height - 5} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append("T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}")

    # keep the .subckt port order equal to the instance order
    order = {name: i for i, name in enumerate(ports)}
    pins = [l for l in lines if l.startswith("B 5")]
    pins.sort(key=lambda l: order[l.split("name=")[1].split()[0]])
    body = [l for l in lines if not l.startswith("B 5")]
    return "\n".join(body[:11] + pins + body[11:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("ports", nargs="+")
    parser.add_argument("--outputs", nargs="*", default=[])
    args = parser.parse_args()
    unknown = set(args.outputs) - set(args.ports)
    if unknown:
        parser.error(f"outputs not among the ports: {sorted(unknown)}")
    with open(f"cells/{args.cell}.sym", "w") as handle:
        handle.write(symbol(args.cell, args.ports, args.outputs))
    print(f"wrote cells/{args.cell}.sym")


if __name__ == "__main__":
    main()
