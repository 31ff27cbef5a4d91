"""Loop gain by Tian's method, and its phase margin."""

import numpy as np

from sahel.waves import need, read_wrdata


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from the two injections of Tian's probe.

    v1 and i1 are the voltage at the return node and the current into the
    probe's voltage source (ngspice's i(vtian)) with the voltage injected;
    v2 and i2 are the same with the current injected.
    """
    loop = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / loop)


def read_tian(path, node="ret", source="vtian"):
    """Frequency and loop gain from a file of the two injections."""
    vectors = read_wrdata(path)
    frequency, v1, i1, v2, i2 = need(
        vectors, "frequency",
        f"ac1.v({node})", f"ac1.i({source})",
        f"ac2.v({node})", f"ac2.i({source})")
    return np.real(frequency), tian_loop_gain(v1, i1, v2, i2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency.

    The phase is unwrapped from the lowest frequency, where a loop with
    negative feedback has a positive real gain.
    """
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the loop gain never crosses unity")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + np.degrees(phase_at), crossover


def low_frequency_gain_db(gain):
    """Loop gain at the first frequency of the sweep, in dB."""
    return 20 * np.log10(np.abs(gain[0]))
