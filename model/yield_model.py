#!/usr/bin/env python3
# sokwl read yield model

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bitline import (CellCurrent, bitline_voltage, failure_sigma, log10_failure,
                     ramp_capacitance, split, worst)
from simulate import Corner, SimulationError, need, read_table

SAMPLES = 30
VERTICES = [(0.8, 1.08), (1.08, 1.08), (0.8, 1.32), (1.32, 1.32)]
DELAY_STEP = 20e-12


def column(corner, vdda):
    """Cell current tables and bitline capacitance of one column at one VDDA."""
    rows = "\n".join(f"xr{row} bl blb 0 vdda 0 0 bitcell\n"
                     f".nodeset v(xr{row}.q)={{vdda}} v(xr{row}.qb)=0" for row in range(1, 16))
    values, folder = corner.run("column.sp", f"column_{vdda}", vdda=vdda,
                                files={"column_rows.spice": rows + "\n"})
    need(values, ["vdda_run"], folder)
    bl = read_table(folder / "bl_current.txt", 6)
    blb = read_table(folder / "blb_current.txt", 6)
    ramp = read_table(folder / "ramp.txt", 4)

    # Currents drawn from the bitlines; the source supplies them, so its own reads negative.
    bitline = CellCurrent(bl[:, 1], bl[:, 3], -bl[:, 5])
    bitline_bar = CellCurrent(blb[:, 1], blb[:, 3], -blb[:, 5])
    capacitance = ramp_capacitance(ramp[:, 0], ramp[:, 1], ramp[:, 3],
                                   lambda v: bitline(0.0, v))
    return bitline, bitline_bar, capacitance


def cell_node(row, column, node):
    """Storage node of an array cell in the extracted netlist, where xr0c0/q is xr0c0_q"""
    return f"xsokwl.xarray.xr{row}c{column}_{node}"


def access(corner, vdd, vdda):
    """One read from one clock edge: wordline, precharge, sense enable and the split."""
    data = "\n".join(f".ic v({cell_node(row, col, 'q')})={{vdda}} v({cell_node(row, col, 'qb')})=0"
                     for row in range(16) for col in range(16) if (row, col) != (0, 0))
    values, folder = corner.run("access.sp", f"access_{vdd}_{vdda}", vdd=vdd, vdda=vdda,
                                files={"column_data.spice": data + "\n"},
                                hierarchy="spice/sokwl.spice")
    vdd_run, vdda_run, t_sae, split_mv, delay_ns = need(
        values, ["vdd_run", "vdda_run", "t_sae_ns", "split_mv", "shifter_delay_ns"], folder)
    if abs(vdd_run - vdd) > 1e-6 or abs(vdda_run - vdda) > 1e-6:
        raise SimulationError(f"{folder}: ran at {vdd_run}/{vdda_run} V, not {vdd}/{vdda} V")
    waves = read_table(folder / "waveforms.txt", 8)
    return {"time": waves[:, 0], "wordline": waves[:, 1], "precharge": waves[:, 3],
            "t_sae": t_sae * 1e-9, "split": split_mv * 1e-3, "delay": delay_ns * 1e-9}


def precharge_release(run, vdda):
    """Time at which PCH_B last rises through VDDA/2 before sense enable."""
    time, level = run["time"], run["precharge"]
    before = time < run["t_sae"]
    above = level[before] > vdda / 2
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if len(crossings) == 0:
        raise SimulationError("precharge enable never rises before sense enable")
    i = crossings[-1]
    return np.interp(vdda / 2, level[i:i + 2], time[i:i + 2])


def model_split(run, vdda, tables, delay=0.0):
    bitline, bitline_bar, capacitance = tables
    start = precharge_release(run, vdda)
    return split(run["time"], run["wordline"], start, run["t_sae"], vdda,
                 bitline, bitline_bar, capacitance, delay)


def cell_spread(corner, vdda):
    """Relative spread of the read current over SAMPLES cells of one run."""
    cells, measure = [], []
    for k in range(SAMPLES):
        cells += [f"vbl{k} bl{k} 0 {{vdda}}", f"xc{k} bl{k} vdda vdda vdda 0 0 bitcell",
                  f".nodeset v(xc{k}.q)=0 v(xc{k}.qb)={{vdda}}"]
        measure += [f"let current = -i(vbl{k})", f'echo "cell_current_{k} = $&current"']
    values, folder = corner.run("cell.sp", "cells", vdda=vdda, seed=1,
                                files={"cells.spice": "\n".join(cells) + "\n",
                                       "measure.spice": "\n".join(measure) + "\n"})
    currents = np.array(need(values, [f"cell_current_{k}" for k in range(SAMPLES)], folder))
    return currents.std(ddof=1) / currents.mean(), currents.mean()


def offset_spread(corner, vdda):
    """Mean and spread of the sense offset, one seeded run a sample."""
    offsets = []
    deck = (Path(__file__).resolve().parent.parent / "benches" / "sense_offset.sp").read_text()
    for seed in range(1, SAMPLES + 1):
        values, folder = corner.run("offset.sp", f"offset_{seed}", vdda=vdda, seed=seed,
                                    files={"offset_deck.spice": deck})
        offsets.append(need(values, ["offset_mv"], folder)[0] * 1e-3)
    offsets = np.array(offsets)
    return offsets.mean(), offsets.std(ddof=1)


def delay_spread(corner, vdd, vdda):
    """Relative spread of the row driver's delay, one seeded run a sample."""
    delays = []
    for seed in range(1, SAMPLES + 1):
        values, folder = corner.run("shifter.sp", f"shifter_{seed}", vdd=vdd, vdda=vdda,
                                    seed=seed)
        delays.append(need(values, ["delay_ns"], folder)[0])
    delays = np.array(delays)
    return delays.std(ddof=1) / delays.mean()


def bilinear(points, values):
    """Least-squares fit a + b VDDP + c VDDA + d VDDP VDDA."""
    design = np.array([[1, p, a, p * a] for p, a in points])
    coefficients, *_ = np.linalg.lstsq(design, np.asarray(values), rcond=None)
    return lambda p, a: (coefficients[0] + coefficients[1] * p + coefficients[2] * a
                         + coefficients[3] * p * a)


def main():
    corner_name = os.environ["SIGNOFF_CORNER"]
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "model"
    corner = Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir)
    own = (corner.vdd, corner.vdda)
    points = [own] + [point for point in VERTICES if point != own]
    print(f"yield model at {corner_name}: {len(points)} supply pairs, {SAMPLES} samples a spread",
          flush=True)

    # tabulate one column at each VDDA
    tables = {vdda: column(corner, vdda) for vdda in sorted({a for _, a in points})}
    print("yield model: column tables done", flush=True)

    # read once at each supply pair and integrate the model over its wordline
    results = {}
    for vdd, vdda in points:
        run = access(corner, vdd, vdda)
        modelled = model_split(run, vdda, tables[vdda])
        later = model_split(run, vdda, tables[vdda], DELAY_STEP)
        earlier = model_split(run, vdda, tables[vdda], -DELAY_STEP)
        results[(vdd, vdda)] = dict(run=run, split=modelled,
                                    per_delay=(earlier - later) / (2 * DELAY_STEP))
        print(f"yield model: VDDP {vdd} V, VDDA {vdda} V: transistors {run['split']*1e3:.1f} mV, "
              f"model {modelled*1e3:.1f} mV", flush=True)

    # sample the random terms at the corner's own supplies
    current_sigma, current_mean = cell_spread(corner, own[1])
    offset_mean, offset_sigma = offset_spread(corner, own[1])
    delay_sigma = delay_spread(corner, *own)

    # fit the margin over the legal supply range
    sigmas = {}
    for point, result in results.items():
        sigmas[point] = failure_sigma(result["split"], offset_mean, offset_sigma, current_sigma,
                                      result["per_delay"], delay_sigma * result["run"]["delay"])
    fit = bilinear(list(sigmas), list(sigmas.values()))
    grid = [(p, a) for a in np.linspace(1.08, 1.32, 13) for p in np.linspace(0.8, 1.32, 27)
            if p <= a + 1e-9]
    worst_point = worst(grid, key=lambda point: fit(*point))
    table = workdir / "failure.csv"
    with open(table, "w") as out:
        out.write("vddp,vdda,sigma,log10_failure\n")
        for p, a in grid:
            out.write(f"{p:.3f},{a:.3f},{fit(p, a):.4f},{log10_failure(fit(p, a)):.3f}\n")

    # print the figures
    own_result = results[own]
    transistors = own_result["run"]["split"]
    error = (own_result["split"] - transistors) / transistors * 100
    print("figures below come from the yield model, against one transistor read where named")
    print(f"transistor_split_mv = {transistors*1e3:.2f}")
    print(f"model_split_mv = {own_result['split']*1e3:.2f}")
    print(f"split_error_pct = {error:.2f}")
    print(f"model_cell_current_ua = {current_mean*1e6:.3f}")
    print(f"model_cell_current_sigma_pct = {current_sigma*100:.2f}")
    print(f"model_offset_mean_mv = {offset_mean*1e3:.2f}")
    print(f"model_offset_sigma_mv = {offset_sigma*1e3:.2f}")
    print(f"model_delay_sigma_pct = {delay_sigma*100:.2f}")
    print(f"model_bitline_slew_mv_per_ns = {own_result['per_delay']*1e-6:.1f}")
    print(f"model_margin_sigma_own = {sigmas[own]:.2f}")
    print(f"model_margin_sigma_worst = {fit(*worst_point):.2f}")
    print(f"model_log10_failure_worst = {log10_failure(fit(*worst_point)):.2f}")
    print(f"model_worst_vddp = {worst_point[0]:.3f}")
    print(f"model_worst_vdda = {worst_point[1]:.3f}")
    print(f"yield model: {corner.count} simulations, failure table in {table}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, RuntimeError, KeyError) as error:
        print(f"yield model failed: {error}", file=sys.stderr)
        sys.exit(1)
