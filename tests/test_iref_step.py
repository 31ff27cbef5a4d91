import pathlib
import shutil

import numpy as np
import pytest

from sahel.benches import iref_step
from synthetic import write

VDD = 1.8
SLOW = 100e-9
FAST = 95.2e-9
CASES = pathlib.Path(__file__).parent / "cases"

UNIT = 0.02
START = 0.8
BINARY = [1, 2, 4, 8, 16]


def schedule(before, after, weights=BINARY, half=0.5, half_periods=12, dwell=5,
             codes=(1, 2, 4, 8, 16, 31), half_first=True):
    """Period levels in uA, with the code and half-LSB state of each period.

    The clock runs len(before) slow periods, then fast ones to the end. The
    current holds before and after round the step, then the half-LSB cell at
    code 0 and the codes follow, or the codes and then the cell at code 31. Each state starts with the period in which it switches,
    a full LSB off, and one more that is a third of an LSB off.
    """
    base = START + after[-1]

    def level(code, on):
        units = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        return base + UNIT * (units + half * on)

    rows = [(START + value, 0, False) for value in list(before) + list(after)]
    states = [(code, False, dwell) for code in codes]
    states = [(0, True, half_periods)] + states if half_first else states + [(31, True, half_periods)]
    for code, on, count in states:
        rows.append((level(code, on) + UNIT, code, on))
        rows.append((level(code, on) + UNIT / 3, code, on))
        rows += [(level(code, on), code, on)] * (count - 2)
    return rows, len(before)


def record(tmp_path, rows, slow_periods, sign=1, drop=()):
    """Write a record of the bench from period levels and run the figures on it.

    Each period has 190 samples and one more just before its end, so that the
    clock's rising edge and the step of the current both fall on the boundary.
    The record runs one period on, as the deck does, so that the last one ends
    on a rising edge.
    """
    rows = rows + rows[-1:]
    periods = [SLOW] * slow_periods + [FAST] * (len(rows) - slow_periods)
    starts = np.concatenate([[0.0], np.cumsum(periods)[:-1]])
    phase = np.concatenate([np.arange(190) / 190, [1 - 1e-8]])
    time = np.concatenate([start + phase * period for start, period in zip(starts, periods)])
    index = np.repeat(np.arange(len(rows)), phase.size)
    phases = np.tile(phase, len(rows))

    # the clock is high in the first half of each period, and the current
    # ripples by 0.4 uA round the period's level
    clk = np.where(phases < 0.5, VDD, 0.0)
    levels = np.array([row[0] for row in rows])[index]
    current = sign * 1e-6 * (levels + 0.4 * (phases - 0.5))

    # switch the code 25 ns into the period where it changes
    codes = np.array([row[1] for row in rows])
    halves = np.array([row[2] for row in rows], dtype=float)
    late = phases * np.array(periods)[index] < 25e-9
    previous = np.maximum(index - 1, 0)
    code = np.where(late, codes[previous], codes[index])
    half = np.where(late, halves[previous], halves[index])
    columns = {"v(clk)": clk, "v(half)": VDD * half, "i(vout)": current}
    columns.update({f"v(trim{bit})": VDD * (code >> bit & 1) for bit in range(5)})
    for name in drop:
        del columns[name]
    write(tmp_path / "iref_step.dat", time, columns)
    return iref_step.figures(tmp_path, ["--vdd", str(VDD)])


FLAT = [0.0] * 35
RINGING = [0.0, 0.02, 0.0575, 0.053] + [0.05] * 17


def test_known_step_and_trim(tmp_path):
    print("5 % step with 15 % overshoot, binary trim, half-LSB cell of 0.5 LSB")
    result = record(tmp_path, *schedule(FLAT, RINGING))
    assert result["overshoot_pct"] == pytest.approx(15, abs=0.05)
    assert result["settle_us"] == pytest.approx(3 * FAST * 1e6, abs=1e-4)
    assert result["step_pct"] == pytest.approx(100 * 0.05 / START, abs=0.01)
    assert result["initial_ua"] == pytest.approx(START, abs=1e-4)
    assert result["final_ua"] == pytest.approx(START + 0.05, abs=1e-4)
    assert result["lsb_ua"] == pytest.approx(UNIT, abs=1e-5)
    for bit in range(5):
        assert result[f"weight{bit}_lsb"] == pytest.approx(1 << bit, abs=1e-3)
    assert result["weight_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert result["msb_dnl_lsb"] == pytest.approx(0, abs=1e-3)
    assert result["half_lsb"] == pytest.approx(0.5, abs=1e-3)


def test_slow_settling(tmp_path):
    print("step that stays 12 % off until the eighth period")
    slow = [0.0, 0.02, 0.044] + [0.056] * 5 + [0.05] * 13
    result = record(tmp_path, *schedule(FLAT, slow))
    assert result["settle_us"] == pytest.approx(8 * FAST * 1e6, abs=1e-4)
    assert result["overshoot_pct"] == pytest.approx(12, abs=0.05)


def test_falling_step_counts_undershoot(tmp_path):
    print("current that falls by 5 % with 15 % undershoot")
    falling = [0.05] * 35
    response = [0.05, 0.03, -0.0075, -0.003] + [0.0] * 17
    result = record(tmp_path, *schedule(falling, response))
    assert result["overshoot_pct"] == pytest.approx(15, abs=0.05)
    assert result["step_pct"] < 0


def test_settling_from_below_is_no_overshoot(tmp_path):
    print("step that settles from below")
    result = record(tmp_path, *schedule(FLAT, [0.0, 0.035, 0.048] + [0.05] * 18))
    assert result["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_bit_errors_and_msb_dnl(tmp_path):
    print("bit 0 at 1.1, bit 2 at 4.15 and bit 4 at 15.75 units")
    weights = [1.1, 2, 4.15, 8, 15.75]
    result = record(tmp_path, *schedule(FLAT, RINGING, weights=weights))
    assert result["lsb_ua"] == pytest.approx(UNIT, abs=1e-5)
    assert result["weight0_lsb"] == pytest.approx(1.1, abs=1e-3)
    assert result["weight2_lsb"] == pytest.approx(4.15, abs=1e-3)
    assert result["weight_error_lsb"] == pytest.approx(-0.25, abs=1e-3)
    assert result["msb_dnl_lsb"] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("weights, worst", [
    ([1, 2.2, 4, 7.9, 15.9], 0.2),
    ([1, 1.9, 4, 8.2, 15.9], 0.2),
    ([1, 1.7, 4, 8.2, 16.1], -0.3),
    ([1, 2.2, 4, 7.7, 16.1], -0.3),
])
def test_worst_bit_in_either_order(tmp_path, weights, worst):
    print(f"bit weights {weights}")
    result = record(tmp_path, *schedule(FLAT, RINGING, weights=weights))
    assert result["weight_error_lsb"] == pytest.approx(worst, abs=1e-3)


def test_miswired_bits(tmp_path):
    print("two units of bit 2 on bit 1")
    result = record(tmp_path, *schedule(FLAT, RINGING, weights=[1, 4, 2, 8, 16]))
    assert result["weight1_lsb"] == pytest.approx(4, abs=1e-3)
    assert result["weight_error_lsb"] == pytest.approx(2, abs=1e-3)
    assert result["msb_dnl_lsb"] == pytest.approx(0, abs=1e-3)


def test_half_cell_at_another_code(tmp_path):
    print("half-LSB cell of 0.45 LSB switched on at code 31")
    result = record(tmp_path, *schedule(FLAT, RINGING, half=0.45, half_first=False))
    assert result["half_lsb"] == pytest.approx(0.45, abs=1e-3)


def test_inverted_half_cell(tmp_path):
    print("half-LSB cell that lowers the current when switched on")
    result = record(tmp_path, *schedule(FLAT, RINGING, half=-0.5))
    assert result["half_lsb"] == pytest.approx(-0.5, abs=1e-3)


def test_negative_current_fails(tmp_path):
    print("current of the wrong sign")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, RINGING), sign=-1)


def test_unsettled_start_fails(tmp_path):
    print("step taken while the current still rises")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(list(np.linspace(-0.4, 0.0, 35)), RINGING))


def test_ringing_to_the_end_fails(tmp_path):
    print("current that rings until the code switches")
    ringing = [0.05 + 0.01 * (-1) ** k for k in range(21)]
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, ringing))


def test_no_step_fails(tmp_path):
    print("no step in the current")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, [0.0] * 21))


def test_clock_without_step_fails(tmp_path):
    print("clock that never changes its period")
    rows, _ = schedule(FLAT, RINGING)
    with pytest.raises(ValueError):
        record(tmp_path, rows, len(rows))


def test_missing_code_fails(tmp_path):
    print("record without code 16")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, RINGING, codes=(1, 2, 4, 8, 31)))


def test_code_measured_twice_fails(tmp_path):
    print("record with code 8 twice")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, RINGING, codes=(1, 2, 4, 8, 16, 8, 31)))


def test_unsettled_code_fails(tmp_path):
    print("half-LSB cell whose current still moves by an LSB")
    rows, slow = schedule(FLAT, RINGING)
    rows = [(level + (UNIT * (index % 2) if on else 0), code, on)
            for index, (level, code, on) in enumerate(rows)]
    with pytest.raises(ValueError):
        record(tmp_path, rows, slow)


def test_short_dwell_fails(tmp_path):
    print("codes held for three periods")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, RINGING, dwell=3))


def test_missing_file_fails(tmp_path):
    print("missing record")
    with pytest.raises(ValueError):
        iref_step.figures(tmp_path, ["--vdd", str(VDD)])


def test_garbled_file_fails(tmp_path):
    print("garbled record")
    shutil.copy(CASES / "iref_step_garbled.dat", tmp_path / "iref_step.dat")
    with pytest.raises(ValueError):
        iref_step.figures(tmp_path, ["--vdd", str(VDD)])


def test_short_row_fails(tmp_path):
    print("record with a short row and a nan")
    shutil.copy(CASES / "iref_step_short_row.dat", tmp_path / "iref_step.dat")
    with pytest.raises(ValueError):
        iref_step.figures(tmp_path, ["--vdd", str(VDD)])


def test_missing_vector_fails(tmp_path):
    print("record without the half-LSB control")
    with pytest.raises(ValueError):
        record(tmp_path, *schedule(FLAT, RINGING), drop=["v(half)"])
