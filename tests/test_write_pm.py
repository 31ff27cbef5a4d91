import pathlib

import pytest

from sahel.benches import write_pm

CASES = pathlib.Path(__file__).parent / "cases"

# Margins of the three loops in tian_three_loops.sp, from their transfer functions
MARGIN = {"1": 51.899, "2": 73.180, "3": 38.759}


def place(tmp_path, order=("1", "2", "3")):
    """Copy the three-loop record, giving loop order[k] the index k + 1."""
    text = (CASES / "tian_three_loops.txt").read_text()
    header, body = text.split("\n", 1)
    for index, loop in enumerate(order, start=1):
        header = header.replace(f"(ret{loop})", f"(RET{index})").replace(f"(vtian{loop})", f"(VTIAN{index})")
    header = header.replace("RET", "ret").replace("VTIAN", "vtian")
    (tmp_path / "write_pm.txt").write_text(header + "\n" + body)


def test_margins_of_known_loops(tmp_path):
    place(tmp_path)
    figures = write_pm.figures(tmp_path, [])
    assert figures["pm_100n_deg"] == pytest.approx(MARGIN["1"], abs=0.1)
    assert figures["pm_1u_deg"] == pytest.approx(MARGIN["2"], abs=0.1)
    assert figures["pm_10u_deg"] == pytest.approx(MARGIN["3"], abs=0.1)
    assert figures["pm_deg"] == pytest.approx(MARGIN["3"], abs=0.1)


@pytest.mark.parametrize("order", [("3", "2", "1"), ("1", "3", "2"), ("2", "1", "3")])
def test_worst_margin_in_any_place(tmp_path, order):
    place(tmp_path, order)
    figures = write_pm.figures(tmp_path, [])
    assert figures["pm_100n_deg"] == pytest.approx(MARGIN[order[0]], abs=0.1)
    assert figures["pm_10u_deg"] == pytest.approx(MARGIN[order[2]], abs=0.1)
    assert figures["pm_deg"] == pytest.approx(MARGIN["3"], abs=0.1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        write_pm.figures(tmp_path, [])


def test_missing_loop_fails(tmp_path):
    place(tmp_path)
    path = tmp_path / "write_pm.txt"
    header, body = path.read_text().split("\n", 1)
    path.write_text(header.replace("(ret3)", "(ret9)") + "\n" + body)
    with pytest.raises(ValueError):
        write_pm.figures(tmp_path, [])


def test_garbled_record_fails(tmp_path):
    place(tmp_path)
    path = tmp_path / "write_pm.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        write_pm.figures(tmp_path, [])
