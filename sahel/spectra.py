"""Poisson pulse trains and the amplitude spectra that the channel makes of them."""

import numpy as np

from sahel.pulses import breakpoints, crrc2

BASELINE = 0.2


def poisson_train(rate, count, lines, continuum, seed, start=0.0):
    """Start times and heights of a Poisson train.

    lines is a list of (peak in V, share); continuum is (lowest, highest,
    share), drawn flat. Heights are peaks less the baseline.
    """
    shares = np.array([share for _, share in lines] + [continuum[2]], dtype=float)
    if rate <= 0 or count < 1 or np.any(shares < 0) or not np.isclose(shares.sum(), 1.0):
        raise ValueError("a train needs a positive rate and count and shares that add up to 1")
    generator = np.random.default_rng(seed)
    starts = start + np.cumsum(generator.exponential(1.0 / rate, count))
    kind = generator.choice(len(shares), size=count, p=shares)
    peaks = generator.uniform(continuum[0], continuum[1], count)
    for index, (peak, _) in enumerate(lines):
        peaks[kind == index] = peak
    return starts, peaks - BASELINE, kind


def train_pwl(starts, heights, peaking):
    """Times and values of the summed pulses above the baseline, on every pulse's breakpoints."""
    points = breakpoints()
    grid = np.unique(np.concatenate([start + peaking * points for start in starts]))
    grid = grid[np.concatenate([[True], np.diff(grid) > 1e-12])]
    value = train_value(grid, starts, heights, peaking)
    return grid, value


def train_value(time, starts, heights, peaking):
    """Sum of the pulses at the given times, taking only pulses within ten peaking times."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        order = np.argsort(time)
        value = np.empty_like(time)
        value[order] = train_value(time[order], starts, heights, peaking)
        return value
    value = np.zeros_like(time)
    order = np.argsort(starts)
    starts, heights = np.asarray(starts)[order], np.asarray(heights)[order]
    for index in range(len(starts)):
        lo, hi = np.searchsorted(time, [starts[index], starts[index] + 10 * peaking])
        value[lo:hi] += heights[index] * crrc2((time[lo:hi] - starts[index]) / peaking)
    return value


def classify(starts, heights, peaking, tolerance, after=0.0):
    """True where a pulse's neighbours add more than tolerance (V) at its peak or up to after it.

    The channel holds until FOUND opens S_h, some tens of ns after the peak,
    so a neighbour that rises in that time piles up as well.
    """
    starts, heights = np.asarray(starts, dtype=float), np.asarray(heights, dtype=float)
    piled = np.zeros(starts.size, dtype=bool)
    for delay in (0.0, after):
        times = starts + peaking + delay
        others = train_value(times, starts, heights, peaking) - heights * crrc2(1.0 + delay / peaking)
        piled |= np.abs(others) > tolerance
    return piled


def match_reads(read_times, found_times, starts, peaking, window):
    """Index of the pulse that each read holds, or -1.

    A read holds the last pulse whose peak lies before the FOUND edge that
    precedes the read, if that peak is within the window before the edge.
    """
    starts = np.asarray(starts)
    found_times = np.sort(np.asarray(found_times))
    peaks_at = starts + peaking
    matched = []
    for read in read_times:
        edges = found_times[found_times < read]
        if len(edges) == 0:
            matched.append(-1)
            continue
        edge = edges[-1]
        before = np.where((peaks_at <= edge) & (peaks_at > edge - window))[0]
        matched.append(int(before[-1]) if len(before) else -1)
    return np.array(matched, dtype=int)


def fwhm(values):
    """Full width at half maximum of a Gaussian with the values' standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a width needs at least two values")
    return 2.0 * np.sqrt(2.0 * np.log(2.0)) * values.std(ddof=1)
