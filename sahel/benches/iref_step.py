"""Figures of the reference load step: overshoot of the clock-period average current."""

import pathlib

import numpy as np

from sahel.measure import first_logic_edge, logic_edges, supply
from sahel.waves import need, read_wrdata

SETTLED_PERIODS = 10
SETTLED_SHARE = 0.02


def period_averages(time, value, boundaries):
    """Average of a waveform over each interval between successive boundaries."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    at_boundaries = np.interp(boundaries, time, integral)
    return np.diff(at_boundaries) / np.diff(boundaries)


def overshoot(before, after):
    """Overshoot past the final value, as a share of the step between two settled levels."""
    if len(before) < SETTLED_PERIODS or len(after) < 2 * SETTLED_PERIODS:
        raise ValueError("too few clock periods around the step")
    initial = np.mean(before[-SETTLED_PERIODS:])
    final = np.mean(after[-SETTLED_PERIODS:])
    step = final - initial
    if abs(step) < 1e-3 * max(abs(initial), abs(final)):
        raise ValueError("the current did not step")
    for level, name in ((before, "before"), (after, "after")):
        drift = np.ptp(level[-SETTLED_PERIODS:])
        if drift > SETTLED_SHARE * abs(step):
            raise ValueError(f"the current had not settled {name} the step")
    beyond = np.max((after - final) * np.sign(step))
    return max(0.0, beyond / abs(step)), initial, final


def deviation(after):
    """Largest departure from the final value, as a share of the final value."""
    final = np.mean(after[-SETTLED_PERIODS:])
    if final == 0:
        raise ValueError("the reference current is zero")
    return float(np.max(np.abs(after - final)) / abs(final))


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "iref_step.dat")
    time, clk, trim, ramp, reference = need(
        vectors, "time", "v(clk)", "v(trim0)", "i(vout)", "i(viref)")

    # find the step and the clock periods on each side of it
    try:
        step_time = first_logic_edge(time, trim, vdd, "rise")
    except ValueError:
        step_time = first_logic_edge(time, trim, vdd, "fall")
    boundaries = logic_edges(time, clk, vdd, "rise")
    averages = period_averages(time, ramp, boundaries)
    reference_averages = period_averages(time, reference, boundaries)
    starts, stops = boundaries[:-1], boundaries[1:]
    before = averages[stops <= step_time]
    after = averages[starts >= step_time]

    share, initial, final = overshoot(before, after)
    return {
        "overshoot_pct": 100 * float(share),
        "initial_ua": 1e6 * float(initial),
        "final_ua": 1e6 * float(final),
        "iref_dev_pct": 100 * deviation(reference_averages[starts >= step_time]),
    }
