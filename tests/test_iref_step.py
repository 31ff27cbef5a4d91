import pathlib
import shutil

import numpy as np
import pytest

from sahel.benches import iref_step
from synthetic import write

PERIOD = 100e-9
CASES = pathlib.Path(__file__).parent / "cases"



def record(tmp_path, levels, rising=True):
    """Ramp current that holds one level per clock period, with a large ripple inside each period."""
    time = np.arange(0, len(levels) * PERIOD, 0.5e-9)
    period = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    phase = (time % PERIOD) / PERIOD
    ripple = 0.8e-6 * (phase - 0.5)
    clk = np.where(phase < 0.5, 1.8, 0.0)
    step_time = 30 * PERIOD + 20e-9
    trim = np.where(time > step_time, 1.8, 0.0) if rising else np.where(time > step_time, 0.0, 1.8)
    current = np.asarray(levels)[period] * 1e-6 + ripple
    write(tmp_path / "iref_step.dat", time, {
        "v(clk)": clk, "v(trim0)": trim, "i(vout)": current, "i(viref)": -1e-6 + 0 * time})
    return iref_step.figures(tmp_path, ["--vdd", "1.8"])


def levels(before, after_shape):
    return [before] * 30 + [0.5 * (before + after_shape[0])] + after_shape


def test_rising_step_overshoot(tmp_path):
    print("rising step with 15 % then 8 % overshoot")
    shape = [2.15, 2.08, 1.99] + [2.0] * 30
    result = record(tmp_path, levels(1.0, shape))
    assert result["overshoot_pct"] == pytest.approx(15, abs=0.1)
    assert result["initial_ua"] == pytest.approx(1.0, abs=5e-3)
    assert result["final_ua"] == pytest.approx(2.0, abs=5e-3)


def test_worst_overshoot_in_either_order(tmp_path):
    print("overshoots of 8 % and 15 % in both orders")
    first = record(tmp_path, levels(1.0, [2.08, 2.0, 2.15] + [2.0] * 30))
    second = record(tmp_path, levels(1.0, [2.15, 2.0, 2.08] + [2.0] * 30))
    assert first["overshoot_pct"] == pytest.approx(15, abs=0.1)
    assert second["overshoot_pct"] == pytest.approx(15, abs=0.1)


def test_falling_step_counts_undershoot(tmp_path):
    print("falling step with 15 % undershoot")
    result = record(tmp_path, levels(2.0, [0.85, 1.05, 1.0] + [1.0] * 30), rising=False)
    assert result["overshoot_pct"] == pytest.approx(15, abs=0.1)


def test_overshoot_below_final_is_not_counted(tmp_path):
    print("rising step that settles from below")
    result = record(tmp_path, levels(1.0, [1.7, 1.9, 1.97] + [2.0] * 30))
    assert result["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_unsettled_start_fails(tmp_path):
    print("step taken while the current still rises")
    start = list(np.linspace(0.2, 1.0, 30))
    with pytest.raises(ValueError):
        record(tmp_path, start + [1.5] + [2.0] * 33)


def test_flat_current_fails(tmp_path):
    print("no step in the current")
    with pytest.raises(ValueError):
        record(tmp_path, [1.0] * 64)


def test_missing_file_fails(tmp_path):
    print("missing record")
    with pytest.raises(ValueError):
        iref_step.figures(tmp_path, ["--vdd", "1.8"])


def test_garbled_file_fails(tmp_path):
    print("garbled record")
    shutil.copy(CASES / "iref_step_garbled.dat", tmp_path / "iref_step.dat")
    with pytest.raises(ValueError):
        iref_step.figures(tmp_path, ["--vdd", "1.8"])


def test_missing_vector_fails(tmp_path):
    print("record without the reference current")
    (tmp_path / "iref_step.dat").write_text(" time v(clk) v(trim0) i(vout)\n 0 0 0 1e-6\n 1e-7 1.8 0 1e-6\n")
    with pytest.raises(ValueError):
        iref_step.figures(tmp_path, ["--vdd", "1.8"])
