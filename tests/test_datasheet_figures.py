import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import datasheet_figures  # noqa: E402


def make_run(spec, bench, run, text, log="run.log"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_least_typical_and_greatest(tmp_path):
    make_run(tmp_path, "peak", "tt", "error_mv = 1.5\nngspice CPU time: 3 s\n")
    make_run(tmp_path, "peak", "ss_cold", "error_mv = -2.0\n")
    make_run(tmp_path, "peak", "ff_hot", "error_mv = 4.0\n")
    make_run(tmp_path, "peak", "tt_amp_0.7", "error_mv = 9.0\n")
    table = datasheet_figures.collect(tmp_path)
    assert datasheet_figures.summary(table["peak", "error_mv"]) == (-2.0, 1.5, 9.0, 4)


def test_worst_found_in_either_order(tmp_path):
    make_run(tmp_path, "a", "ff_hot", "x = 1\n")
    make_run(tmp_path, "a", "ss_cold", "x = -1\n")
    make_run(tmp_path, "b", "ss_cold", "x = 1\n")
    make_run(tmp_path, "b", "ff_hot", "x = -1\n")
    table = datasheet_figures.collect(tmp_path)
    assert datasheet_figures.summary(table["a", "x"])[::2] == (-1.0, 1.0)
    assert datasheet_figures.summary(table["b", "x"])[::2] == (-1.0, 1.0)


def test_command_and_post_logs_count(tmp_path):
    make_run(tmp_path, "model", "tt", "peak_delta_mv = 0.01\n", log="command.log")
    folder = tmp_path / "model" / "tt"
    (folder / "post.log").write_text("extra = 2\n")
    table = datasheet_figures.collect(tmp_path)
    assert ("model", "peak_delta_mv") in table and ("model", "extra") in table


def test_unknown_corner_or_empty_run_fails(tmp_path):
    make_run(tmp_path, "peak", "nokit_corner", "x = 1\n")
    with pytest.raises(ValueError):
        datasheet_figures.collect(tmp_path)
    (tmp_path / "peak" / "nokit_corner" / "run.log").unlink()
    (tmp_path / "peak" / "nokit_corner").rmdir()
    (tmp_path / "peak" / "tt").mkdir()
    with pytest.raises(ValueError):
        datasheet_figures.collect(tmp_path)
