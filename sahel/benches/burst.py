"""Figures of the burst bench: every pulse's amplitude and time after calibration."""

import pathlib

from sahel.benches.channel import event
from sahel.measure import count_in, first_logic_edge, logic_edges, option, supply
from sahel.waves import edges, need, read_wrdata


def figures(run_dir, options):
    vdd = supply(options)
    settle = float(option(options, "--settle", "4e-7"))
    vectors = read_wrdata(pathlib.Path(run_dir) / "burst.dat")
    time, src, found, done = need(vectors, "time", "v(src)", "v(found)", "v(done)")

    # pulses leave the 0.2 V baseline at the source
    finish = first_logic_edge(time, done, vdd, "rise")
    starts = edges(time, src, 0.25, "rise")
    starts = starts[starts > finish]
    if starts.size == 0:
        raise ValueError("no pulse after calibration")

    amplitude, stamp = [], []
    for start in starts:
        result = event(time, vectors, vdd, settle, start - 20e-9)
        amplitude.append(result["amp_error_mv"])
        stamp.append(result["time_error_ns"])

    # one line a pulse, each judged on its own
    rises = logic_edges(time, found, vdd, "rise")
    pairs = [("amp_error_mv", value) for value in amplitude]
    pairs += [("time_error_ns", value) for value in stamp]
    pairs += [
        ("worst_amp_error_mv", max(amplitude, key=abs)),
        ("worst_time_error_ns", max(stamp, key=abs)),
        ("found_edges", count_in(rises, finish, time[-1])),
        ("pulses", int(starts.size)),
    ]
    return pairs
