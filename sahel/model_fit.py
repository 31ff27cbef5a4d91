"""Fits of the channel model's parameters to block simulations."""

import numpy as np
from scipy.optimize import least_squares

# Output current limit of the op-amp, its 40 uA tail
OPAMP_CURRENT_LIMIT = 40e-6

# Trim units of the ramp mirror: fixed part, one LSB, half-LSB cell
RAMP_UNITS = {"fixed": 51.0, "lsb": 1.0, "half": 0.5}


def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0.0) + np.log1p(np.exp(-np.abs(x)))


def m1_current(vsg, i0, vt, vs, k):
    """Charging current of M1 against its gate drive, as in the model."""
    return i0 * softplus((np.asarray(vsg, dtype=float) - vt) / vs) ** k


def m1_drive(current, i0, vt, vs, k):
    """Gate drive at which M1 carries the given current."""
    level = (current / i0) ** (1.0 / k)
    return vt + vs * np.log(np.expm1(level))


def _finite(*arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError("the fit needs finite, non-empty data")


def fit_m1(vsg, current, low=5e-9):
    """Fit the one-way conductance of M1 on a log scale, above low."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite(vsg, current)
    keep = current > low
    if np.count_nonzero(keep) < 8 or current.max() < 100 * low:
        raise ValueError("too few points above the lowest current for the M1 fit")
    x, y = vsg[keep], np.log(current[keep])

    # start from the steepest part of the weak-inversion end
    start = [current[keep].max() / 10, float(np.median(x)), 0.05, 1.5]
    result = least_squares(
        lambda p: np.log(m1_current(x, *p)) - y, start,
        bounds=([1e-12, -1.0, 1e-3, 1.0], [1e-2, 2.0, 0.5, 3.0]), x_scale="jac")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.15:
        raise ValueError(f"the M1 fit does not converge (log rms {rms:.3f})")
    i0, vt, vs, k = result.x
    return {"m1_i0": i0, "m1_vt": vt, "m1_vs": vs, "m1_k": k}


def fit_opamp(error, current, outa, vdd, low=30e-9, limit=OPAMP_CURRENT_LIMIT):
    """Transconductance, offset and gain of the op-amp in the write loop.

    The op-amp sinks the current of MD, twice M1's, so that
    limit * atanh(2 I / limit) = gm (error + vos) + gm / gain (OUTA - VDD/2).
    """
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    outa = np.asarray(outa, dtype=float)
    _finite(error, current, outa)
    keep = (current > low) & (2 * current < 0.9 * limit)
    if np.count_nonzero(keep) < 8:
        raise ValueError("too few points for the op-amp fit")
    drive = limit * np.arctanh(2 * current[keep] / limit)
    matrix = np.column_stack([error[keep], np.ones(np.count_nonzero(keep)), outa[keep] - 0.5 * vdd])
    (gm, constant, load), *_ = np.linalg.lstsq(matrix, drive, rcond=None)
    if gm <= 0 or load <= 0:
        raise ValueError(f"the op-amp fit gives a transconductance of {gm:.3g} S and a load of {load:.3g} S")
    return {"oa_gm": float(gm), "oa_vos": float(constant / gm), "oa_gain": float(gm / load)}


def fit_ramp(slopes, capacitance):
    """Ramp currents from slopes at codes 0 and 31 and with the half-LSB cell.

    slopes maps "code0", "code31" and "half" to V/s. The currents are those
    that charge capacitance (the ramp capacitor with the bench's load) at
    those slopes.
    """
    missing = [name for name in ("code0", "code31", "half") if name not in slopes]
    if missing:
        raise ValueError(f"missing ramp slopes: {', '.join(missing)}")
    code0, code31, half = (float(slopes[name]) for name in ("code0", "code31", "half"))
    if not (0 < code0 < code31) or not np.isfinite([code0, code31, half]).all():
        raise ValueError("the ramp slopes do not rise with the trim code")
    lsb = (code31 - code0) / 31.0
    return {
        "ramp_fixed": capacitance * code0,
        "ramp_lsb": capacitance * lsb,
        "ramp_half": capacitance * (half - code0),
    }


def fit_trip(trips, currents):
    """Replica current that gives the trip times of the transistors.

    trips maps each replica current tried in the model to a list of the
    model's trip time minus the transistors', one per amplitude. Returns the
    current, interpolated on a log scale, at which the mean difference
    changes sign from late to early.
    """
    currents = np.sort(np.asarray(currents, dtype=float))
    mean = np.array([np.mean(trips[current]) for current in currents])
    _finite(currents, mean)

    # a higher replica current trips earlier, so look for late then early
    crossings = np.nonzero((mean[:-1] > 0) & (mean[1:] <= 0))[0]
    if crossings.size != 1:
        raise ValueError(f"the trip difference changes sign {crossings.size} times over the replica currents tried")
    index = crossings[0]
    share = mean[index] / (mean[index] - mean[index + 1])
    low, high = np.log(currents[index]), np.log(currents[index + 1])
    return float(np.exp(low + share * (high - low)))


def fit_shift(levels, residuals, center=0.5):
    """Step from write to read phase, linear in the held level, through two points."""
    levels = np.asarray(levels, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    _finite(levels, residuals)
    if levels.size != 2 or residuals.size != 2 or abs(levels[1] - levels[0]) < 0.05:
        raise ValueError("the shift needs two residuals at levels at least 50 mV apart")
    slope = (residuals[1] - residuals[0]) / (levels[1] - levels[0])
    return {"shift_0": float(residuals[0] + slope * (center - levels[0])), "shift_1": float(slope)}


def model_card(name, module, parameters):
    """A .model line for ngspice."""
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} {module} {words}"
