"""Measurements shared by the benches' figure modules."""

import os

import numpy as np

from sahel.waves import crossing, edges

NOMINAL_SLOPE = 0.5e6

# Latency from the true peak to the start of the ramp, taken from the channel
# bench at tt and 0.5 V and used unchanged at every corner and amplitude
LATENCY = 28e-9


def supply(options=None):
    """Supply voltage of the run, from the environment or --vdd."""
    value = option(options or [], "--vdd", os.environ.get("SIGNOFF_VDD"))
    if value is None:
        raise ValueError("the supply voltage is unknown")
    return float(value)


def option(options, name, default=None):
    """Value that follows a --name in the option list."""
    if name in options:
        index = options.index(name)
        if index + 1 >= len(options):
            raise ValueError(f"{name} has no value")
        return options[index + 1]
    return default


def true_peak(time, value, start=None, stop=None, exclude=None, bridge=10e-9):
    """Time and value of the maximum.

    The maximum is refined by a parabola through three samples. exclude is a
    (start, stop) pair of times left out, such as the kick of a switch on the
    node. Where it cuts into the top of the pulse, a parabola fitted to the
    samples within bridge on either side of the gap stands in for them.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = np.ones_like(time, dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    kept = window.copy()
    if exclude is not None:
        kept &= (time < exclude[0]) | (time > exclude[1])
    indices = np.nonzero(kept)[0]
    if indices.size < 3:
        raise ValueError("too few samples for a peak")
    index = indices[np.argmax(value[indices])]
    if index in (np.nonzero(window)[0][0], np.nonzero(window)[0][-1]):
        raise ValueError("the maximum lies on the edge of the window")

    # bridge a gap that touches the top
    if not (kept[index - 1] and kept[index + 1]):
        near = kept & (time > exclude[0] - bridge) & (time < exclude[1] + bridge)
        if np.count_nonzero(near & (time < exclude[0])) < 3 or \
                np.count_nonzero(near & (time > exclude[1])) < 3:
            raise ValueError("too few samples round the excluded stretch")
        center = 0.5 * (exclude[0] + exclude[1])
        coefficients = np.polyfit(time[near] - center, value[near], 2)
        if coefficients[0] >= 0:
            raise ValueError("no maximum round the excluded stretch")
        vertex = -coefficients[1] / (2 * coefficients[0])
        return float(center + vertex), float(np.polyval(coefficients, vertex))

    t = time[index - 1:index + 2]
    v = value[index - 1:index + 2]
    coefficients = np.polyfit(t - t[1], v, 2)
    if coefficients[0] >= 0:
        return float(time[index]), float(value[index])
    vertex = -coefficients[1] / (2 * coefficients[0])
    vertex = float(np.clip(vertex, t[0] - t[1], t[2] - t[1]))
    return float(t[1] + vertex), float(np.polyval(coefficients, vertex))


def kick_window(time, write_enable, vdd, after=None):
    """Times round the opening of the input switch, whose charge kicks the pin."""
    opening = crossing(time, write_enable, vdd / 2, "fall", after)
    return opening - 1e-9, opening + 15e-9


def logic_edges(time, value, vdd, edge="rise"):
    """Times where a logic signal crosses half supply on the given edge."""
    return edges(time, value, vdd / 2, edge)


def first_logic_edge(time, value, vdd, edge="rise", after=None):
    return crossing(time, value, vdd / 2, edge, after)


def ramp_slope(time, value, start, stop, share=0.6):
    """Slope of a straight-line fit over the middle share of a window."""
    if stop <= start:
        raise ValueError("the ramp window is empty")
    middle = 0.5 * (start + stop)
    half = 0.5 * share * (stop - start)
    time = np.asarray(time, dtype=float)
    keep = (time >= middle - half) & (time <= middle + half)
    if np.count_nonzero(keep) < 5:
        raise ValueError("too few samples on the ramp")
    slope, _ = np.polyfit(time[keep], np.asarray(value, dtype=float)[keep], 1)
    return float(slope)


def mean_over(time, value, start, stop):
    """Time average of a waveform between two times, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise ValueError("the averaging window is empty or outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]])
    return float(np.trapezoid(v, t) / (stop - start))


def period_averages(time, value, boundaries):
    """Average of a waveform over each interval between successive boundaries."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    at_boundaries = np.interp(boundaries, time, integral)
    return np.diff(at_boundaries) / np.diff(boundaries)


def count_in(times, start, stop):
    times = np.asarray(times)
    return int(np.count_nonzero((times > start) & (times < stop)))


def match_events(found_rises, peak_times, early=60e-9, late=150e-9):
    """Pair each rise of FOUND with the pulse whose peak it follows.

    A rise from early before to late after a peak belongs to that pulse, and
    only the first one does. Returns the pairs (peak index, rise time), the
    number of false events (rises that belong to no pulse) and the number of
    lost events (pulses without a rise).
    """
    peaks = np.asarray(peak_times, dtype=float)
    taken = {}
    false_events = 0
    for rise in np.asarray(found_rises, dtype=float):
        near = np.nonzero((rise >= peaks - early) & (rise <= peaks + late))[0]
        free = [index for index in near if index not in taken]
        if free:
            taken[free[0]] = float(rise)
        else:
            false_events += 1
    pairs = sorted(taken.items())
    return pairs, false_events, int(peaks.size - len(pairs))


def pulse_starts(time, source, baseline=0.2, lift=0.02):
    """Times where the source leaves its baseline, one a pulse."""
    return edges(time, source, baseline + lift, "rise")


def read_events(time, vectors, vdd, settle=4e-7, after=0.0):
    """Every pulse of a record, whether FOUND caught it and what was read.

    Each pulse's true peak is taken at the pin within 0.5 us of its start,
    leaving out the kick of S_in. An event is read when READ rises while its
    FOUND is high; the held value is taken settle after that rise, or 5 ns
    before READ falls if the read is shorter. Rises of FOUND before after
    (the release of reset) are no events.
    """
    source, pin, pdout, found, read, wr = (vectors[name] for name in (
        "v(src)", "v(in)", "v(pdout)", "v(found)", "v(read)", "v(wr)"))
    peaks = []
    for start in pulse_starts(time, source):
        stop = start + 0.5e-6
        opening = edges(time, wr, vdd / 2, "fall")
        opening = opening[(opening > start) & (opening < stop)]
        kick = (opening[0] - 1e-9, opening[0] + 15e-9) if opening.size else None
        peaks.append(true_peak(time, pin, start=start, stop=stop, exclude=kick))
    if not peaks:
        raise ValueError("no pulse in the record")

    found_rises = edges(time, found, vdd / 2, "rise")
    found_rises = found_rises[found_rises > after]
    found_falls = edges(time, found, vdd / 2, "fall")
    read_rises = edges(time, read, vdd / 2, "rise")
    read_falls = edges(time, read, vdd / 2, "fall")
    pairs, false_events, _ = match_events(found_rises, [peak for peak, _ in peaks])
    errors = []
    for index, found_at in pairs:
        clear = found_falls[found_falls > found_at]
        clear = clear[0] if clear.size else time[-1]
        reads = read_rises[(read_rises > found_at) & (read_rises < clear)]
        if reads.size == 0:
            continue
        ends = read_falls[read_falls > reads[0]]
        taken = reads[0] + settle
        if ends.size and ends[0] - 5e-9 < taken:
            taken = ends[0] - 5e-9
        held = float(np.interp(taken, time, pdout))
        errors.append((index, 1e3 * (held - peaks[index][1])))
    return {
        "pulses": len(peaks),
        "found_edges": int(found_rises.size),
        "reads": int(read_rises.size),
        "false_events": false_events,
        "lost_events": len(peaks) - len(errors),
        "errors": errors,
        "peaks": peaks,
    }
