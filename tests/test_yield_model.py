# Yield model equations and output handling

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from bitline import (CellCurrent, Capacitance, failure_sigma, log10_failure,  # noqa: E402
                     ramp_capacitance, split, worst)
from simulate import Corner, SimulationError, figures, need, read_table  # noqa: E402
import yield_model  # noqa: E402


def constant_current(amps):
    wordline = np.repeat([0.0, 1.2], 2)
    bitline = np.tile([0.0, 1.2], 2)
    return CellCurrent(wordline, bitline, np.full(4, amps))


def wordline_current(amps):
    wordline = np.repeat([0.0, 1.2], 2)
    bitline = np.tile([0.0, 1.2], 2)
    return CellCurrent(wordline, bitline, [0.0, 0.0, amps, amps])


def test_constant_current_gives_it_over_c():
    print("20 uA for 0.5 ns into 20 fF must split 0.5 V")
    time = np.linspace(0, 2e-9, 201)
    wordline = np.where(time > 0.5e-9, 1.2, 0.0)
    result = split(time, wordline, 0.2e-9, 0.7e-9, 1.2, constant_current(20e-6),
                   constant_current(0.0), Capacitance([0.0, 1.2], [20e-15, 20e-15]))
    assert result == pytest.approx(20e-6 * 0.5e-9 / 20e-15, rel=2e-3)


def test_leak_on_the_high_side_lowers_the_split():
    print("2 uA on BLB takes 10% of a 20 uA split")
    time = np.linspace(0, 2e-9, 201)
    wordline = np.full_like(time, 1.2)
    capacitance = Capacitance([0.0, 1.2], [20e-15, 20e-15])
    result = split(time, wordline, 0.0, 0.5e-9, 1.2, constant_current(20e-6),
                   constant_current(2e-6), capacitance)
    assert result == pytest.approx(18e-6 * 0.5e-9 / 20e-15, rel=2e-3)


def test_later_wordline_gives_less_split():
    print("a wordline 0.1 ns later loses 0.1 ns of current")
    time = np.linspace(0, 2e-9, 2001)
    wordline = np.where(time > 0.5e-9, 1.2, 0.0)
    capacitance = Capacitance([0.0, 1.2], [20e-15, 20e-15])
    args = (time, wordline, 0.0, 1.0e-9, 1.2, wordline_current(10e-6), constant_current(0.0),
            capacitance)
    on_time, late = split(*args), split(*args, delay=0.1e-9)
    assert on_time == pytest.approx(10e-6 * 0.5e-9 / 20e-15, rel=2e-2)
    assert on_time - late == pytest.approx(10e-6 * 0.1e-9 / 20e-15, rel=2e-2)


def test_ramp_capacitance_known_answer():
    print("a 2 V/ns ramp drawing 40 uA with 1 uA of leakage is 20 fF")
    time = np.linspace(0, 1e-9, 101)
    voltage = 1.2 - 2e9 * time
    leakage = lambda v: np.full_like(np.asarray(v, dtype=float), 1e-6)  # noqa: E731
    source = 40e-6 - 1e-6
    capacitance = ramp_capacitance(time, voltage, np.full_like(time, source), leakage)
    assert capacitance(0.6) == pytest.approx(20e-15, rel=1e-6)


def test_failure_sigma_known_answer_and_sign():
    print("100 mV split against a 10 mV offset of 30 mV spread is 3 sigma either sign")
    for offset in (0.01, -0.01):
        assert failure_sigma(0.1, offset, 0.03, 0.0, 0.0, 0.0) == pytest.approx(3.0)
    assert failure_sigma(0.1, 0.0, 0.0, 0.1, 0.0, 0.0) == pytest.approx(10.0)
    assert failure_sigma(0.1, 0.0, 0.0, 0.0, 1e8, 1e-10) == pytest.approx(10.0)
    assert log10_failure(0.0) == pytest.approx(np.log10(0.5))
    assert log10_failure(6.0) == pytest.approx(np.log10(9.8659e-10), abs=1e-3)


def test_worst_in_both_orders():
    print("the smaller margin wins whichever comes first")
    assert worst([(1, 5.0), (2, 3.0)], key=lambda item: item[1]) == (2, 3.0)
    assert worst([(2, 3.0), (1, 5.0)], key=lambda item: item[1]) == (2, 3.0)
    with pytest.raises(ValueError):
        worst([])


def test_bilinear_fit_recovers_a_plane():
    print("a bilinear surface through five supply pairs")
    points = [(0.8, 1.08), (1.08, 1.08), (0.8, 1.32), (1.32, 1.32), (1.0, 1.2)]
    surface = lambda p, a: 2 + 3 * p - a + 0.5 * p * a  # noqa: E731
    fit = yield_model.bilinear(points, [surface(*point) for point in points])
    assert fit(0.9, 1.1) == pytest.approx(surface(0.9, 1.1))


def test_incomplete_current_grid_fails():
    print("three points do not make a wordline by bitline grid")
    with pytest.raises(ValueError):
        CellCurrent([0.0, 0.0, 1.2], [0.0, 1.2, 0.0], [1e-6, 2e-6, 3e-6])


def test_missing_garbled_and_short_tables_fail(tmp_path):
    print("wrdata output that is missing, garbled or of the wrong shape")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 oops\n")
    with pytest.raises(SimulationError):
        read_table(garbled, 2)
    wide = tmp_path / "wide.txt"
    wide.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(SimulationError):
        read_table(wide, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1\n1 nan\n")
    with pytest.raises(SimulationError):
        read_table(nan, 2)


def test_missing_and_garbled_figures_fail():
    print("a figure that was not printed, or printed as text or nan")
    values = figures("split_mv = 512.5\nTotal analysis time (seconds) = 3\n")
    assert values == {"split_mv": 512.5}
    with pytest.raises(SimulationError):
        need(values, ["split_mv", "t_sae_ns"], "run")
    with pytest.raises(SimulationError):
        figures("split_mv = fast\n")
    with pytest.raises(SimulationError):
        need(figures("split_mv = nan\n"), ["split_mv"], "run")


def test_header_without_mos_libraries_fails(tmp_path):
    print("a header that the mismatch switch cannot read")
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.param vdd=1.0\n.param vdda=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    corner = Corner(header, netlist, tmp_path / "runs")
    with pytest.raises(SimulationError):
        corner.mismatch_header(3)
