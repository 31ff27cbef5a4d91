"""Start-up of the bias generator and the reference"""

import math
import os

import numpy as np
from scipy.optimize import brentq

from sahel.measure import period_averages
from sahel.waves import need, read_wrdata

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# outputs and their units of the beta multiplier's branch current
BIAS_UNITS = {"ib_pd": 2, "ib_pk": 1, "ib_tac": 1, "ib_ref": 1}

# Bands around the designed values. The generator runs about 10 % above its
# equation, which leaves out the drain voltages of the core, and a wrong state
# of a self-biased loop lies far outside 30 %. The ramp band stays inside the
# trim range of about +-23 %, beyond which calibration cannot recover the slope.
BIAS_TOLERANCE = 0.30
RAMP_TOLERANCE = 0.20

# clock periods after VDD valid: the record, and the final average
RECORD_PERIODS = 60
FINAL_PERIODS = 10

# high_po_0p35 poly resistor of the kit (res_high_po model card): sheet and
# head resistance at each res corner, head width of the contact row, length
# extension, width loss of a 0.35 um body, and the body's temperature
# coefficients about 30 C
SHEET_OHMS = {"typ": 325.0, "high": 370.0, "low": 277.0}
HEAD_SCALE = {"typ": 1.0, "high": 1.125, "low": 0.875}
HEAD_OHMS = 345.8312
HEAD_WIDTH_UM = 0.1558
LENGTH_EXTENSION_UM = 0.247
WIDTH_LOSS_UM = 0.001 + 0.0672 * (0.69 - 0.35)
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0

# poly width offset of each transistor corner (sw_polycd of the kit), which
# also widens or narrows the resistor body
POLY_CD_UM = {"tt": 0.0, "sf": 0.0, "fs": 0.0, "ss": 0.0055, "ff": -0.0055}

# MIM capacitor of the kit (cap_mim_m3_1): area capacitance in F/um2 and the
# edge growth in um at each cap corner
MIM_AREA = {"typ": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROWTH_UM = {"typ": 0.15, "high": 0.245, "low": 0.055}

# Specific current of the EKV model, 2 n mu Cox Ut^2 W/L, for nfet_01v8 at
# W = L = 2 um. Fitted to the kit's model section of each transistor corner
# from 20 nA to 5 uA (one device, VDS = 0.5 V, source and body at VSS) at
# -20, 27 and 85 C. A power law of the absolute temperature with exponent
# 1.2 follows the fit within 3 % over that range.
SPECIFIC_CURRENT_27C = {"tt": 880e-9, "ss": 838e-9, "ff": 923e-9, "sf": 882e-9, "fs": 866e-9}
SPECIFIC_EXPONENT = 1.2

# beta multiplier of bias_gen: XR1 length, XMN2 width ratio to XMN1
CORE_RESISTOR_UM = 55.0
CORE_RATIO = 4

# reference and ramp mirror at mid code: VREF of the deck, the switched
# capacitors XCSA and XCSB with their wire load, the replica XMR and the
# units that the mid code steers to TACOUT
VREF = 0.8
SWITCHED_CAP_UM = 3.8
SWITCHED_WIRE_F = 2e-15
REPLICA_UNITS = 18
REPLICA_LENGTH_UM = 10.0
RAMP_UNIT_LENGTH_UM = 20.0
MID_CODE_UNITS = 51 + 16


def run_corner(environment=None):
    """Process, temperature and passive corners of the run, from signoff's environment."""
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ValueError(f"the run's corner is unknown: {', '.join(missing)} not set")
    corner = {
        "process": environment["SIGNOFF_PROCESS"],
        "res": environment["SIGNOFF_RES"],
        "cap": environment["SIGNOFF_CAP"],
    }
    try:
        corner["temp"] = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise ValueError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is not a temperature") from error
    if corner["process"] not in SPECIFIC_CURRENT_27C:
        raise ValueError(f"no designed bias current for process {corner['process']!r}")
    if corner["res"] not in SHEET_OHMS or corner["cap"] not in MIM_AREA:
        raise ValueError(f"no designed value for res {corner['res']!r} and cap {corner['cap']!r}")
    return corner


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def resistor_ohms(length, temp, res, process):
    """The kit's high_po_0p35 resistor of the given length in um."""
    width = 0.35 - WIDTH_LOSS_UM + 2 * POLY_CD_UM[process]
    body = SHEET_OHMS[res] * (length + LENGTH_EXTENSION_UM) / width
    delta = temp - TNOM
    body *= 1 + TC1 * delta + TC2 * delta * delta
    head = HEAD_OHMS * HEAD_SCALE[res] / (width + HEAD_WIDTH_UM)
    return body + head


def mim_farads(side, cap):
    """The kit's square cap_mim_m3_1 of the given side in um."""
    grown = side + MIM_GROWTH_UM[cap]
    return MIM_AREA[cap] * grown * grown


def specific_current(process, temp):
    return SPECIFIC_CURRENT_27C[process] * ((temp + 273.15) / 300.15) ** SPECIFIC_EXPONENT


def beta_multiplier_current(process, temp, res):
    """Branch current of the beta multiplier, solved from the EKV model.

    XMN1 and the four units of XMN2 share their gate, so the source of XMN2
    rises by I R = Ut (v(I / Is) - v(I / (4 Is))), where v(i) = 2 ln(exp(sqrt(i)) - 1)
    is the pinch-off voltage over Ut at inversion coefficient i, referred to
    the body. This holds from weak inversion (I R = Ut ln 4) to strong.
    """
    resistance = resistor_ohms(CORE_RESISTOR_UM, temp, res, process)
    unit = specific_current(process, temp)
    thermal = thermal_voltage(temp)

    def pinch(coefficient):
        return 2 * math.log(math.expm1(math.sqrt(coefficient)))

    def balance(current):
        return current * resistance - thermal * (pinch(current / unit) - pinch(current / (CORE_RATIO * unit)))

    return brentq(balance, 1e-10, 1e-4, xtol=1e-15)


def ramp_current(frequency, cap):
    """Mid-code ramp current: 2 VREF f C_sc through the replica, in units of the ramp cells.

    The two switched capacitors draw 2 VREF f C_sc from X, which the 18
    replica units carry. A ramp unit of twice the replica's length carries
    half a replica unit's current, and the mid code steers 67 units to TACOUT.
    """
    switched = mim_farads(SWITCHED_CAP_UM, cap) + SWITCHED_WIRE_F
    replica = 2 * VREF * frequency * switched
    unit = replica / REPLICA_UNITS * REPLICA_LENGTH_UM / RAMP_UNIT_LENGTH_UM
    return MID_CODE_UNITS * unit


def designed_currents(corner, frequency):
    """{output: (designed current in A, tolerance)} at the run's corner."""
    branch = beta_multiplier_current(corner["process"], corner["temp"], corner["res"])
    designed = {name: (units * branch, BIAS_TOLERANCE) for name, units in BIAS_UNITS.items()}
    designed["iramp"] = (ramp_current(frequency, corner["cap"]), RAMP_TOLERANCE)
    return designed


def ramp_end(time, ramp):
    """Time at which the supply source reaches its final value (VDD valid)."""
    final = ramp[-1]
    if final <= 0:
        raise ValueError("the supply ramp never rises")
    reached = np.nonzero(ramp >= final * (1 - 1e-7))[0]
    return time[reached[0]]


def clock_periods(time, clk, start):
    """Rising clock edges from start on."""
    high = clk > 0.5 * np.max(clk)
    rising = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    boundaries = time[rising]
    boundaries = boundaries[boundaries >= start]
    if boundaries.size < RECORD_PERIODS + 1:
        raise ValueError(f"{max(boundaries.size - 1, 0)} clock periods after VDD valid, "
                         f"the record needs {RECORD_PERIODS}")
    return boundaries


def settle_time(boundaries, averages, designed, tolerance, start):
    """Time from start to the end of the last clock period whose average lies
    outside the band around the designed value.

    An output still outside its band at the end of the record reads the whole
    record, which is longer than any limit of the start-up rows.
    """
    outside = np.nonzero(np.abs(averages - designed) > tolerance * abs(designed))[0]
    if outside.size == 0:
        return 0.0
    return float(boundaries[outside[-1] + 1] - start)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors, key=abs)


def figures(run_dir, options, environment=None):
    corner = run_corner(environment)
    vectors = read_wrdata(os.path.join(run_dir, "startup.txt"))
    time, ramp, clk, idd = need(vectors, "time", "ramp", "clk", "idd")

    # find the clock periods from VDD valid
    start = ramp_end(time, ramp)
    boundaries = clock_periods(time, clk, start)
    frequency = (boundaries.size - 1) / (boundaries[-1] - boundaries[0])
    designed = designed_currents(corner, frequency)

    # judge each output against its band
    results = {}
    settle = 0.0
    errors = {}
    for name, (value, tolerance) in designed.items():
        (current,) = need(vectors, name)
        averages = period_averages(time, current, boundaries)
        settle = max(settle, settle_time(boundaries, averages, value, tolerance, start))
        final = float(np.mean(averages[-FINAL_PERIODS:]))
        errors[name] = 100 * (final / value - 1)
        results["ramp_ua" if name == "iramp" else f"{name}_ua"] = final * 1e6

    results["idd_ua"] = float(np.mean(period_averages(time, idd, boundaries)[-FINAL_PERIODS:])) * 1e6
    results["settle_us"] = settle * 1e6
    results["ib_design_ua"] = designed["ib_pk"][0] * 1e6
    results["ramp_design_ua"] = designed["iramp"][0] * 1e6
    results["bias_error_pct"] = worst([errors[name] for name in BIAS_UNITS])
    results["ramp_error_pct"] = errors["iramp"]
    return {name: float(value) for name, value in results.items()}
