import numpy as np
import pytest

from sahel.benches import early_read, rearm
from sahel.measure import match_events, read_events
from sahel.pulses import crrc2
from synthetic import VDD, square, write

OPTIONS = ["--vdd", "1.8"]


def test_match_pairs_each_peak_once():
    pairs, false_events, lost = match_events([1.02e-6, 3.01e-6, 3.05e-6], [1e-6, 2e-6, 3e-6])
    assert pairs == [(0, 1.02e-6), (2, 3.01e-6)]
    assert false_events == 1
    assert lost == 1


def test_match_counts_a_rise_far_from_every_peak_as_false():
    pairs, false_events, lost = match_events([0.5e-6], [1e-6])
    assert pairs == [] and false_events == 1 and lost == 1


def record(events, stop, early=()):
    """Pulses (start, peak, held, found delay, read delay, read length) and early requests."""
    time = np.arange(0, stop, 1e-9)
    src = 0.2 + 0 * time
    found = 0 * time
    read = 0 * time
    rreq = 0 * time
    pdout = 0 * time
    wr = VDD + 0 * time
    armed = VDD + 0 * time
    rst_n = square(time, 0.3e-6, 1)
    for start, peak, held, found_delay, read_delay, length in events:
        src = src + (peak - 0.2) * crrc2((time - start) / 200e-9)
        if found_delay is None:
            continue
        peak_time = start + 200e-9
        found_at = peak_time + found_delay
        read_at = peak_time + read_delay
        found += square(time, found_at, read_at + length + 0.2e-6)
        wr -= square(time, found_at + 5e-9, read_at + length + 0.2e-6)
        read += square(time, read_at, read_at + length)
        rreq += square(time, read_at, read_at + length)
        pdout = np.where((time >= read_at) & (time < read_at + length), held, pdout)
    for rise in early:
        rreq += square(time, rise, rise + 0.3e-6)
    return time, {"v(src)": src, "v(in)": src, "v(pdout)": pdout, "v(found)": found,
                  "v(read)": read, "v(rreq)": rreq, "v(wr)": wr, "v(armed)": armed,
                  "v(rst_n)": rst_n}


def test_read_events_known_answers():
    time, columns = record([(1e-6, 0.7, 0.702, 20e-9, 0.6e-6, 0.45e-6),
                            (3e-6, 0.5, 0.4985, 25e-9, 0.3e-6, 60e-9)], 5e-6)
    events = read_events(time, columns, VDD)
    assert events["pulses"] == 2
    assert events["false_events"] == 0 and events["lost_events"] == 0
    assert [index for index, _ in events["errors"]] == [0, 1]
    assert [error for _, error in events["errors"]] == pytest.approx([2.0, -1.5], abs=0.05)


def test_read_events_counts_an_unread_event_as_lost():
    time, columns = record([(1e-6, 0.7, 0.702, 20e-9, 0.6e-6, 0.45e-6)], 3e-6)
    columns["v(read)"] = 0 * time
    events = read_events(time, columns, VDD)
    assert events["lost_events"] == 1 and events["errors"] == []


def test_read_events_fails_without_a_pulse():
    time, columns = record([], 2e-6)
    with pytest.raises(ValueError):
        read_events(time, columns, VDD)


def test_early_read_figures(tmp_path):
    time, columns = record([(0.8e-6, 0.7, 0.7012, 20e-9, 0.6e-6, 0.45e-6),
                            (2.9e-6, 0.5, 0.4990, 20e-9, 0.3e-6, 0.2e-6),
                            (4.3e-6, 0.3, 0.3005, 20e-9, 0.3e-6, 0.45e-6)], 5.5e-6,
                           early=[0.95e-6])
    write(tmp_path / "early_read.dat", time, columns)
    pairs = early_read.figures(tmp_path, OPTIONS)
    values = dict(pairs)
    assert [v for n, v in pairs if n == "read_error_mv"] == pytest.approx([1.2, -1.0, 0.5], abs=0.05)
    assert values["false_events"] == 0 and values["lost_events"] == 0
    assert values["pulses"] == 3 and values["reads"] == 3


def test_early_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        early_read.figures(tmp_path, OPTIONS)


@pytest.mark.parametrize("order", [1, -1])
def test_rearm_reports_the_worst_kept_error(tmp_path, order):
    helds = [(0.7, 0.7015), (0.7, 0.6975)][::order]
    events = []
    for k, (peak, held) in enumerate(helds):
        events.append((0.8e-6 + 4e-6 * k, peak, peak + 0.0005, 20e-9, 0.3e-6, 0.45e-6))
        events.append((2.8e-6 + 4e-6 * k, peak, held, 20e-9, 0.6e-6, 0.45e-6))
    time, columns = record(events, 9e-6)
    write(tmp_path / "rearm.dat", time, columns)
    values = dict(rearm.figures(tmp_path, OPTIONS))
    assert values["worst_error_mv"] == pytest.approx(-2.5, abs=0.05)
    assert values["kept"] == 4 and values["false_events"] == 0


def test_rearm_counts_a_lost_test_pulse(tmp_path):
    events = [(0.8e-6, 0.3, 0.3005, 20e-9, 0.3e-6, 0.45e-6), (2.0e-6, 0.3, 0.3, None, 0, 0)]
    time, columns = record(events, 4e-6)
    write(tmp_path / "rearm.dat", time, columns)
    pairs = rearm.figures(tmp_path, OPTIONS)
    values = dict(pairs)
    assert values["lost_events"] == 1 and values["false_events"] == 0
    assert values["test_kept"] == 0


def test_early_read_leaves_out_a_glitch_before_reset_release(tmp_path):
    time, columns = record([(0.8e-6, 0.7, 0.7012, 20e-9, 0.6e-6, 0.45e-6)], 2.5e-6)
    columns["v(found)"] = columns["v(found)"] + square(time, 0.05e-6, 0.1e-6)
    write(tmp_path / "early_read.dat", time, columns)
    values = dict(early_read.figures(tmp_path, OPTIONS))
    assert values["false_events"] == 0

    columns["v(found)"] = columns["v(found)"] + square(time, 0.5e-6, 0.55e-6)
    write(tmp_path / "early_read.dat", time, columns)
    values = dict(early_read.figures(tmp_path, OPTIONS))
    assert values["false_events"] == 1
