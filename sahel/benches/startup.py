"""Settling of the bias generator after a supply ramp."""

import os

import numpy as np

from sahel.waves import need, read_wrdata

OUTPUTS = ("ib_pd", "ib_pk", "ib_tac", "ib_ref")
TOLERANCE = 0.02
FINAL_WINDOW = 2e-6
MINIMUM_CURRENT = 10e-9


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


def figures(run_dir, options):
    vectors = read_wrdata(os.path.join(run_dir, "startup.txt"))
    time, ramp, idd = need(vectors, "time", "ramp", "idd")
    start = ramp_end(time, ramp)

    results = {}
    worst = 0.0
    for name in OUTPUTS:
        (current,) = need(vectors, name)
        settle, final = settle_time(time, current, start)
        worst = max(worst, settle)
        results[f"{name}_ua"] = final * 1e6

    window = time >= time[-1] - FINAL_WINDOW
    results["idd_ua"] = float(np.mean(idd[window])) * 1e6
    results["settle_us"] = worst * 1e6
    return results
