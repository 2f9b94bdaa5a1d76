# yield model simulations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def subckt_names(text):
    return {name.lower() for name in
            re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def expand(path, defined):
    """Text of a SPICE file with its includes expanded, less subcircuits already defined."""
    lines = []
    skipping = False
    for line in Path(path).read_text().splitlines():
        include = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if include and not skipping:
            lines.append(expand(Path(path).parent / include.group(1), defined))
            continue
        start = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start and start.group(1).lower() in defined:
            skipping = True
            continue
        if skipping:
            if re.match(r"^\s*\.ends", line, re.IGNORECASE):
                skipping = False
            continue
        if start:
            defined.add(start.group(1).lower())
        lines.append(line)
    return "\n".join(lines)


class Corner:
    """One corner's header and cells, as signoff hands them to a command bench."""

    def __init__(self, header, netlist, workdir):
        self.header = Path(header).read_text()
        self.cells = Path(netlist).read_text()
        self.workdir = Path(workdir)
        self.vdd = float(self.param("vdd"))
        self.vdda = float(self.param("vdda"))
        self.count = 0

    def param(self, name):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", self.header, re.MULTILINE)
        if not found:
            raise SimulationError(f"header has no .param {name}")
        return found[-1]

    def mismatch_header(self, seed):
        # Switch the MOS libraries to their mismatch sections and set the seed,
        # because signoff runs this bench once a corner without samples.
        header, count = re.subn(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)\s*$",
                                r"\1_mismatch", self.header, flags=re.MULTILINE)
        if count != 2:
            raise SimulationError("header: expected two MOS library lines")
        header, count = re.subn(r"seed=\d+", f"seed={seed}", header)
        if count != 1:
            raise SimulationError("header: expected one seed option")
        return header

    def run(self, deck, name, vdd=None, vdda=None, seed=None, files=None, hierarchy=None):
        """Run one deck in its own folder; return its printed figures and the folder."""
        self.count += 1
        folder = self.workdir / f"{self.count:03d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/osdi"
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        init += [f"osdi {pdk}/{model}.osdi" for model in OSDI]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        header = self.header if seed is None else self.mismatch_header(seed)
        (folder / "header.spice").write_text(header)
        supplies = []
        if vdd is not None:
            supplies.append(f".param vdd={vdd}")
        if vdda is not None:
            supplies.append(f".param vdda={vdda}")
        (folder / "supplies.spice").write_text("\n".join(supplies) + "\n")
        netlist = self.cells
        if hierarchy:
            netlist += "\n" + expand(ROOT / hierarchy, subckt_names(self.cells))
        (folder / "netlist.spice").write_text(netlist + "\n")
        for filename, text in (files or {}).items():
            (folder / filename).write_text(text)
        deck_text = (DECKS / deck).read_text()
        (folder / "run.sp").write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
        errors = [line for line in log.splitlines()
                  if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE)]
        if errors:
            raise SimulationError(f"{folder}: {errors[0].strip()}")
        return figures(log), folder


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure: {line.strip()}")
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{where}: no {', '.join(missing)} in the output")
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise SimulationError(f"{where}: {', '.join(bad)} is not a number")
    return [values[name] for name in names]


def read_table(path, columns):
    """Columns of a wrdata file; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise SimulationError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                              f"expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: values that are not numbers")
    return table
