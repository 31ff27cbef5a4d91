import pathlib
import shutil

import numpy as np
import pytest

from sahel.benches import cal
from synthetic import write

PERIOD = 100e-9
VDD = 1.8
CASES = pathlib.Path(__file__).parent / "cases"



def high(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def record(tmp_path, codes, final_code, trial_slopes, final_slope, done=True, trim_level=None):
    """Five 18-cycle trials after a two-cycle synchronizer, then one bench ramp."""
    time = np.arange(0, 13e-6, 2e-9)
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    release = 0.52e-6
    ready = 0.7e-6 + 1e-9
    finish = ready + 90 * PERIOD
    rst_n = high(time, release, 1)
    cal_run = 0 * time
    tacout = 0 * time
    trims = np.zeros((5, time.size))
    for trial, (code, slope) in enumerate(zip(codes, trial_slopes)):
        begin = ready + 18 * trial * PERIOD
        start, stop = begin + PERIOD, begin + 17 * PERIOD
        cal_run += high(time, start, stop)
        inside = (time >= begin) & (time < begin + 18 * PERIOD)
        tacout = np.where(inside, np.clip(time - start, 0, stop - start) * slope, tacout)
        for bit in range(5):
            trims[bit] = np.where(inside, VDD * ((code >> bit) & 1), trims[bit])
    ramp_start, ramp_stop = 10.0e-6, 12.0e-6
    after = time >= finish
    for bit in range(5):
        trims[bit] = np.where(after, VDD * ((final_code >> bit) & 1), trims[bit])
    if trim_level is not None:
        trims[2] = np.where(after, trim_level, trims[2])
    tacout = np.where(time >= 9.8e-6, np.clip(time - ramp_start, 0, ramp_stop - ramp_start) * final_slope, tacout)
    columns = {
        "v(clk)": clk, "v(rst_n)": rst_n,
        "v(done)": high(time, finish, 1) if done else 0 * time,
        "v(cal_run)": cal_run, "v(run)": cal_run + high(time, ramp_start, ramp_stop),
        "v(tacout)": tacout, "v(cmp)": 0 * time,
    }
    columns.update({f"v(trim{bit})": trims[bit] for bit in range(5)})
    write(tmp_path / "cal.dat", time, columns)
    return cal.figures(tmp_path, ["--vdd", str(VDD)])


CODES = [16, 24, 20, 22, 21]
SLOPES = [0.46e6, 0.52e6, 0.49e6, 0.505e6, 0.495e6]


def test_known_slope_code_and_cycles(tmp_path):
    print("search ending at code 21 with a +0.5 % final slope")
    result = record(tmp_path, CODES, 21, SLOPES, 0.5025e6)
    assert result["slope_err_pct"] == pytest.approx(0.5, abs=0.02)
    assert result["code"] == 21
    assert result["cycles"] == 92
    assert result["precal_err_pct"] == pytest.approx(-8.0, abs=0.02)
    assert result["last_trial_err_pct"] == pytest.approx(-1.0, abs=0.02)
    assert result["last_trial_code"] == 21


def test_low_slope_and_bit_order(tmp_path):
    print("search ending at code 3 with a -2 % final slope")
    result = record(tmp_path, [16, 8, 4, 2, 3], 3, SLOPES, 0.49e6)
    assert result["slope_err_pct"] == pytest.approx(-2.0, abs=0.02)
    assert result["code"] == 3
    assert result["last_trial_code"] == 3


def test_trim_between_rails_fails(tmp_path):
    print("trim bit left between the rails")
    with pytest.raises(ValueError):
        record(tmp_path, CODES, 21, SLOPES, 0.5e6, trim_level=0.9)


def test_missing_done_fails(tmp_path):
    print("DONE never rises")
    with pytest.raises(ValueError):
        record(tmp_path, CODES, 21, SLOPES, 0.5e6, done=False)


def test_missing_file_fails(tmp_path):
    print("missing record")
    with pytest.raises(ValueError):
        cal.figures(tmp_path, ["--vdd", str(VDD)])


def test_garbled_file_fails(tmp_path):
    print("garbled record")
    shutil.copy(CASES / "cal_garbled.dat", tmp_path / "cal.dat")
    with pytest.raises(ValueError):
        cal.figures(tmp_path, ["--vdd", str(VDD)])
