import pathlib
import shutil

import numpy as np
import pytest

from sahel.benches import logic_bench as bench
from sahel.pulses import crrc2
from synthetic import VDD, square, write

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 100e-9
PARAMETERS = {"ramp_fixed": 0.765e-6, "ramp_lsb": 15e-9, "c_ramp": 2e-12}

# Search at scale 1 by hand: 16 (0.731 V) keeps, 24 (0.818 V) clears,
# 20 keeps, 22 (0.796 V) keeps, 23 (0.807 V) clears
NOMINAL_TRIALS = [16, 24, 20, 22, 23]
READY = 0.5e-6


def idle_record(stop):
    time = np.arange(0, stop, 2e-9)
    columns = {f"v({name})": 0 * time for name in
               ("clk", "rst_n", "in", "pdout", "found", "read", "rreq", "armed", "cal", "cal_run",
                "cal_rst", "done", "tacout", "trim0", "trim1", "trim2", "trim3", "trim4")}
    columns["v(clk)"] = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    columns["v(rst_n)"] = square(time, bench.RELEASE, 1)
    columns["v(in)"] = 0.2 + 0 * time
    return time, columns


def search_record(trials, final, scale=1.0, periods=16, done_delay=0):
    """Five trials of 18 cycles after the synchronizer, then DONE."""
    time, columns = idle_record(10.4e-6)
    finish = READY + 90 * PERIOD + done_delay * PERIOD
    trims = np.zeros((5, time.size))
    for index, code in enumerate(trials):
        begin = READY + 18 * index * PERIOD
        start, stop = begin + PERIOD, begin + (1 + periods) * PERIOD
        columns["v(cal_run)"] += square(time, start, stop)
        columns["v(cal_rst)"] += square(time, begin - PERIOD / 2, start)
        slope = bench.ramp_at(code, scale, PARAMETERS) / (16 * PERIOD)
        inside = (time >= begin) & (time < begin + 18 * PERIOD)
        columns["v(tacout)"] = np.where(inside, np.clip(time - start, 0, stop - start) * slope,
                                        columns["v(tacout)"])
        for bit in range(5):
            trims[bit] = np.where(inside, VDD * ((code >> bit) & 1), trims[bit])
    for bit in range(5):
        trims[bit] = np.where(time >= finish, VDD * ((final >> bit) & 1), trims[bit])
        columns[f"v(trim{bit})"] = trims[bit]
    columns["v(done)"] = square(time, finish, 1)
    columns["v(cal)"] = VDD - square(time, finish, 1)
    return bench.Record({"time": time, **columns}, VDD)


def test_equation_known_answers():
    print("ramp equation and expected codes")
    assert bench.ramp_at(16, 1.0, PARAMETERS) == pytest.approx(1.005e-6 * 1.6e-6 / 2.2e-12, rel=1e-9)
    assert bench.expected_code(1.0, PARAMETERS) == 22
    assert bench.expected_code(0.8, PARAMETERS) == 31
    assert bench.expected_code(1.5, PARAMETERS) == 0
    assert bench.expected_code(bench.scale_for(10, PARAMETERS), PARAMETERS) == 10
    assert bench.expected_code(1.0, {**PARAMETERS, "cmp_offset": 0.01}) == 23


def test_parameters_are_read_from_the_module(tmp_path):
    print("model parameters")
    model = tmp_path / "model.va"
    model.write_text("module other(a);\n    parameter real ramp_lsb = 1;\nendmodule\n"
                     "module ramp(a);\n    parameter real ramp_lsb = 15e-9 from (0:inf);\n"
                     "    parameter real c_ramp = 2e-12;\nendmodule\n")
    assert bench.model_parameters(model, "ramp") == {"ramp_lsb": 15e-9, "c_ramp": 2e-12}
    with pytest.raises(ValueError):
        bench.model_parameters(model, "missing")
    with pytest.raises(ValueError):
        bench.model_parameters(model, "ramp", ("ramp_fixed",))


def test_search_that_follows_the_equation_passes():
    print("search at scale 1")
    record = search_record(NOMINAL_TRIALS, 22)
    result = bench.calibration(record, 0.0)
    problems, expected = bench.check_calibration(result, 1.0, PARAMETERS)
    assert problems == [] and expected == 22
    assert result["cycles"] == 92
    assert [trial["code"] for trial in result["trials"]] == NOMINAL_TRIALS
    assert bench.after_calibration(record, result, record.time[-1]) == []
    assert bench.ramp_deviation_mv(result, 1.0, PARAMETERS) == pytest.approx(0, abs=0.1)


def test_code_one_above_the_equation_fails():
    print("search one code high")
    record = search_record([16, 24, 20, 22, 23], 23)
    problems, _ = bench.check_calibration(bench.calibration(record, 0.0), 1.0, PARAMETERS)
    assert any("equation gives 22" in problem for problem in problems)


def test_late_done_and_short_trials_fail():
    print("late DONE and 15-period trials")
    late = search_record(NOMINAL_TRIALS, 22, done_delay=4)
    problems, _ = bench.check_calibration(bench.calibration(late, 0.0), 1.0, PARAMETERS)
    assert any("DONE after 96 cycles" in problem for problem in problems)
    short = search_record(NOMINAL_TRIALS, 22, periods=15)
    problems, _ = bench.check_calibration(bench.calibration(short, 0.0), 1.0, PARAMETERS)
    assert any("ran for 1500.0 ns" in problem for problem in problems)


def test_decision_against_the_ramp_seen_fails():
    print("bit cleared with the ramp below VREF")
    record = search_record([16, 24, 20, 18, 17], 16, scale=1.0)
    problems, _ = bench.check_calibration(bench.calibration(record, 0.0), 1.0, PARAMETERS)
    assert any("search called for 22" in problem for problem in problems)


def test_trim_moving_after_done_fails():
    print("trim code moving after DONE")
    record = search_record(NOMINAL_TRIALS, 22)
    record.vectors["v(trim0)"] = np.where(record.time > 10.0e-6, VDD, record.vectors["v(trim0)"])
    result = bench.calibration(record, 0.0)
    assert "the trim code moved after DONE" in bench.after_calibration(record, result, record.time[-1])


def event_record(held_offset, false_at=None):
    """One 0.5 V pulse, found 20 ns after its peak and read 500 ns after it."""
    time, columns = idle_record(3.5e-6)
    start = 1.0e-6
    peak = start + 200e-9
    columns["v(in)"] = 0.2 + 0.3 * crrc2((time - start) / 200e-9)
    columns["v(found)"] = square(time, peak + 20e-9, peak + 1.2e-6)
    columns["v(read)"] = square(time, peak + 500e-9, peak + 1.2e-6)
    columns["v(pdout)"] = np.where(time > peak + 500e-9, 0.5 + held_offset, 0.0)
    if false_at is not None:
        columns["v(found)"] += square(time, false_at, false_at + 0.2e-6)
    return bench.Record({"time": time, **columns}, VDD), [(start, 0.5)]


@pytest.mark.parametrize("offset", [1.5e-3, -2.0e-3])
def test_held_error_has_its_sign_and_size(offset):
    print(f"held error {offset * 1e3:+.1f} mV")
    record, pulses = event_record(offset)
    found, false = bench.events(record, pulses, bench.RELEASE)
    assert false == []
    assert found[0]["found"] == pytest.approx(1.22e-6, abs=1e-9)
    assert found[0]["error_mv"] == pytest.approx(1e3 * offset, abs=0.01)
    assert bench.event_problems(found, [0]) == []


def test_false_lost_and_bad_events_are_problems():
    print("false event, and a held value off by 5 mV")
    record, pulses = event_record(5e-3, false_at=2.5e-6)
    found, false = bench.events(record, pulses, bench.RELEASE)
    assert false == [pytest.approx(2.5e-6, abs=1e-9)]
    assert "false FOUND at 2.5000 us" in bench.describe_false(false)[0]
    assert "held +5.00 mV off" in bench.event_problems(found, [0])[0]
    record.vectors["v(found)"] = 0 * record.time
    found, _ = bench.events(record, pulses, bench.RELEASE)
    assert "lost" in bench.event_problems(found, [0])[0]


def test_outcome_line_reads_its_verdict():
    print("case lines")
    assert bench.Outcome("x", [], "code 22").line() == "case x: pass, code 22"
    assert bench.Outcome("x", ["late"], "code 22").line() == "case x: FAIL, code 22; late"


def test_stimulus_text():
    print("stimulus lines")
    text = bench.Stimulus("demo", 5e-6, pulses=[(1e-6, 0.7), (2e-6, 0.3)],
                          requests=[(1.5e-6, 1.9e-6)], resets=[(3e-6, 3.4e-6)]).text()
    assert "Xpulse0 pulse0 base crrc2_pulse height=0.5000" in text
    assert "Xpulse1 src pulse0 crrc2_pulse height=0.1000" in text
    assert "3.0000e-06 {vdd} 3.0010e-06 0 3.4000e-06 0 3.4010e-06 {vdd}" in text
    assert "1.5000e-06 0 1.5010e-06 {vdd} 1.9000e-06 {vdd} 1.9010e-06 0" in text
    assert "Vpulse src base 0" in bench.Stimulus("none", 1e-6).text()


def test_missing_record_fails(tmp_path):
    print("missing record")
    with pytest.raises(ValueError):
        bench.Record.read(tmp_path, VDD)


def test_missing_vector_fails(tmp_path):
    print("record without READ")
    time, columns = idle_record(1e-6)
    del columns["v(read)"]
    write(tmp_path / bench.RECORD, time, columns)
    with pytest.raises(ValueError):
        bench.Record.read(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    print("garbled record")
    shutil.copy(CASES / "logic_bench_garbled.dat", tmp_path / bench.RECORD)
    with pytest.raises(ValueError):
        bench.Record.read(tmp_path, VDD)
