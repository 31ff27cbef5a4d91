import pathlib
import shutil

import numpy as np
import pytest

from sahel.benches import arm_leak, droop
from synthetic import square, write

CASES = pathlib.Path(__file__).parent / "cases"
OPTIONS = ["--vdd", "1.8"]


def record(tmp_path, droop_rate, arm_offset=0.0, across=lambda time: 0 * time):
    """Pulse at 3 us, read from 4 us; D follows H plus across() from the pulse on."""
    time = np.arange(0, 16e-6, 2e-9)
    src = 0.2 + 0.3 * np.clip((time - 3e-6) / 200e-9, 0, 1) * (time < 3.4e-6)
    h = 0.25 + arm_offset + (0.25 - arm_offset) * (time >= 3.2e-6)
    d = h + across(time) * (time >= 3.2e-6)
    rreq = square(time, 4e-6, 20e-6)
    pdout = np.where(time > 4e-6, 0.5 + droop_rate * (time - 4e-6), 0.0)
    write(tmp_path / "droop.dat", time, {"v(pdout)": pdout, "v(rreq)": rreq, "h": h, "d": d,
                                          "v(vth)": 0.25 + 0 * time, "v(src)": src})
    return droop.figures(tmp_path, OPTIONS)


@pytest.mark.parametrize("rate", [-30.0, 20.0])
def test_droop_over_ten_microseconds(tmp_path, rate):
    print(f"droop at {rate} V/s")
    result = record(tmp_path, rate)
    assert result["droop_mv"] == pytest.approx(rate * 1e-5 * 1e3, abs=1e-3)


def test_arm_offset_of_h(tmp_path):
    print("H 0.7 mV below VTH in arm")
    result = record(tmp_path, 0.0, arm_offset=-0.7e-3)
    assert result["arm_offset_mv"] == pytest.approx(-0.7, abs=1e-3)


def test_d_minus_h_in_hold(tmp_path):
    print("D 0.4 mV above H in hold")
    result = record(tmp_path, 0.0, across=lambda time: 0.4e-3 + 0 * time)
    assert result["hold_d_minus_h_mv"] == pytest.approx(0.4, abs=1e-3)


def test_d_minus_h_counts_the_hold_only(tmp_path):
    print("D far from H before the read settles")
    result = record(tmp_path, 0.0, across=lambda time: 0.3 * (time < 4.3e-6) + 0.002)
    assert result["hold_d_minus_h_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("early, late, worst", [(5, -8, -8), (-8, 5, -8), (8, -5, 8), (-5, 8, 8)])
def test_d_minus_h_keeps_the_larger_excursion_with_its_sign(tmp_path, early, late, worst):
    print(f"excursions of {early} and {late} mV")

    def across(time):
        return 1e-3 * (early * (np.abs(time - 6e-6) < 0.1e-6) + late * (np.abs(time - 10e-6) < 0.1e-6))

    result = record(tmp_path, 0.0, across=across)
    assert result["hold_d_minus_h_mv"] == pytest.approx(worst, abs=1e-3)


def test_d_minus_h_follows_an_open_guard(tmp_path):
    print("D rising to 0.36 V above H")
    result = record(tmp_path, 0.0, across=lambda time: np.clip((time - 3.2e-6) / 1e-6, 0, 1) * 0.36)
    assert result["hold_d_minus_h_mv"] == pytest.approx(360, abs=0.1)


def test_droop_fails_on_missing_file(tmp_path):
    print("missing record")
    with pytest.raises(ValueError):
        droop.figures(tmp_path, OPTIONS)


def test_droop_fails_without_d(tmp_path):
    print("record without D")
    record(tmp_path, 0.0)
    text = (tmp_path / "droop.dat").read_text().replace(" d ", " x ", 1)
    (tmp_path / "droop.dat").write_text(text)
    with pytest.raises(ValueError):
        droop.figures(tmp_path, OPTIONS)


def test_droop_fails_when_the_hold_runs_past_the_record(tmp_path):
    print("hold longer than the record")
    record(tmp_path, 0.0)
    with pytest.raises(ValueError):
        droop.figures(tmp_path, OPTIONS + ["--hold", "2e-5"])


def test_droop_fails_on_a_garbled_file(tmp_path):
    print("garbled record")
    shutil.copy(CASES / "droop_garbled.dat", tmp_path / "droop.dat")
    with pytest.raises(ValueError):
        droop.figures(tmp_path, OPTIONS)


def sweep(tmp_path, currents, levels=None, threshold=0.25):
    levels = np.arange(0.25, 0.3001, 0.005) if levels is None else levels
    write(tmp_path / "arm_leak.dat", levels, {"i(vh)": currents, "h": levels,
                                              "v(vth)": threshold + 0 * levels})
    return arm_leak.figures(tmp_path, ["--above", "0.01"])


def test_arm_drift_of_a_keeper_that_wins(tmp_path):
    print("0.8 pA at VTH, falling 0.4 pA a mV")
    levels = np.arange(0.25, 0.3001, 0.005)
    result = sweep(tmp_path, 0.8e-12 - 0.4e-9 * (levels - 0.25), levels)
    assert result["arm_current_pa"] == pytest.approx(0.8, abs=1e-3)
    assert result["arm_current_above_pa"] == pytest.approx(-3.2, abs=1e-3)
    assert result["arm_drift_mv_per_ms"] == pytest.approx(-1.6, abs=1e-3)


def test_arm_drift_without_a_keeper_is_upwards(tmp_path):
    print("1.2 pA onto H at every level")
    result = sweep(tmp_path, 1.2e-12 + 0 * np.arange(0.25, 0.3001, 0.005))
    assert result["arm_drift_mv_per_ms"] == pytest.approx(0.6, abs=1e-3)


def test_arm_drift_reads_vth_from_the_record(tmp_path):
    print("VTH at 0.26 V")
    levels = np.arange(0.25, 0.3001, 0.005)
    result = sweep(tmp_path, 1e-9 * (levels - 0.27), levels, threshold=0.26)
    assert result["arm_current_pa"] == pytest.approx(-10, abs=1e-3)
    assert result["arm_current_above_pa"] == pytest.approx(0, abs=1e-3)


def test_arm_drift_fails_outside_the_sweep(tmp_path):
    print("sweep that stops short of VTH + 10 mV")
    levels = np.arange(0.25, 0.2551, 0.005)
    with pytest.raises(ValueError):
        sweep(tmp_path, 0 * levels, levels)


def test_arm_drift_fails_on_missing_file(tmp_path):
    print("missing sweep")
    with pytest.raises(ValueError):
        arm_leak.figures(tmp_path, [])


def test_arm_drift_fails_on_a_garbled_file(tmp_path):
    print("garbled sweep")
    shutil.copy(CASES / "arm_leak_garbled.dat", tmp_path / "arm_leak.dat")
    with pytest.raises(ValueError):
        arm_leak.figures(tmp_path, [])
