"""Figures of the whole-channel bench: calibration, one pulse, its amplitude and time."""

import pathlib

from sahel.measure import (LATENCY, NOMINAL_SLOPE, count_in, first_logic_edge, kick_window, logic_edges,
                           mean_over, option, ramp_slope, supply, true_peak)
from sahel.waves import need, read_wrdata, value_at


def calibration(time, vectors, vdd):
    clk, rst_n, done, cal_run, tacout = need(
        vectors, "v(clk)", "v(rst_n)", "v(done)", "v(cal_run)", "v(tacout)")
    release = first_logic_edge(time, rst_n, vdd, "rise")
    finish = first_logic_edge(time, done, vdd, "rise", after=release)
    cycles = count_in(logic_edges(time, clk, vdd, "rise"), release, finish)

    # first trial runs at mid code with the half cell off
    run_start = first_logic_edge(time, cal_run, vdd, "rise", after=release)
    run_stop = first_logic_edge(time, cal_run, vdd, "fall", after=run_start)
    precal = ramp_slope(time, tacout, run_start, run_stop)
    return release, finish, cycles, precal


def event(time, vectors, vdd, settle, after):
    """Amplitude and time errors of the first pulse found after a time."""
    pin, pdout, tacout, found, rreq, wr = need(
        vectors, "v(in)", "v(pdout)", "v(tacout)", "v(found)", "v(rreq)", "v(xchan.wr)")
    found_at = first_logic_edge(time, found, vdd, "rise", after=after)
    read_start = first_logic_edge(time, rreq, vdd, "rise", after=found_at)

    # true peak, leaving out the kick of S_in on the input pin
    kick = kick_window(time, wr, vdd, after)
    peak_time, peak_value = true_peak(time, pin, start=after, stop=read_start, exclude=kick)
    held = value_at(time, pdout, read_start + settle)
    stamp = value_at(time, tacout, read_start + settle)
    read_stop = first_logic_edge(time, rreq, vdd, "fall", after=read_start)
    return {
        "peak_time": peak_time,
        "found_at": found_at,
        "read_start": read_start,
        "read_stop": read_stop,
        "amp_error_mv": 1e3 * (held - peak_value),
        "time_error_ns": 1e9 * (stamp / NOMINAL_SLOPE + LATENCY - (read_start - peak_time)),
    }


def figures(run_dir, options):
    vdd = supply(options)
    settle = float(option(options, "--settle", "4e-7"))
    vectors = read_wrdata(pathlib.Path(run_dir) / "channel.dat")
    time, found, tacout, current = need(vectors, "time", "v(found)", "v(tacout)", "i(vdd)")

    release, finish, cycles, precal = calibration(time, vectors, vdd)
    pulse = event(time, vectors, vdd, settle, finish)
    slope = ramp_slope(time, tacout, pulse["found_at"], pulse["read_start"])
    cycle_start = pulse["peak_time"] - 1e-6
    idd = -mean_over(time, current, cycle_start, pulse["read_stop"])
    return {
        "cal_cycles": cycles,
        "precal_err_pct": 100 * (precal / NOMINAL_SLOPE - 1),
        "slope_err_pct": 100 * (slope / NOMINAL_SLOPE - 1),
        "amp_error_mv": pulse["amp_error_mv"],
        "time_error_ns": pulse["time_error_ns"],
        "latency_ns": 1e9 * (pulse["found_at"] - pulse["peak_time"]),
        "latency_error_ns": 1e9 * (pulse["found_at"] - pulse["peak_time"] - LATENCY),
        "idd_ua": 1e6 * idd,
        "found_at_done": int(value_at(time, found, finish) > vdd / 2),
        "found_edges": count_in(logic_edges(time, found, vdd, "rise"), finish, time[-1]),
        "pulses": 1,
    }
