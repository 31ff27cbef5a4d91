"""Settling of the bias generator and the reference after a supply ramp."""

import os

import numpy as np

from sahel.waves import need, read_wrdata

OUTPUTS = ("ib_pd", "ib_pk", "ib_tac", "ib_ref")
TOLERANCE = 0.02
FINAL_WINDOW = 2e-6
MINIMUM_CURRENT = 10e-9
REFERENCE_TOLERANCE = 1e-3
SETTLED_PERIODS = 10
AVERAGED_PERIODS = 4


def ramp_end(time, ramp):
    """Time at which the supply source reaches its final value."""
    final = ramp[-1]
    if final <= 0:
        raise ValueError("the supply ramp never rises")
    reached = np.nonzero(ramp >= final * (1 - 1e-4))[0]
    return time[reached[0]]


def settle_time(time, current, start):
    """Time after start until current stays within the tolerance of its final value.

    The final value is the mean over the last FINAL_WINDOW of the record. A
    current that still moves in that window, or that never starts, raises.
    """
    if time[-1] - start < 2 * FINAL_WINDOW:
        raise ValueError("the record ends too soon after the supply ramp")
    window = time >= time[-1] - FINAL_WINDOW
    final = float(np.mean(current[window]))
    if final < MINIMUM_CURRENT:
        raise ValueError(f"output current {final:.3g} A: the generator did not start")
    band = TOLERANCE * final
    if np.any(np.abs(current[window] - final) > band / 4):
        raise ValueError("the current is still moving at the end of the record")

    after = time >= start
    outside = np.nonzero(after & (np.abs(current - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if time[last] >= time[-1] - FINAL_WINDOW:
        raise ValueError("the current never settles")
    return float(time[last + 1] - start), final


def period_averages(time, value, boundaries):
    """Average of a waveform over each interval between successive boundaries."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    at_boundaries = np.interp(boundaries, time, integral)
    return np.diff(at_boundaries) / np.diff(boundaries)


def clock_periods(time, clk, start):
    """Rising clock edges from start on."""
    high = clk > 0.5 * np.max(clk)
    rising = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    boundaries = time[rising]
    boundaries = boundaries[boundaries >= start]
    if boundaries.size < 3 * SETTLED_PERIODS:
        raise ValueError("too few clock periods after the supply ramp")
    return boundaries


def reference_settle_time(boundaries, current, start):
    """Time after start until the ramp current, averaged over AVERAGED_PERIODS
    clock periods, stays within REFERENCE_TOLERANCE of its final value.

    The final value is the mean of the last SETTLED_PERIODS periods. The
    average over several periods keeps what is left of the solver's
    period-to-period scatter out of the figure.
    """
    final = float(np.mean(current[-SETTLED_PERIODS:]))
    if final < MINIMUM_CURRENT:
        raise ValueError(f"ramp current {final:.3g} A: the reference did not start")
    window = np.ones(AVERAGED_PERIODS) / AVERAGED_PERIODS
    error = np.abs(np.convolve(current, window, mode="valid") / final - 1)
    if np.any(error[-SETTLED_PERIODS:] > REFERENCE_TOLERANCE):
        raise ValueError("the ramp current is still moving at the end of the record")
    outside = np.nonzero(error > REFERENCE_TOLERANCE)[0]
    if outside.size == 0:
        return float(max(0.0, boundaries[0] - start)), final
    return float(boundaries[outside[-1] + AVERAGED_PERIODS] - start), final


def ramp_figures(path):
    """Figures of one supply ramp, from clock-period averages once the clock runs."""
    vectors = read_wrdata(path)
    time, ramp, idd, clk, iramp = need(vectors, "time", "ramp", "idd", "clk", "iramp")
    start = ramp_end(time, ramp)
    boundaries = clock_periods(time, clk, start)
    starts = boundaries[:-1]

    results = {}
    worst = 0.0
    for name in OUTPUTS:
        (current,) = need(vectors, name)
        settle, final = settle_time(starts, period_averages(time, current, boundaries), start)
        worst = max(worst, settle)
        results[f"{name}_ua"] = final * 1e6

    window = time >= time[-1] - FINAL_WINDOW
    results["idd_ua"] = float(np.mean(idd[window])) * 1e6
    results["settle_us"] = worst * 1e6
    settle, final = reference_settle_time(boundaries, period_averages(time, iramp, boundaries), start)
    results["iref_settle_us"] = settle * 1e6
    results["ramp_ua"] = final * 1e6
    return results


def figures(run_dir, options):
    slow = ramp_figures(os.path.join(run_dir, "startup.txt"))
    fast = ramp_figures(os.path.join(run_dir, "startup_fast.txt"))
    results = dict(slow)
    results["fast_settle_us"] = fast["settle_us"]
    results["fast_iref_settle_us"] = fast["iref_settle_us"]
    return results
