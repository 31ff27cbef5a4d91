"""Tests of the crossings page."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CORNERS = [("slow_hot", "ss", 1.7, 85, "nominal"), ("fast_low", "ff", 1.8, 27, "low")]

BLOCKS_SLOW = """\
read_pm slow_hot: pm_deg=71.525, gain_db=60.217
write_pm slow_hot: pm_deg=43.686, pm_100n_deg=47.446
startup slow_hot: settle_us=none
row read_pm, met on the schematic: 71.5247 deg (at least 55) at slow_hot
row write_pm, missed on the schematic: 43.6859 deg (at least 45) at slow_hot
Not a sign-off. Schematic of bias_gen, pd_core, pk_comp; runs in build/crossings/slow_hot/blocks/spec
"""

PEAK_FAST = """\
peak fast_low amp=0.3 tpk=2e-07: error_mv=-0.75187, trip_ns=1.7058
peak fast_low amp=0.7 tpk=2e-07: the simulation stopped: timestep too small; see run.log
row peak_error, not measured: 1 of 2 runs gave no value
Not a sign-off. Schematic of pd_core; runs in build/crossings/fast_low/peak/spec
"""


def test_parse_figures_and_rows():
    runs, rows = crossings.parse_log(BLOCKS_SLOW)
    assert runs[("read_pm", "slow_hot")] == {"pm_deg": "71.525", "gain_db": "60.217"}
    assert runs[("startup", "slow_hot")] == {"settle_us": "none"}
    assert rows["write_pm"][0] == "missed on the schematic"
    assert rows["read_pm"][1].startswith("71.5247 deg")


def test_parse_failed_run():
    runs, rows = crossings.parse_log(PEAK_FAST)
    assert runs[("peak", "fast_low amp=0.3 tpk=2e-07")]["error_mv"] == "-0.75187"
    assert runs[("peak", "fast_low amp=0.7 tpk=2e-07")].startswith("the simulation stopped")
    assert rows["peak_error"][0] == "not measured"


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: .include in benches/cal.sp: there is no file\n",
                                  BLOCKS_SLOW.rsplit("Not a sign-off", 1)[0]])
def test_unfinished_log_fails(text):
    with pytest.raises(ValueError):
        crossings.parse_log(text)


def test_row_cell_marks_misses():
    assert crossings.row_cell("met on the schematic", "71.5247 deg (at least 55) at slow_hot") == ("71.5247", "at least 55")
    cell, limit = crossings.row_cell("missed on the schematic",
                                     "-4.5 mV (at least -4, at most 4) at slow_hot amp=0.7; 2 values from -4.5 to 1")
    assert cell == "**missed** -4.5 (amp=0.7)"
    assert limit == "at least -4, at most 4"
    assert crossings.row_cell("not measured", "1 of 2 runs gave no value")[0].startswith("**not measured**")


def test_render_lists_every_failure():
    found = {
        "slow_hot": {"blocks": crossings.parse_log(BLOCKS_SLOW), "peak": "signoff sim did not finish: no output"},
        "fast_low": {"blocks": "signoff sim did not finish: no output", "peak": crossings.parse_log(PEAK_FAST)},
    }
    text, problems = crossings.render(CORNERS, found, {"commit": "abc1234", "date": "2026-12-21", "cpu_min": 12, "wall_min": 7})
    crashed = [problem for flag, problem in problems if flag]
    missed = [problem for flag, problem in problems if not flag]
    assert any("slow_hot, the peak call failed" in problem for problem in crashed)
    assert any("fast_low, the blocks call failed" in problem for problem in crashed)
    assert any("the peak run at amp=0.7" in problem for problem in crashed)
    assert any("no value of settle_us" in problem for problem in crashed)
    assert any("slow_hot, signoff printed no figure line of early_read" in problem for problem in crashed)
    assert any("row write_pm is missed" in problem for problem in missed)
    assert any("row peak_error is not measured" in problem for problem in missed)
    assert "| write_pm | at least 45 | **missed** 43.6859 | **missing** |" in text
    assert "### iref_step\n\n| Figure | slow_hot | fast_low |\n|---|---|---|\n| (none) | **missing** | **failed** |" in text
    assert "| error_mv | **failed** | -0.75187 |" in text
    assert "| (none) | **failed** | **failed** |" in text
    assert "commit abc1234" in text
