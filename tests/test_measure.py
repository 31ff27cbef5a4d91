"""Tests of the shared measurements."""

import numpy as np
import pytest

from sahel.measure import period_averages


def test_period_averages_of_a_known_waveform():
    print("a ramp of 1 A/s, averaged over unequal periods")
    time = np.linspace(0.0, 10.0, 10001)
    averages = period_averages(time, time, np.array([0.0, 2.0, 5.0, 10.0]))
    assert averages == pytest.approx([1.0, 3.5, 7.5], abs=1e-9)


def test_period_averages_follow_the_order_of_the_boundaries():
    print("a step from 1 to 3 at t = 4, periods on either side")
    time = np.linspace(0.0, 8.0, 8001)
    value = np.where(time < 4.0, 1.0, 3.0)
    averages = period_averages(time, value, np.array([0.0, 2.0, 6.0, 8.0]))
    assert averages == pytest.approx([1.0, 2.0, 3.0], abs=2e-3)
