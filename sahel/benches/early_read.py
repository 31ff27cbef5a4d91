"""Figures of the early-read bench: requests before the peak and shorter than a period."""

import pathlib

from sahel.measure import first_logic_edge, read_events, supply
from sahel.waves import need, read_wrdata


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "early_read.dat")
    time, *_ = need(vectors, "time", "v(src)", "v(in)", "v(pdout)", "v(found)", "v(read)",
                    "v(wr)", "v(rst_n)")
    release = first_logic_edge(time, vectors["v(rst_n)"], vdd, "rise")
    events = read_events(time, vectors, vdd, after=release)

    pairs = [("read_error_mv", error) for _, error in events["errors"]]
    pairs += [(name, events[name]) for name in
              ("pulses", "found_edges", "reads", "false_events", "lost_events")]
    return pairs
