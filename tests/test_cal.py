import pathlib
import shutil

import numpy as np
import pytest

from sahel.benches import cal
from sahel.waves import edges
from synthetic import write

PERIOD = 100e-9
VDD = 1.8
CASES = pathlib.Path(__file__).parent / "cases"



def high(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def latch(time, splits, cmp_levels, cmp_delay):
    """Latch nodes that split at the given times and precharge at the next rising edge, and CMP."""
    la = np.full(time.size, VDD)
    lb = np.full(time.size, VDD)
    cmp = np.zeros(time.size)
    for times, level in zip(splits, cmp_levels):
        for split in times:
            # fall through half supply at the split and stay low to the next rising edge
            closed = np.ceil(split / PERIOD + 1e-6) * PERIOD
            falling = np.clip(0.5 - (time - split) / 4e-9, 0, 1) * VDD
            inside = (time > split - 2.5e-9) & (time < closed)
            node = la if level else lb
            node[inside] = np.minimum(node[inside], falling[inside])
        cmp = np.where(time >= times[0] + cmp_delay, VDD * level, cmp)
    return la, lb, cmp


def record(tmp_path, codes, final_code, trial_slopes, final_slope, done=True, trim_level=None,
           margins=None, extra=None, cmp_delay=0.0, drop=()):
    """Five 18-cycle trials after a two-cycle synchronizer, then one bench ramp.

    The latch of each trial splits margins[trial] before the edge that ends
    it (48 ns unless given), and again extra[trial] after it where given.
    CMP alternates from trial to trial and follows the first split of each.
    """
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

    # each trial's sampling edge is the first rising edge after CAL_RUN falls
    margins = margins or [48e-9] * len(codes)
    extra = extra or [None] * len(codes)
    splits = []
    rises = edges(time, clk, VDD / 2, "rise")
    for trial, (margin, late) in enumerate(zip(margins, extra)):
        sample = rises[rises > ready + (18 * trial + 17) * PERIOD][0]
        splits.append([sample - margin] + ([sample + late] if late is not None else []))
    la, lb, cmp = latch(time, splits, [(trial + 1) % 2 for trial in range(len(codes))], cmp_delay)
    columns = {
        "v(clk)": clk, "v(rst_n)": rst_n,
        "v(done)": high(time, finish, 1) if done else 0 * time,
        "v(cal_run)": cal_run, "v(run)": cal_run + high(time, ramp_start, ramp_stop),
        "v(tacout)": tacout, "v(cmp)": cmp, "v(xtac.la)": la, "v(xtac.lb)": lb,
    }
    columns.update({f"v(trim{bit})": trims[bit] for bit in range(5)})
    for name in drop:
        del columns[name]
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
    assert result["latch_margin_ns"] == pytest.approx(48, abs=0.01)
    assert result["latch_after_stop_ns"] == pytest.approx(50, abs=0.01)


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


def test_cmp_edge_counts_as_decision(tmp_path):
    print("CMP follows the split of the latch by 10 ns")
    result = record(tmp_path, CODES, 21, SLOPES, 0.5e6, cmp_delay=10e-9)
    assert result["latch_margin_ns"] == pytest.approx(38, abs=0.01)
    assert result["latch_after_stop_ns"] == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("margins", [
    [48e-9, 30e-9, 48e-9, 48e-9, 48e-9],
    [48e-9, 48e-9, 48e-9, 48e-9, 30e-9],
])
def test_worst_trial_in_either_order(tmp_path, margins):
    print(f"latch margins {[round(1e9 * margin) for margin in margins]} ns")
    result = record(tmp_path, CODES, 21, SLOPES, 0.5e6, margins=margins)
    assert result["latch_margin_ns"] == pytest.approx(30, abs=0.01)
    assert result["latch_after_stop_ns"] == pytest.approx(50, abs=0.01)


def test_latch_on_the_wrong_edge(tmp_path):
    print("latch that decides as the ramp stops and again at the sampling edge")
    margins = [97e-9] * 5
    result = record(tmp_path, CODES, 21, SLOPES, 0.5e6, margins=margins, extra=[None, 2e-9, None, None, None])
    assert result["latch_margin_ns"] == pytest.approx(-2, abs=0.01)
    assert result["latch_after_stop_ns"] == pytest.approx(1, abs=0.01)


def test_latch_without_decision_fails(tmp_path):
    print("latch that makes no decision in the third trial")
    margins = [48e-9, 48e-9, 300e-9, 48e-9, 48e-9]
    with pytest.raises(ValueError):
        record(tmp_path, CODES, 21, SLOPES, 0.5e6, margins=margins)


def test_missing_latch_node_fails(tmp_path):
    print("record without the latch node LB")
    with pytest.raises(ValueError):
        record(tmp_path, CODES, 21, SLOPES, 0.5e6, drop=["v(xtac.lb)"])
