import numpy as np
import pytest

from sahel.pulses import breakpoints, burst_plan, crrc2, pwl_subckt


def test_shape_peaks_at_one_when_x_is_one():
    x = np.linspace(0, 5, 5001)
    shape = crrc2(x)
    assert x[np.argmax(shape)] == pytest.approx(1.0, abs=1e-3)
    assert shape.max() == pytest.approx(1.0, abs=1e-9)
    assert crrc2(np.array([-1.0, 0.0]))[0] == 0


def test_shape_is_slower_to_fall_than_to_rise():
    assert crrc2(np.array([1.5]))[0] > crrc2(np.array([0.5]))[0]


def test_pwl_has_the_peak_as_a_breakpoint():
    assert 1.0 in breakpoints()
    text = pwl_subckt()
    assert "{t0+1.0000*tpk} {height*1.00000000}" in text


def test_burst_plan_is_fixed_by_its_seed():
    first = burst_plan(7, 5, 1e-6, 2e-6, 3e-6)
    second = burst_plan(7, 5, 1e-6, 2e-6, 3e-6)
    assert np.allclose(first[0], second[0]) and np.allclose(first[1], second[1])
    assert np.all(np.diff(first[0]) >= 2e-6)
    assert np.all((first[1] >= 0.3) & (first[1] <= 0.7))
    with pytest.raises(ValueError):
        burst_plan(7, 5, 1e-6, 3e-6, 2e-6)
