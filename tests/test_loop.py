import shutil
import subprocess

import numpy as np
import pytest

from sahel.loop import low_frequency_gain_db, phase_margin, read_tian

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(frequency, crossover, pole):
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * crossover * np.sqrt(1 + (crossover / pole) ** 2)
    return gain / (s * (1 + s / (2 * np.pi * pole)))


def test_phase_margin_known_two_pole():
    frequency = np.logspace(2, 9, 400)
    margin, crossover = phase_margin(frequency, two_pole(frequency, 1e6, 1e6))
    assert margin == pytest.approx(45, abs=0.3)
    assert crossover == pytest.approx(1e6, rel=0.02)


def test_phase_margin_sees_a_far_pole():
    frequency = np.logspace(2, 9, 400)
    margin, _ = phase_margin(frequency, two_pole(frequency, 1e6, 4e6))
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.25)), abs=0.3)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 9, 50)
    with pytest.raises(ValueError):
        phase_margin(frequency, 0.5 * np.ones(50, dtype=complex))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")
def test_tian_probe_on_a_known_loop(tmp_path):
    shutil.copy(CASES / "tian_toy.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_toy.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    frequency, gain = read_tian(tmp_path / "tian_toy.dat")
    s = 2j * np.pi * frequency
    load = 1 / (1 / 1e6 + s * 1.5e-12)
    expected = 1000 / (1 + s * 1e-6) * load / (load + 10e3)
    assert np.max(np.abs(gain / expected - 1)) < 1e-3
    assert low_frequency_gain_db(gain) == pytest.approx(20 * np.log10(990.1), abs=0.05)


def test_read_tian_fails_on_missing_vectors(tmp_path):
    path = tmp_path / "tian.dat"
    path.write_text(" frequency ac1.v(ret) ac1.v(ret)\n 1 2 3\n")
    with pytest.raises(ValueError):
        read_tian(path)
