"""Poisson trains, pile-up and the matching of reads to pulses."""

import numpy as np
import pytest

from sahel import spectra

LINES = [(0.35, 0.3), (0.65, 0.3)]
CONTINUUM = (0.3, 0.7, 0.4)


def test_train_has_its_rate_and_shares():
    starts, heights, kind = spectra.poisson_train(1e5, 20000, LINES, CONTINUUM, seed=3)
    assert len(starts) == 20000
    assert np.all(np.diff(starts) > 0)
    assert 1 / np.mean(np.diff(starts)) == pytest.approx(1e5, rel=0.03)
    assert np.mean(kind == 0) == pytest.approx(0.3, abs=0.02)
    assert np.all(heights[kind == 1] == pytest.approx(0.45))
    assert heights[kind == 2].min() >= 0.1 and heights[kind == 2].max() <= 0.5


def test_train_repeats_with_its_seed():
    first = spectra.poisson_train(1e5, 100, LINES, CONTINUUM, seed=3)[0]
    second = spectra.poisson_train(1e5, 100, LINES, CONTINUUM, seed=3)[0]
    assert np.array_equal(first, second)


@pytest.mark.parametrize("lines", [[(0.35, 0.8)], [(0.35, -0.1), (0.5, 0.7)]])
def test_shares_must_add_up(lines):
    with pytest.raises(ValueError):
        spectra.poisson_train(1e5, 10, lines, CONTINUUM, seed=1)


def test_lone_pulse_peaks_at_its_height():
    time, value = spectra.train_pwl([1e-6], [0.3], 200e-9)
    assert value.max() == pytest.approx(0.3)
    assert time[np.argmax(value)] == pytest.approx(1.2e-6)


def test_pile_up_is_flagged_both_ways():
    starts = np.array([1e-6, 1.1e-6, 5e-6])
    heights = np.array([0.3, 0.1, 0.2])
    piled = spectra.classify(starts, heights, 200e-9, 1e-3)
    assert list(piled) == [True, True, False]
    piled = spectra.classify(starts[::-1], heights[::-1], 200e-9, 1e-3)
    assert list(piled) == [False, True, True]


def test_pile_up_just_after_the_peak():
    starts = np.array([1e-6, 1.2e-6])
    heights = np.array([0.15, 0.3])
    assert list(spectra.classify(starts, heights, 200e-9, 1e-3)) == [False, True]
    assert list(spectra.classify(starts, heights, 200e-9, 1e-3, after=60e-9)) == [True, True]


def test_reads_match_the_pulse_before_found():
    starts = np.array([1e-6, 4e-6, 8e-6])
    found = [1.23e-6, 8.23e-6]
    reads = [2.2e-6, 9.2e-6, 12e-6]
    matched = spectra.match_reads(reads, found, starts, 200e-9, 200e-9)
    assert list(matched) == [0, 2, 2]
    assert list(spectra.match_reads([0.5e-6], found, starts, 200e-9, 200e-9)) == [-1]


def test_width_of_a_known_gaussian():
    values = np.random.default_rng(5).normal(0, 1e-3, 20000)
    assert spectra.fwhm(values) == pytest.approx(2.3548e-3, rel=0.02)
    with pytest.raises(ValueError):
        spectra.fwhm([1.0])
