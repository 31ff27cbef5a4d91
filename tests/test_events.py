import pathlib
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from sahel.benches import early_read, rearm
from sahel.measure import match_events, read_events
from sahel.pulses import crrc2
from synthetic import VDD, square, write

OPTIONS = ["--vdd", "1.8"]
CASES = pathlib.Path(__file__).parent / "cases"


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
    columns["v(armed)"] = square(time, 0.5e-6, 1)
    write(tmp_path / "rearm.dat", time, columns)
    values = dict(rearm.figures(tmp_path, OPTIONS))
    assert values["worst_error_mv"] == pytest.approx(-2.5, abs=0.05)
    assert values["kept"] == 4 and values["false_events"] == 0


def rearm_record(tests, amplitude=0.3):
    """Primer and test pulse pairs, 3 us apart, with ARMED driven as the logic would.

    Each test is (arming delay after the crossing of VTH, or None when the
    channel arms only after the pulse, and whether FOUND catches the pulse).
    The primers are armed, found and read.
    """
    time = np.arange(0, 0.8e-6 + 3e-6 * len(tests) + 1e-6, 1e-9)
    height = amplitude - 0.2
    to_threshold = 200e-9 * brentq(lambda x: height * crrc2(x) - 0.05, 1e-3, 1.0)
    above = 200e-9 * brentq(lambda x: height * crrc2(x) - 0.05, 1.0, 10.0) - to_threshold
    src = 0.2 + 0 * time
    found = 0 * time
    read = 0 * time
    pdout = 0 * time
    wr = VDD + 0 * time
    armed = 0 * time
    armed_from = 0.4e-6

    def capture(start, peak):
        nonlocal found, read, pdout, wr
        peak_time = start + 200e-9
        read_at = peak_time + 0.4e-6
        found += square(time, peak_time + 20e-9, read_at + 0.45e-6)
        wr -= square(time, peak_time + 25e-9, read_at + 0.45e-6)
        read += square(time, read_at, read_at + 0.45e-6)
        pdout = np.where((time >= read_at) & (time < read_at + 0.45e-6), peak + 0.5e-3, pdout)
        return read_at + 0.55e-6

    for k, (delay, caught) in enumerate(tests):
        primer = 0.8e-6 + 3e-6 * k
        src = src + height * crrc2((time - primer) / 200e-9)
        disarm = capture(primer, amplitude)
        armed += square(time, armed_from, disarm)

        start = primer + 1.5e-6
        cross = start + to_threshold
        src = src + height * crrc2((time - start) / 200e-9)
        armed_from = cross + 0.3e-6 + above if delay is None else cross + delay
        if caught:
            armed_from_next = capture(start, amplitude)
            armed += square(time, armed_from, armed_from_next)
            armed_from = armed_from_next + 0.4e-6
    armed += square(time, armed_from, time[-1] + 1e-6)
    return time, {"v(src)": src, "v(in)": src, "v(pdout)": pdout, "v(found)": found,
                  "v(read)": read, "v(rreq)": read, "v(wr)": wr, "v(armed)": armed,
                  "v(rst_n)": square(time, 0.3e-6, 1)}


def rearm_figures(tmp_path, tests, amplitude=0.3):
    time, columns = rearm_record(tests, amplitude)
    write(tmp_path / "rearm.dat", time, columns)
    return rearm.figures(tmp_path, OPTIONS)


@pytest.mark.parametrize("amplitude", [0.3, 0.7])
def test_rearm_arming_delays_known_answers(tmp_path, amplitude):
    print(f"test pulses of {amplitude} V: two not armed on, one armed at the crossing, one 99 ns before")
    pairs = rearm_figures(tmp_path, [(None, False), (None, False), (1e-9, True), (-99e-9, True)], amplitude)
    values = dict(pairs)
    assert [v for n, v in pairs if n == "arm_after_cross_ns"] == pytest.approx([1.0, -99.0], abs=0.2)
    assert [v for n, v in pairs if n == "test_kept"] == [0, 0, 1, 1]
    assert values["worst_arm_after_cross_ns"] == pytest.approx(1.0, abs=0.2)
    assert values["test_kept_total"] == 2
    assert values["false_events"] == 0 and values["lost_events"] == 2


@pytest.mark.parametrize("delays, worst", [((50e-9, 100e-9), 100), ((100e-9, 50e-9), 100),
                                           ((-99e-9, 1e-9), 1), ((1e-9, -99e-9), 1)])
def test_rearm_worst_arming_delay_in_both_orders(tmp_path, delays, worst):
    print(f"arming {1e9 * delays[0]:.0f} and {1e9 * delays[1]:.0f} ns after the crossing")
    values = dict(rearm_figures(tmp_path, [(delay, True) for delay in delays]))
    assert values["worst_arm_after_cross_ns"] == pytest.approx(worst, abs=0.2)
    assert values["test_kept_total"] == 2


def test_rearm_counts_a_lost_test_pulse(tmp_path):
    print("test pulse armed on and never found")
    pairs = rearm_figures(tmp_path, [(1e-9, False), (-99e-9, True)])
    values = dict(pairs)
    assert [v for n, v in pairs if n == "test_kept"] == [0, 1]
    assert values["test_kept_total"] == 1
    assert values["lost_events"] == 1 and values["false_events"] == 0
    assert [v for n, v in pairs if n == "arm_after_cross_ns"] == pytest.approx([1.0, -99.0], abs=0.2)


def test_rearm_fails_when_no_test_pulse_was_armed_on(tmp_path):
    print("no arming on any test pulse")
    with pytest.raises(ValueError):
        rearm_figures(tmp_path, [(None, False), (None, False)])


def test_rearm_fails_on_an_unpaired_pulse(tmp_path):
    print("a primer without its test pulse")
    time, columns = rearm_record([(1e-9, True)])
    columns["v(src)"] = columns["v(src)"] + 0.1 * crrc2((time - 3.4e-6) / 200e-9)
    columns["v(in)"] = columns["v(src)"]
    write(tmp_path / "rearm.dat", time, columns)
    with pytest.raises(ValueError):
        rearm.figures(tmp_path, OPTIONS)


def test_rearm_fails_on_a_missing_file(tmp_path):
    print("missing record")
    with pytest.raises(ValueError):
        rearm.figures(tmp_path, OPTIONS)


def test_rearm_fails_on_a_garbled_file(tmp_path):
    print("garbled record")
    shutil.copy(CASES / "rearm_garbled.dat", tmp_path / "rearm.dat")
    with pytest.raises(ValueError):
        rearm.figures(tmp_path, OPTIONS)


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
