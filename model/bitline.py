# bitline split and read failure

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.stats import norm


class CellCurrent:
    """Current drawn from a bitline, I(V_WL, V_BL), from a DC sweep of one column."""

    def __init__(self, v_wordline, v_bitline, current):
        wordline = np.unique(np.round(v_wordline, 6))
        bitline = np.unique(np.round(v_bitline, 6))
        if len(wordline) < 2 or len(bitline) < 2 or len(current) != len(wordline) * len(bitline):
            raise ValueError(f"cell current: {len(current)} points do not form a "
                             f"{len(wordline)} by {len(bitline)} grid")
        grid = np.empty((len(wordline), len(bitline)))
        rows = np.searchsorted(wordline, np.round(v_wordline, 6))
        columns = np.searchsorted(bitline, np.round(v_bitline, 6))
        grid[rows, columns] = current
        self.wordline = wordline
        self.bitline = bitline
        self.table = RegularGridInterpolator((wordline, bitline), grid)

    def __call__(self, v_wordline, v_bitline):
        wordline = np.clip(v_wordline, self.wordline[0], self.wordline[-1])
        bitline = np.clip(v_bitline, self.bitline[0], self.bitline[-1])
        return self.table(np.column_stack(np.broadcast_arrays(wordline, bitline)))


class Capacitance:
    """Bitline capacitance against its voltage, C(V)."""

    def __init__(self, voltage, capacitance):
        order = np.argsort(voltage)
        self.voltage = np.asarray(voltage)[order]
        self.capacitance = np.asarray(capacitance)[order]
        if np.any(self.capacitance <= 0):
            raise ValueError("bitline capacitance must be positive")

    def __call__(self, voltage):
        return np.interp(voltage, self.voltage, self.capacitance)


def ramp_capacitance(time, voltage, source_current, dc_current):
    """C = (i_source + I_dc) / (-dV/dt) on a falling ramp, where the source supplies the load."""
    slope = np.gradient(voltage, time)
    falling = slope < -0.9 * np.max(-slope)
    capacitance = (source_current[falling] + dc_current(voltage[falling])) / -slope[falling]
    return Capacitance(voltage[falling], capacitance)


def bitline_voltage(time, v_wordline, t_start, t_sense, v_start, current, capacitance,
                    delay=0.0):
    """V_BL at t_sense from C(V) dV/dt = -I(V_WL(t - delay), V), starting at t_start."""
    def slope(t, v):
        wordline = np.interp(t - delay, time, v_wordline)
        return -current(wordline, v[0]) / capacitance(v[0])

    if t_sense <= t_start:
        return v_start
    solution = solve_ivp(slope, (t_start, t_sense), [v_start], method="LSODA",
                         rtol=1e-6, atol=1e-6, max_step=5e-12)
    if not solution.success:
        raise RuntimeError(f"bitline integration failed: {solution.message}")
    return solution.y[0, -1]


def split(time, v_wordline, t_start, t_sense, v_start, bitline, bitline_bar, capacitance,
          delay=0.0):
    """Bitline split at sense enable, V_BLB - V_BL."""
    low = bitline_voltage(time, v_wordline, t_start, t_sense, v_start, bitline, capacitance, delay)
    high = bitline_voltage(time, v_wordline, t_start, t_sense, v_start, bitline_bar,
                           capacitance, delay)
    return high - low


def failure_sigma(split_mean, offset_mean, offset_sigma, current_sigma, split_per_delay,
                  delay_sigma):
    """Margin of a read in standard deviations; the worse data polarity is taken.

    The split scales with the cell current, a later wordline loses split_per_delay
    for each second, and the sense offset adds its own spread."""
    sigma = np.sqrt((split_mean * current_sigma) ** 2 + (split_per_delay * delay_sigma) ** 2
                    + offset_sigma ** 2)
    return (split_mean - np.abs(offset_mean)) / sigma


def log10_failure(sigmas):
    """log10 of the one-sided Gaussian tail beyond the margin."""
    return norm.logsf(sigmas) / np.log(10)


def worst(values, key=lambda value: value):
    """The entry with the smallest key, first one on a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return min(values, key=key)
