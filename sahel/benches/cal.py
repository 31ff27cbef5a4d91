"""Figures of the calibration bench: search length, final code and the slope after calibration."""

import pathlib

import numpy as np

from sahel.measure import (NOMINAL_SLOPE, count_in, first_logic_edge, logic_edges,
                           ramp_slope, supply)
from sahel.waves import edges, need, read_wrdata, value_at

TRIM_BITS = 5


def logic_level(time, value, when, vdd, name):
    """Logic value of a node at a time, failing on a level between the rails."""
    level = value_at(time, value, when)
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"{name} is at {level:.3f} V, not a logic level")
    return int(level > vdd / 2)


def trim_code(time, vectors, when, vdd):
    names = [f"v(trim{bit})" for bit in range(TRIM_BITS)]
    levels = need(vectors, *names)
    return sum(logic_level(time, level, when, vdd, name) << bit
               for bit, (name, level) in enumerate(zip(names, levels)))


def pulse(time, value, vdd, after):
    """Rising and falling edges of the first logic pulse after a time."""
    start = first_logic_edge(time, value, vdd, "rise", after=after)
    stop = first_logic_edge(time, value, vdd, "fall", after=start)
    return start, stop


def latch_timing(time, clk, cal_run, cmp, la, lb, vdd, release, finish):
    """Worst margins of the cal latch's decisions over the trials of a search.

    A trial's ramp stops when CAL_RUN falls, and the logic samples CMP at the
    next rising edge of CLK. A decision is a split of the latch nodes LA and
    LB past half supply, or an edge of CMP. Decisions up to half a period
    after the sampling edge count against it. Returns the least time from the
    last decision to the sampling edge, negative when the latch moves after
    it, and the least time from the ramp's stop to the first decision.
    """
    rises = logic_edges(time, clk, vdd, "rise")
    stops = logic_edges(time, cal_run, vdd, "fall")
    stops = stops[(stops > release) & (stops < finish)]
    if stops.size == 0:
        raise ValueError("no trial ramp stops before DONE")
    splits = edges(time, np.abs(np.asarray(la) - np.asarray(lb)), vdd / 2, "rise")
    changes = np.concatenate([logic_edges(time, cmp, vdd, edge) for edge in ("rise", "fall")])
    decisions = np.sort(np.concatenate([splits, changes]))

    setups, delays = [], []
    for stop in stops:
        earlier, later = rises[rises <= stop], rises[rises > stop]
        if earlier.size == 0 or later.size == 0:
            raise ValueError(f"no clock edges round the trial that stops at {stop:.4g} s")
        sample = later[0]
        end = sample + 0.5 * (sample - earlier[-1])
        made = splits[(splits > stop) & (splits < end)]
        if made.size == 0:
            raise ValueError(f"the latch made no decision in the trial that stops at {stop:.4g} s")
        inside = decisions[(decisions > stop) & (decisions < end)]
        setups.append(sample - inside[-1])
        delays.append(made[0] - stop)
    return min(setups), min(delays)


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "cal.dat")
    time, clk, rst_n, done, cal_run, run, tacout, cmp, la, lb = need(
        vectors, "time", "v(clk)", "v(rst_n)", "v(done)", "v(cal_run)", "v(run)", "v(tacout)",
        "v(cmp)", "v(xtac.la)", "v(xtac.lb)")

    # count the search from reset release to DONE
    release = first_logic_edge(time, rst_n, vdd, "rise")
    finish = first_logic_edge(time, done, vdd, "rise", after=release)
    cycles = count_in(logic_edges(time, clk, vdd, "rise"), release, finish)

    # first trial runs at mid code with the half-LSB cell off
    first_start, first_stop = pulse(time, cal_run, vdd, release)
    precal = ramp_slope(time, tacout, first_start, first_stop)

    # last trial, for the slope at the searched code without the half-LSB cell
    trial_starts = logic_edges(time, cal_run, vdd, "rise")
    trial_starts = trial_starts[(trial_starts > release) & (trial_starts < finish)]
    if trial_starts.size == 0:
        raise ValueError("no trial ramp before DONE")
    last_start, last_stop = pulse(time, cal_run, vdd, trial_starts[-1] - 1e-9)
    last = ramp_slope(time, tacout, last_start, last_stop)
    last_code = trim_code(time, vectors, 0.5 * (last_start + last_stop), vdd)

    # time the latch's decisions in every trial
    setup, delay = latch_timing(time, clk, cal_run, cmp, la, lb, vdd, release, finish)

    # final ramp with the searched code and the half-LSB cell on
    ramp_start, ramp_stop = pulse(time, run, vdd, finish)
    middle = 0.5 * (ramp_start + ramp_stop)
    if not logic_level(time, done, middle, vdd, "DONE"):
        raise ValueError("DONE fell before the final ramp")
    slope = ramp_slope(time, tacout, ramp_start, ramp_stop)

    return {
        "slope_err_pct": 100 * (slope / NOMINAL_SLOPE - 1),
        "code": trim_code(time, vectors, middle, vdd),
        "cycles": cycles,
        "precal_err_pct": 100 * (precal / NOMINAL_SLOPE - 1),
        "last_trial_err_pct": 100 * (last / NOMINAL_SLOPE - 1),
        "last_trial_code": last_code,
        "latch_margin_ns": 1e9 * setup,
        "latch_after_stop_ns": 1e9 * delay,
    }
