"""Figures of the early-read bench: requests before the peak and shorter than a period."""

import pathlib

from sahel.measure import read_events, supply
from sahel.waves import need, read_wrdata


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "early_read.dat")
    time, *_ = need(vectors, "time", "v(src)", "v(in)", "v(pdout)", "v(found)", "v(read)",
                    "v(wr)")
    events = read_events(time, vectors, vdd)

    pairs = [("read_error_mv", error) for _, error in events["errors"]]
    pairs += [(name, events[name]) for name in
              ("pulses", "found_edges", "reads", "false_events", "lost_events")]
    return pairs
