"""Tests of the start-up figures."""

import os
import shutil

import numpy as np
import pytest

from sahel.benches import startup

CASES = os.path.join(os.path.dirname(__file__), "cases", "startup")
RAMP_END = 10e-6


def write_run(folder, taus, finals=(2e-6, 1e-6, 1e-6, 1e-6), drift=0.0, stop=30e-6):
    """Write a run whose outputs settle exponentially from the end of the ramp."""
    time = np.linspace(0, stop, 30001)
    ramp = np.clip(time / RAMP_END, 0, 1) * 1.8
    columns = [time, ramp]
    for tau, final in zip(taus, finals):
        after = np.clip(time - RAMP_END, 0, None)
        current = final * (1 - np.exp(-after / tau)) if tau else np.full_like(time, final)
        columns.append(current * (1 + drift * time / stop))
    columns.append(np.full_like(time, 8e-6))
    header = "time ramp ib_pd ib_pk ib_tac ib_ref idd"
    np.savetxt(os.path.join(folder, "startup.txt"), np.column_stack(columns), header=header, comments="")
    return str(folder)


def test_known_settling(tmp_path):
    print("exponential settling with tau 0.5 us")
    figures = startup.figures(write_run(tmp_path, [0.5e-6, 0.2e-6, 0.2e-6, 0.2e-6]), [])
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(50), abs=0.01)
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
    assert slow_first["settle_us"] == pytest.approx(np.log(50), abs=0.01)
    assert slow_last["settle_us"] == pytest.approx(np.log(50), abs=0.01)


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


def test_missing_file_fails(tmp_path):
    print("no startup.txt")
    with pytest.raises(ValueError):
        startup.figures(str(tmp_path), [])


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt"])
def test_garbled_file_fails(tmp_path, case):
    print(f"damaged file {case}")
    shutil.copy(os.path.join(CASES, case), tmp_path / "startup.txt")
    with pytest.raises(ValueError):
        startup.figures(str(tmp_path), [])


def test_missing_vector_fails(tmp_path):
    print("a run without the supply current")
    folder = write_run(tmp_path, [0.2e-6] * 4)
    path = os.path.join(folder, "startup.txt")
    with open(path) as handle:
        lines = [" ".join(line.split()[:-1]) for line in handle]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        startup.figures(folder, [])
