"""Figures of the droop bench: the held peak over a 10 us read, and H in arm."""

import pathlib

import numpy as np

from sahel.measure import first_logic_edge, option, ramp_slope, supply
from sahel.waves import need, read_wrdata, value_at


def figures(run_dir, options):
    vdd = supply(options)
    settle = float(option(options, "--settle", "4e-7"))
    hold = float(option(options, "--hold", "1e-5"))
    arm_window = float(option(options, "--arm-window", "1e-6"))
    vectors = read_wrdata(pathlib.Path(run_dir) / "droop.dat")
    time, pdout, rreq, h, vth, src = need(
        vectors, "time", "v(pdout)", "v(rreq)", "h", "v(vth)", "v(src)")

    # droop from the settled read over the hold
    read_start = first_logic_edge(time, rreq, vdd, "rise")
    first = value_at(time, pdout, read_start + settle)
    last = value_at(time, pdout, read_start + settle + hold)

    # drift of H in arm, before the pulse leaves the baseline
    pulse_start = time[np.nonzero(src > src[0] + 1e-3)[0][0]]
    drift = ramp_slope(time, h, pulse_start - arm_window, pulse_start, share=1.0)
    offset = value_at(time, h - vth, pulse_start)
    return {
        "droop_mv": 1e3 * (last - first),
        "arm_drift_mv_per_ms": drift,
        "arm_offset_mv": 1e3 * offset,
    }
