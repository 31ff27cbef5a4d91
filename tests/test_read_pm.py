import pathlib

import pytest

from sahel.benches import read_pm

CASES = pathlib.Path(__file__).parent / "cases"

# Margin and low-frequency gain of loops 1 and 2 in tian_three_loops.sp
MARGIN = {"1": 51.899, "2": 73.180}
GAIN_DB = {"1": 60.0, "2": 70.0}


def place(tmp_path, hold="1", read="2"):
    """Copy the record, with loop hold as configuration 1 and loop read as 2."""
    text = (CASES / "tian_three_loops.txt").read_text()
    header, body = text.split("\n", 1)
    for index, loop in (("1", hold), ("2", read)):
        header = header.replace(f"(ret{loop})", f"(RET{index})").replace(f"(vtian{loop})", f"(VTIAN{index})")
    header = header.replace("RET", "ret").replace("VTIAN", "vtian")
    (tmp_path / "read_pm.txt").write_text(header + "\n" + body)


def test_margins_and_gain_of_known_loops(tmp_path):
    place(tmp_path)
    figures = read_pm.figures(tmp_path, [])
    assert figures["pm_hold_deg"] == pytest.approx(MARGIN["1"], abs=0.1)
    assert figures["pm_read_deg"] == pytest.approx(MARGIN["2"], abs=0.1)
    assert figures["pm_deg"] == pytest.approx(MARGIN["1"], abs=0.1)
    assert figures["gain_db"] == pytest.approx(GAIN_DB["1"], abs=0.05)


def test_worse_configuration_in_either_place(tmp_path):
    place(tmp_path, hold="2", read="1")
    figures = read_pm.figures(tmp_path, [])
    assert figures["pm_hold_deg"] == pytest.approx(MARGIN["2"], abs=0.1)
    assert figures["pm_read_deg"] == pytest.approx(MARGIN["1"], abs=0.1)
    assert figures["pm_deg"] == pytest.approx(MARGIN["1"], abs=0.1)
    assert figures["gain_db"] == pytest.approx(GAIN_DB["1"], abs=0.05)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        read_pm.figures(tmp_path, [])


def test_missing_configuration_fails(tmp_path):
    place(tmp_path)
    path = tmp_path / "read_pm.txt"
    header, body = path.read_text().split("\n", 1)
    path.write_text(header.replace("(vtian2)", "(vtian8)") + "\n" + body)
    with pytest.raises(ValueError):
        read_pm.figures(tmp_path, [])


def test_garbled_record_fails(tmp_path):
    place(tmp_path)
    path = tmp_path / "read_pm.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [lines[40][:30]] + lines[41:]) + "\n")
    with pytest.raises(ValueError):
        read_pm.figures(tmp_path, [])
