import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import cpu_table  # noqa: E402


def make_run(root, config, bench, run, text):
    folder = root / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_every_run(tmp_path):
    make_run(tmp_path, "sahel_peak", "peak", "tt_amp_0.3", "x\nngspice CPU time: 12.0 s\n")
    make_run(tmp_path, "sahel_peak", "peak", "tt_amp_0.7", "ngspice CPU time: 30.0 s\n")
    make_run(tmp_path, "sahel_peak", "channel", "tt", "ngspice CPU time: 600.0 s\n")
    text, missing = cpu_table.table(cpu_table.runs(tmp_path))
    assert missing == 0
    assert "| sahel_peak | peak | 2 | 12 to 30 s | 0.7 min |" in text
    assert "| sahel_peak | channel | 1 | 600 to 600 s | 10.0 min |" in text
    assert text.splitlines()[-1] == "| all | | 3 | | 10.7 min |"


def test_a_run_without_its_time_is_counted_as_missing(tmp_path):
    make_run(tmp_path, "sahel_peak", "peak", "tt", "ngspice CPU time: 12.0 s\n")
    make_run(tmp_path, "sahel_peak", "droop", "ff_hot", "Simulation interrupted\n")
    _, missing = cpu_table.table(cpu_table.runs(tmp_path))
    assert missing == 1
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 1


def test_no_runs_fails(tmp_path):
    assert cpu_table.main(["cpu_table", str(tmp_path)]) == 1


def test_a_command_counts_once(tmp_path):
    folder = tmp_path / "sahel_peak" / "spec" / "linearity" / "tt"
    (folder / "amp_0.30").mkdir(parents=True)
    (folder / "amp_0.30" / "deck.log").write_text("ngspice CPU time: 20.0 s\n")
    (folder / "command.log").write_text("ngspice CPU time: 20.0 s\ncommand CPU time: 45.0 s\n")
    found = cpu_table.runs(tmp_path)
    assert found == [("sahel_peak", "linearity", "tt", 45.0)]
