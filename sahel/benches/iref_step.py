"""Figures of the reference step and trim bench."""

import pathlib

import numpy as np

from sahel.measure import logic_edges, period_averages, supply
from sahel.waves import need, read_wrdata

# The stepped clock runs at least this share faster than the 10 MHz clock
PERIOD_CHANGE = 0.02

# Periods that set a settled level, and the band of the settling time
LEVEL_PERIODS = 5
SETTLE_BAND = 0.1

# Periods dropped after every switch of the code, and the fewest then averaged
SWITCH_PERIODS = 1
CODE_PERIODS = 3

# Largest spread of the averaged periods of one code, in LSB
CODE_SPREAD_LSB = 0.25

TRIM_BITS = 5
FULL_CODE = 2 ** TRIM_BITS - 1
CODES = [0] + [1 << bit for bit in range(TRIM_BITS)] + [FULL_CODE]


def clock_step(boundaries):
    """Index of the first period of the faster clock, which runs to the end."""
    periods = np.diff(boundaries)
    if periods.size < 4:
        raise ValueError("too few clock periods")
    fast = periods < (1 - PERIOD_CHANGE) * np.median(periods[:3])
    changes = np.nonzero(fast[1:] != fast[:-1])[0] + 1
    if changes.size != 1 or not fast[-1]:
        raise ValueError("the clock does not step up exactly once")
    return int(changes[0])


def step_response(before, after, starts, step_time):
    """Overshoot as a share of the step, and the settling time into a band round the final value.

    before and after are period averages on either side of the step, and
    starts the start times of the periods after it.
    """
    if len(before) < LEVEL_PERIODS or len(after) < 2 * LEVEL_PERIODS:
        raise ValueError("too few clock periods around the step")
    initial = np.mean(before[-LEVEL_PERIODS:])
    final = np.mean(after[-LEVEL_PERIODS:])
    step = final - initial
    if abs(step) < 0.01 * abs(initial):
        raise ValueError("the current did not step")
    if np.ptp(before[-LEVEL_PERIODS:]) > SETTLE_BAND * abs(step):
        raise ValueError("the current had not settled before the step")

    # find the last period outside the band
    outside = np.nonzero(np.abs(after - final) > SETTLE_BAND * abs(step))[0]
    first_settled = outside[-1] + 1 if outside.size else 0
    if len(after) - first_settled < LEVEL_PERIODS:
        raise ValueError("the current did not settle before the next step")
    settle = starts[first_settled] - step_time

    beyond = np.max((after - final) * np.sign(step))
    return max(0.0, beyond / abs(step)), settle, initial, final


def switch_times(time, signals, vdd):
    """Every edge of the code and the half-LSB control, in order."""
    return np.sort(np.concatenate([logic_edges(time, signal, vdd, edge)
                                   for signal in signals for edge in ("rise", "fall")]))


def code_levels(time, trims, half, boundaries, averages, switches, vdd):
    """Period-averaged current of each state of the code and the half-LSB cell.

    Returns a list of (code, half, level, spread) in the order of the record.
    Only periods that no switching edge touches count. After each switch the
    first of those is dropped and the rest averaged, and the level before the
    first switch is the average of its last few periods.
    """
    starts, stops = boundaries[:-1], boundaries[1:]
    before = np.searchsorted(switches, starts)
    clean = before == np.searchsorted(switches, stops)
    middles = 0.5 * (starts + stops)

    # group the clean periods into runs between switches
    runs = {}
    for index in np.nonzero(clean)[0]:
        levels = [np.interp(middles[index], time, signal) > vdd / 2 for signal in trims]
        code = sum(int(level) << bit for bit, level in enumerate(levels))
        on = bool(np.interp(middles[index], time, half) > vdd / 2)
        runs.setdefault(before[index], (code, on, []))[2].append(index)

    # average the settled periods of every run
    levels = []
    for since in sorted(runs):
        code, on, indices = runs[since]
        indices = indices[SWITCH_PERIODS:] if since else indices[-LEVEL_PERIODS:]
        if len(indices) < CODE_PERIODS:
            raise ValueError(f"code {code} lasts too few clock periods")
        kept = averages[indices]
        levels.append((code, on, float(np.mean(kept)), float(np.ptp(kept))))
    return levels


def trim_figures(levels):
    """Bit weights, the DNL at the MSB step and the half-LSB step, all in LSB."""
    plain = {}
    for code, on, level, _ in levels:
        if not on:
            if code in plain:
                raise ValueError(f"code {code} is measured twice")
            plain[code] = level
    missing = [code for code in CODES if code not in plain]
    if missing:
        raise ValueError(f"no level for codes {missing}")
    lsb = (plain[FULL_CODE] - plain[0]) / FULL_CODE
    if lsb <= 0:
        raise ValueError("the current does not grow with the code")
    for code, on, _, spread in levels:
        if spread > CODE_SPREAD_LSB * lsb:
            raise ValueError(f"the current at code {code} had not settled")

    weights = [(plain[1 << bit] - plain[0]) / lsb for bit in range(TRIM_BITS)]
    errors = [weight - (1 << bit) for bit, weight in enumerate(weights)]
    msb_dnl = weights[-1] - sum(weights[:-1]) - 1

    # the half-LSB cell switches on at a code that was measured without it
    steps = [(level - levels[index - 1][2]) / lsb
             for index, (code, on, level, _) in enumerate(levels)
             if on and index > 0 and levels[index - 1][:2] == (code, False)]
    if len(steps) != 1:
        raise ValueError("the half-LSB cell does not switch on exactly once at a fixed code")
    return {
        "weights": weights,
        "weight_error_lsb": max(errors, key=abs),
        "msb_dnl_lsb": msb_dnl,
        "half_lsb": steps[0],
        "lsb_ua": 1e6 * lsb,
    }


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "iref_step.dat")
    trim_names = [f"v(trim{bit})" for bit in range(TRIM_BITS)]
    time, clk, half, ramp, *trims = need(
        vectors, "time", "v(clk)", "v(half)", "i(vout)", *trim_names)

    # average the ramp current over each clock period
    boundaries = logic_edges(time, clk, vdd, "rise")
    averages = period_averages(time, ramp, boundaries)
    starts = boundaries[:-1]

    # judge the load step before the code first switches
    step = clock_step(boundaries)
    switches = switch_times(time, trims + [half], vdd)
    if switches.size == 0:
        raise ValueError("the code never switches")
    end = int(np.count_nonzero(boundaries[1:] <= switches[0]))
    if end <= step:
        raise ValueError("the code switches before the clock steps")
    overshoot, settle, initial, final = step_response(
        averages[:step], averages[step:end], starts[step:end], starts[step])

    # weigh the trim bits and the half-LSB cell
    trim = trim_figures(code_levels(time, trims, half, boundaries, averages, switches, vdd))
    result = {
        "overshoot_pct": 100 * overshoot,
        "settle_us": 1e6 * settle,
        "step_pct": 100 * (final / initial - 1),
        "initial_ua": 1e6 * initial,
        "final_ua": 1e6 * final,
    }
    result.update({f"weight{bit}_lsb": weight for bit, weight in enumerate(trim["weights"])})
    result.update({name: trim[name] for name in ("weight_error_lsb", "msb_dnl_lsb", "half_lsb", "lsb_ua")})
    return result
