"""Figures of the peak bench: held amplitude against the true peak."""

import pathlib

from sahel.measure import first_logic_edge, kick_window, option, supply, true_peak
from sahel.waves import need, read_wrdata, value_at


def figures(run_dir, options):
    vdd = supply(options)
    settle = float(option(options, "--settle", "4e-7"))
    after = float(option(options, "--after", "0"))
    vectors = read_wrdata(pathlib.Path(run_dir) / "peak.dat")
    time, pin, pdout, pk, rreq, wr = need(
        vectors, "time", "v(in)", "v(pdout)", "v(pk)", "v(rreq)", "v(wr)")

    # true peak, leaving out the kick of S_in on the input pin
    read_start = first_logic_edge(time, rreq, vdd, "rise", after=after)
    kick = kick_window(time, wr, vdd, after=after)
    peak_time, peak_value = true_peak(time, pin, start=after, stop=read_start, exclude=kick)
    pk_fall = first_logic_edge(time, pk, vdd, "fall", after=after)
    trip = first_logic_edge(time, pk, vdd, "rise", after=pk_fall)

    held = value_at(time, pdout, read_start + settle)
    return {
        "error_mv": 1e3 * (held - peak_value),
        "trip_ns": 1e9 * (trip - peak_time),
        "peak_v": peak_value,
    }
