"""Line fit of the linearity bench."""

import numpy as np
import pytest

from sahel.benches.linearity import line_fit


def test_bow_of_known_size():
    peaks = np.linspace(0.3, 0.7, 9)
    bow = 1e-3 * np.array([0, 0, 0, 0, 1, 0, 0, 0, 0])
    gain, offset, worst = line_fit(peaks, 1.002 * peaks - 0.0005 + bow)
    assert gain == pytest.approx(1.002, abs=2e-3)
    residual = 1.002 * peaks - 0.0005 + bow - (gain * peaks + offset)
    assert worst == pytest.approx(residual[4])
    assert 0.8e-3 < worst < 1.0e-3


def test_sign_of_the_worst_deviation():
    peaks = np.linspace(0.3, 0.7, 9)
    bump = np.zeros(9)
    bump[2] = -2e-3
    bump[6] = 1e-3
    _, _, worst = line_fit(peaks, peaks + bump)
    assert worst < -1.5e-3
    _, _, worst = line_fit(peaks, peaks - bump)
    assert worst > 1.5e-3


def test_straight_line_has_no_deviation():
    peaks = np.linspace(0.3, 0.7, 9)
    gain, offset, worst = line_fit(peaks, 0.5 * peaks + 0.1)
    assert gain == pytest.approx(0.5)
    assert offset == pytest.approx(0.1)
    assert abs(worst) < 1e-12


@pytest.mark.parametrize("held", [[0.3, 0.4], [0.3, float("nan"), 0.5], [0.3, 0.4, 0.5, 0.6]])
def test_bad_input_fails(held):
    with pytest.raises(ValueError):
        line_fit([0.3, 0.4, 0.5], held)
