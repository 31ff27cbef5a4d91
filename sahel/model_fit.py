"""Fits of the channel model's parameters to block simulations."""

import numpy as np
from scipy.optimize import least_squares

# Output current limit of the op-amp (its 40 uA tail) and its gain near the
# write level of G, which the model takes as given
OPAMP_CURRENT_LIMIT = 40e-6
OPAMP_GAIN = 1000.0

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


def path_limit(headroom, i0, vt, vs):
    """Most current that the charging path passes, against VDD - H."""
    return i0 * softplus((np.asarray(headroom, dtype=float) - vt) / vs) ** 2


def charging_current(vsg, headroom, m1, path):
    """M1's current through the charging path, the smaller of the two, as in the model."""
    device = m1_current(vsg, *m1)
    limit = path_limit(headroom, *path)
    return device * limit / (device ** 4 + limit ** 4 + 1e-120) ** 0.25


def _finite(*arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError("the fit needs finite, non-empty data")


def fit_charging(vsg, headroom, current, low=5e-9):
    """Fit M1's one-way conductance and the limit of the charging path, on a log scale."""
    vsg = np.asarray(vsg, dtype=float)
    headroom = np.asarray(headroom, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite(vsg, headroom, current)
    if not vsg.shape == headroom.shape == current.shape:
        raise ValueError("the drive, headroom and current records differ in length")
    keep = current > low
    if np.count_nonzero(keep) < 12 or current.max() < 100 * low:
        raise ValueError("too few points above the lowest current for the charging fit")
    x, room, y = vsg[keep], headroom[keep], np.log(current[keep])

    def residual(p):
        return np.log(charging_current(x, room, p[:4], p[4:])) - y

    start = [current[keep].max() / 10, float(np.median(x)), 0.05, 1.5,
             current[keep].max(), float(np.median(room)) - 0.3, 0.1]
    result = least_squares(
        residual, start, x_scale="jac",
        bounds=([1e-12, -1.0, 1e-3, 1.0, 1e-9, -1.0, 0.01], [1e-2, 2.0, 0.5, 3.0, 1e-2, 2.0, 0.5]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.15:
        raise ValueError(f"the charging fit does not converge (log rms {rms:.3f})")
    names = ("m1_i0", "m1_vt", "m1_vs", "m1_k", "path_i0", "path_vt", "path_vs")
    return dict(zip(names, (float(value) for value in result.x)))


def fit_opamp(error, current, outa, vdd, gain=OPAMP_GAIN, low=30e-9, high=4e-6, limit=OPAMP_CURRENT_LIMIT):
    """Transconductance and offset of the op-amp in the write loop.

    The op-amp sinks the current of MD, twice M1's, so that
    limit * atanh(2 I / limit) = gm (error + vos + (OUTA - VDD/2) / gain).
    The gain cannot be told apart from the drive in this sweep, so it is
    taken as given. Only currents from low to high, the range round a peak,
    enter the fit.
    """
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    outa = np.asarray(outa, dtype=float)
    _finite(error, current, outa)
    keep = (current > low) & (current < high) & (2 * current < 0.9 * limit)
    if np.count_nonzero(keep) < 8:
        raise ValueError("too few points for the op-amp fit")
    drive = limit * np.arctanh(2 * current[keep] / limit)
    matrix = np.column_stack([error[keep] + (outa[keep] - 0.5 * vdd) / gain, np.ones(np.count_nonzero(keep))])
    (gm, constant), *_ = np.linalg.lstsq(matrix, drive, rcond=None)
    if gm <= 0:
        raise ValueError(f"the op-amp fit gives a transconductance of {gm:.3g} S")
    return {"oa_gm": float(gm), "oa_vos": float(constant / gm)}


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


def fit_scale(scales, model, transistors):
    """Scale of the op-amp's transconductance that best gives the transistors' charge after the peak.

    model holds, for each amplitude, the rise of H from the true peak to the
    opening of S_h for each scale tried; transistors holds the same rise on
    transistors. The model is interpolated linearly between scales, and the
    rise must fall from the smallest scale to the largest. Returns the scale and the
    interpolated rise of the model at each amplitude.
    """
    scales = np.asarray(scales, dtype=float)
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    _finite(scales, model, transistors)
    if model.shape != (transistors.size, scales.size) or scales.size < 3:
        raise ValueError("the scale fit needs one row of the model a transistor figure, over three scales or more")
    if np.any(np.diff(scales) <= 0) or np.any(model[:, -1] >= model[:, 0]):
        raise ValueError("the model's charge after the peak does not fall as the transconductance rises")
    fine = np.linspace(scales[0], scales[-1], 2001)
    rises = np.array([np.interp(fine, scales, row) for row in model])
    cost = np.sum((rises - transistors[:, None]) ** 2, axis=0)
    best = int(np.argmin(cost))
    if best in (0, fine.size - 1):
        raise ValueError(f"the transistors' charge after the peak lies outside the scales tried ({scales[0]:g} to {scales[-1]:g})")
    return float(fine[best]), rises[:, best]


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
