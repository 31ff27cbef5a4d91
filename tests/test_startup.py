"""Tests of the start-up figures."""

import os
import shutil

import numpy as np
import pytest

from sahel.benches import startup

CASES = os.path.join(os.path.dirname(__file__), "cases", "startup")
RAMP_END = 10e-6
FAST_RAMP_END = 0.1e-6
PERIOD = 100e-9


def write_file(path, ramp_end, taus, finals, drift, stop, reference):
    """One ramp's record: outputs that settle exponentially from the end of the
    ramp, and a ramp current that decays onto its final value."""
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    ramp = np.clip(time / ramp_end, 0, 1) * 1.8
    after = np.clip(time - ramp_end, 0, None)
    columns = [time, ramp]
    for tau, final in zip(taus, finals):
        current = final * (1 - np.exp(-after / tau)) if tau else np.full_like(time, final)
        columns.append(current * (1 + drift * time / stop))
    columns.append(np.full_like(time, 8e-6))
    phase = ((time - ramp_end) % PERIOD) / PERIOD
    columns.append(np.where((time >= ramp_end) & (phase < 0.5), 1.8, 0.0))
    initial, tau, final = reference
    ripple = 0.05 * final * np.sin(2 * np.pi * phase)
    iramp = final * (1 + initial * np.exp(-after / tau)) if tau else np.full_like(time, final)
    columns.append(np.where(time >= ramp_end, iramp + ripple, 0.0))
    header = "time ramp ib_pd ib_pk ib_tac ib_ref idd clk iramp"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def write_run(folder, taus, finals=(2e-6, 1e-6, 1e-6, 1e-6), drift=0.0, stop=30e-6,
              reference=(0.0, 0.0, 1e-6), fast_reference=(0.0, 0.0, 1e-6), fast_taus=None):
    """Write the slow and the fast ramp's records."""
    write_file(os.path.join(folder, "startup.txt"), RAMP_END, taus, finals, drift, stop, reference)
    write_file(os.path.join(folder, "startup_fast.txt"), FAST_RAMP_END, fast_taus or taus,
               finals, drift, stop - RAMP_END + FAST_RAMP_END, fast_reference)
    return str(folder)


def reference_settling(initial, tau):
    """Settling time of an exponential error onto the 0.1 % band."""
    return tau * np.log(initial / 1e-3)


def test_known_settling(tmp_path):
    print("exponential settling with tau 0.5 us")
    figures = startup.figures(write_run(tmp_path, [0.5e-6, 0.2e-6, 0.2e-6, 0.2e-6]), [])
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(50), abs=PERIOD * 1e6)
    assert figures["ib_pd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ib_pk_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(8.0, rel=1e-3)


def test_already_settled(tmp_path):
    print("outputs at their final value when the ramp ends")
    figures = startup.figures(write_run(tmp_path, [0, 0, 0, 0]), [])
    assert figures["settle_us"] == 0.0


def test_worst_output_in_both_orders(tmp_path):
    print("slowest output first, then last")
    slow_first = startup.figures(write_run(tmp_path, [1e-6, 0.1e-6, 0.1e-6, 0.1e-6]), [])
    slow_last = startup.figures(write_run(tmp_path, [0.1e-6, 0.1e-6, 0.1e-6, 1e-6]), [])
    assert slow_first["settle_us"] == pytest.approx(np.log(50), abs=PERIOD * 1e6)
    assert slow_last["settle_us"] == pytest.approx(np.log(50), abs=PERIOD * 1e6)


def test_drifting_current_fails(tmp_path):
    print("a current that keeps drifting")
    with pytest.raises(ValueError):
        startup.figures(write_run(tmp_path, [0.2e-6] * 4, drift=0.2), [])


def test_late_settling_fails(tmp_path):
    print("a current that settles inside the final window")
    with pytest.raises(ValueError):
        startup.figures(write_run(tmp_path, [5e-6] * 4, stop=16e-6), [])


def test_dead_generator_fails(tmp_path):
    print("a generator that never starts")
    with pytest.raises(ValueError):
        startup.figures(write_run(tmp_path, [0] * 4, finals=(0, 0, 0, 0)), [])


def test_reference_settling(tmp_path):
    print("ramp current 50 % high at the end of the ramp, tau 0.5 us")
    figures = startup.figures(write_run(tmp_path, [0.2e-6] * 4, reference=(0.5, 0.5e-6, 1e-6)), [])
    assert figures["iref_settle_us"] == pytest.approx(1e6 * reference_settling(0.5, 0.5e-6), abs=0.3)
    assert figures["ramp_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["fast_iref_settle_us"] == pytest.approx(0.0, abs=0.15)


def test_reference_settling_from_below(tmp_path):
    print("ramp current 30 % low after the fast ramp, tau 1 us")
    figures = startup.figures(write_run(tmp_path, [0.2e-6] * 4, fast_reference=(-0.3, 1e-6, 1e-6)), [])
    assert figures["fast_iref_settle_us"] == pytest.approx(1e6 * reference_settling(0.3, 1e-6), abs=0.3)
    assert figures["iref_settle_us"] == pytest.approx(0.0, abs=0.15)


def test_fast_ramp_bias_settling(tmp_path):
    print("bias outputs slower after the fast ramp")
    folder = write_run(tmp_path, [0.1e-6] * 4, fast_taus=[0.1e-6, 1e-6, 0.1e-6, 0.1e-6])
    figures = startup.figures(folder, [])
    assert figures["settle_us"] == pytest.approx(0.1 * np.log(50), abs=PERIOD * 1e6)
    assert figures["fast_settle_us"] == pytest.approx(np.log(50), abs=PERIOD * 1e6)


def test_unsettled_reference_fails(tmp_path):
    print("ramp current still 2 % off at the end of the record")
    with pytest.raises(ValueError):
        startup.figures(write_run(tmp_path, [0.2e-6] * 4, reference=(0.5, 4e-6, 1e-6), stop=20e-6), [])


def test_dead_reference_fails(tmp_path):
    print("a reference that never starts")
    with pytest.raises(ValueError):
        startup.figures(write_run(tmp_path, [0.2e-6] * 4, reference=(0.0, 0.0, 0.0)), [])


def test_missing_fast_record_fails(tmp_path):
    print("no record of the fast ramp")
    folder = write_run(tmp_path, [0.2e-6] * 4)
    os.remove(os.path.join(folder, "startup_fast.txt"))
    with pytest.raises(ValueError):
        startup.figures(folder, [])


def test_missing_file_fails(tmp_path):
    print("no startup.txt")
    with pytest.raises(ValueError):
        startup.figures(str(tmp_path), [])


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt"])
def test_garbled_file_fails(tmp_path, case):
    print(f"damaged file {case}")
    write_run(tmp_path, [0.2e-6] * 4)
    shutil.copy(os.path.join(CASES, case), tmp_path / "startup.txt")
    with pytest.raises(ValueError):
        startup.figures(str(tmp_path), [])


def test_missing_vector_fails(tmp_path):
    print("a run without the ramp current")
    folder = write_run(tmp_path, [0.2e-6] * 4)
    path = os.path.join(folder, "startup.txt")
    with open(path) as handle:
        lines = [" ".join(line.split()[:-1]) for line in handle]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        startup.figures(folder, [])
