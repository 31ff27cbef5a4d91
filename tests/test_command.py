"""Decks and runs of the command benches."""

import pytest

from sahel import command

LIBRARY = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1300000u l=150000u
.ends
"""


def test_kit_cells_takes_only_the_named_cell(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    text = command.kit_cells(["sky130_fd_sc_hd__inv_2"], library)
    assert "w=1300000u" in text
    assert "w=650000u" not in text


def test_kit_cells_fails_on_an_unknown_cell(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(RuntimeError):
        command.kit_cells(["sky130_fd_sc_hd__nand9_1"], library)


def test_deck_sets_parameters_and_keeps_the_title(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("Title line\n.param amp=0.5 tpk=200n\nV1 a 0 {amp}\n.end\n")
    text = command.deck(template, {"amp": "0.35"}, ["/x/header.spice"])
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == ".include /x/header.spice"
    assert ".param amp=0.35 tpk=200n" in lines


def test_deck_copies_in_project_includes():
    template = command.ROOT / "benches" / "peak.sp"
    text = command.deck(template, {}, [])
    assert "$ROOT" not in text
    assert ".subckt crrc2_pulse" in text
    assert str(command.ROOT / "build" / "rtl" / "sahel_ctrl.vvp") in text


def test_environment_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        command.environment()


def test_cpu_line_is_required():
    assert command.ngspice_cpu("x\nngspice CPU time: 12.5 s\n") == "ngspice CPU time: 12.5 s"
    with pytest.raises(RuntimeError):
        command.ngspice_cpu("no such line")


def test_logic_images_are_linked_into_the_run_folder(tmp_path):
    image = tmp_path / "Logic.vvp"
    image.write_text("image")
    folder = tmp_path / "run"
    lines = command.expand([f'.model x d_cosim sim_args=["{image}"]'], folder)
    assert lines == ['.model x d_cosim sim_args=["./Logic.vvp"]']
    assert (folder / "Logic.vvp").resolve() == image.resolve()
    with pytest.raises(RuntimeError):
        command.expand(['.model x d_cosim sim_args=["/nowhere/none.vvp"]'], folder)
