"""Figures of the re-arming bench: false events and the worst error of the events kept."""

import pathlib

import numpy as np

from sahel.measure import first_logic_edge, logic_edges, read_events, supply
from sahel.waves import crossing, need, read_wrdata


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "rearm.dat")
    time, pin, armed, _ = need(vectors, "time", "v(in)", "v(armed)", "v(rst_n)")
    release = first_logic_edge(time, vectors["v(rst_n)"], vdd, "rise")
    events = read_events(time, vectors, vdd, after=release)
    if not events["errors"]:
        raise ValueError("no event was read")

    # arming edge against the crossing of VTH, for every test pulse
    arm_rises = logic_edges(time, armed, vdd, "rise")
    pairs = []
    for index in range(1, events["pulses"], 2):
        peak_time = events["peaks"][index][0]
        cross = crossing(time, pin, 0.25, "rise", peak_time - 0.3e-6)
        near = arm_rises[np.abs(arm_rises - cross) < 0.5e-6]
        kept = any(pulse == index for pulse, _ in events["errors"])
        if near.size:
            pairs.append(("arm_after_cross_ns", 1e9 * (near[0] - cross)))
        pairs.append(("test_kept", int(kept)))

    errors = [error for _, error in events["errors"]]
    pairs += [
        ("worst_error_mv", max(errors, key=abs)),
        ("kept", len(errors)),
        ("pulses", events["pulses"]),
        ("false_events", events["false_events"]),
        ("lost_events", events["lost_events"]),
    ]
    return pairs
