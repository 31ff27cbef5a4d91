"""Tests of the reset test's counts."""

import pytest

from sahel.benches import logic_reset

CLEAN = """inputs defined at 250 ns
cold released at 470 ns
unknown_outputs 0
wrong_outputs 0
checks 200
"""

UNKNOWN = """inputs defined at 250 ns
unknown: cold.cal_run in the first trial at 750 ns
unknown: warm.cal_run in the first trial at 1050 ns
unknown: warm.trim[2] in the first trial at 1050 ns
wrong: cold.done is 0 after calibration at 10450 ns, expected 1
unknown_outputs 3
wrong_outputs 7
checks 180
"""


def test_clean_counts():
    print("clean log")
    assert logic_reset.parse(CLEAN) == {"unknown_outputs": 0, "wrong_outputs": 0, "checks": 200}


def test_unknown_counts():
    print("three unknown bits and seven wrong values")
    assert logic_reset.parse(UNKNOWN) == {"unknown_outputs": 3, "wrong_outputs": 7, "checks": 180}


def test_wrong_values_alone_fail():
    print("wrong values with nothing unknown")
    with pytest.raises(ValueError):
        logic_reset.parse(CLEAN.replace("wrong_outputs 0", "wrong_outputs 2"))


@pytest.mark.parametrize("name", logic_reset.COUNTS)
def test_missing_count_fails(name):
    print(f"log without {name}")
    text = "\n".join(line for line in CLEAN.splitlines() if not line.startswith(name))
    with pytest.raises(ValueError):
        logic_reset.parse(text)


def test_repeated_count_fails():
    print("log with two unknown counts")
    with pytest.raises(ValueError):
        logic_reset.parse(CLEAN + "unknown_outputs 0\n")


def test_garbled_count_fails():
    print("garbled unknown count")
    with pytest.raises(ValueError):
        logic_reset.parse(CLEAN.replace("unknown_outputs 0", "unknown_outputs x"))


def test_no_checks_fails():
    print("log with no checks")
    with pytest.raises(ValueError):
        logic_reset.parse(CLEAN.replace("checks 200", "checks 0"))


def test_empty_log_fails():
    print("empty log")
    with pytest.raises(ValueError):
        logic_reset.parse("")


def test_logic_resets(tmp_path):
    print("reset test on the logic in rtl/")
    found = logic_reset.figures(tmp_path, [])
    assert found == {"unknown_outputs": 0, "wrong_outputs": 0, "checks": 210}


def test_compile_failure_fails(tmp_path, monkeypatch):
    print("reset test with a missing source")
    monkeypatch.setattr(logic_reset, "SOURCES", logic_reset.SOURCES + ["rtl/missing.sv"])
    with pytest.raises(RuntimeError):
        logic_reset.figures(tmp_path, [])
