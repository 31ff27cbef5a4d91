"""Figures of the arm leakage bench: the net current into H in arm, and its drift."""

import pathlib

import numpy as np

from sahel.measure import option
from sahel.waves import need, read_wrdata

# Nominal hold capacitance, which turns the current into a drift
HOLD_CAPACITANCE = 2e-12


def current_at(level, current, target):
    """Current of a swept source at one level, by linear interpolation."""
    order = np.argsort(level)
    level, current = level[order], current[order]
    if np.any(np.diff(level) <= 0):
        raise ValueError("the sweep repeats a level")
    if not level[0] <= target <= level[-1]:
        raise ValueError(f"{target:.4f} V lies outside the sweep")
    return float(np.interp(target, level, current))


def figures(run_dir, options):
    above = float(option(options, "--above", "0.01"))
    vectors = read_wrdata(pathlib.Path(run_dir) / "arm_leak.dat")
    current, h, vth = (np.real(vector) for vector in need(vectors, "i(vh)", "h", "v(vth)"))
    if h.size < 2:
        raise ValueError("the sweep has fewer than two points")
    threshold = float(np.mean(vth))

    # the source takes what flows into H, so i(vh) is the net current onto C_H
    at_threshold = current_at(h, current, threshold)
    at_offset = current_at(h, current, threshold + above)
    return {
        "arm_current_pa": 1e12 * at_threshold,
        "arm_current_above_pa": 1e12 * at_offset,
        "arm_drift_mv_per_ms": at_offset / HOLD_CAPACITANCE,
    }
