"""Figures of the re-arming bench: false events, the test pulses kept and when the channel armed on them."""

import pathlib

from sahel.measure import first_logic_edge, logic_edges, read_events, supply
from sahel.waves import crossing, need, read_wrdata, value_at

THRESHOLD = 0.25


def arming(time, pin, armed, arm_rises, peak_time, vdd):
    """Delay from a pulse's crossing of VTH to the arming that caught it, or None.

    The channel armed on the pulse when ARMED is still high as the pulse falls
    back through VTH, and the arming is the last rise of ARMED before that.
    """
    rise = crossing(time, pin, THRESHOLD, "rise", peak_time - 0.3e-6)
    fall = crossing(time, pin, THRESHOLD, "fall", peak_time)
    if value_at(time, armed, fall) < vdd / 2:
        return None
    earlier = arm_rises[arm_rises < fall]
    if earlier.size == 0:
        raise ValueError("ARMED is high with no rise before it")
    return earlier[-1] - rise


def figures(run_dir, options):
    vdd = supply(options)
    vectors = read_wrdata(pathlib.Path(run_dir) / "rearm.dat")
    time, pin, armed, rst_n = need(vectors, "time", "v(in)", "v(armed)", "v(rst_n)")
    release = first_logic_edge(time, rst_n, vdd, "rise")
    events = read_events(time, vectors, vdd, after=release)
    if not events["errors"]:
        raise ValueError("no event was read")
    if events["pulses"] % 2:
        raise ValueError(f"{events['pulses']} pulses do not pair into primers and test pulses")

    # arming and outcome of every test pulse
    arm_rises = logic_edges(time, armed, vdd, "rise")
    read = {index for index, _ in events["errors"]}
    pairs = []
    delays = []
    kept = 0
    for index in range(1, events["pulses"], 2):
        delay = arming(time, pin, armed, arm_rises, events["peaks"][index][0], vdd)
        if delay is not None:
            delays.append(1e9 * delay)
            pairs.append(("arm_after_cross_ns", 1e9 * delay))
        kept += index in read
        pairs.append(("test_kept", int(index in read)))
    if not delays:
        raise ValueError("the channel armed on no test pulse")

    errors = [error for _, error in events["errors"]]
    pairs += [
        ("worst_arm_after_cross_ns", max(delays)),
        ("test_kept_total", kept),
        ("worst_error_mv", max(errors, key=abs)),
        ("kept", len(errors)),
        ("pulses", events["pulses"]),
        ("false_events", events["false_events"]),
        ("lost_events", events["lost_events"]),
    ]
    return pairs
