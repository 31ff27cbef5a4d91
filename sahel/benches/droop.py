"""Figures of the droop bench: the held peak over a 10 us read, and D against H in hold."""

import pathlib

import numpy as np

from sahel.measure import first_logic_edge, option, supply
from sahel.waves import need, read_wrdata, value_at


def worst_over(time, value, start, stop):
    """Sample of largest magnitude between two times, with its sign."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise ValueError("the window lies outside the record")
    values = np.asarray(value, dtype=float)[inside]
    return float(values[np.argmax(np.abs(values))])


def figures(run_dir, options):
    vdd = supply(options)
    settle = float(option(options, "--settle", "4e-7"))
    hold = float(option(options, "--hold", "1e-5"))
    vectors = read_wrdata(pathlib.Path(run_dir) / "droop.dat")
    time, pdout, rreq, h, d, vth, src = need(
        vectors, "time", "v(pdout)", "v(rreq)", "h", "d", "v(vth)", "v(src)")

    # droop from the settled read over the hold
    read_start = first_logic_edge(time, rreq, vdd, "rise")
    first = value_at(time, pdout, read_start + settle)
    last = value_at(time, pdout, read_start + settle + hold)

    # voltage across S_h over the same stretch, which the guard S_gd holds near zero
    across = worst_over(time, d - h, read_start + settle, read_start + settle + hold)

    # H against VTH in arm, as reset left it
    pulse_start = time[np.nonzero(src > src[0] + 1e-3)[0][0]]
    offset = value_at(time, h - vth, pulse_start)
    return {
        "droop_mv": 1e3 * (last - first),
        "hold_d_minus_h_mv": 1e3 * across,
        "arm_offset_mv": 1e3 * offset,
    }
