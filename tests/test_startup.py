"""Tests of the start-up figures"""

import math
import os
import shutil

import numpy as np
import pytest

from sahel.benches import startup

CASES = os.path.join(os.path.dirname(__file__), "cases", "startup")
TYPICAL = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
RAMP_END = 1e-6
PERIOD = 100e-9
RECORD = 6e-6
OUTPUTS = ("ib_pd", "ib_pk", "ib_tac", "ib_ref", "iramp")


def designed():
    """{output: designed current} at typical."""
    corner = startup.run_corner(TYPICAL)
    return {name: value for name, (value, _) in startup.designed_currents(corner, 1 / PERIOD).items()}


def write_record(folder, shapes=None, ramp_end=RAMP_END, after=RECORD + 0.05e-6):
    """One run's record. shapes maps an output to (start, final, tau), each
    current as a share of its designed value, approached exponentially from
    VDD valid; the others sit at their designed value throughout."""
    shapes = shapes or {}
    time = np.concatenate([np.linspace(0, ramp_end, 1001)[:-1],
                           ramp_end + np.linspace(0, after, int(round(after / 1e-9)) + 1)])
    since = np.clip(time - ramp_end, 0, None)
    columns = {"time": time, "ramp": np.clip(time / ramp_end, 0, 1) * 1.8}
    for name, value in designed().items():
        start, final, tau = shapes.get(name, (1.0, 1.0, 0.0))
        share = final + (start - final) * np.exp(-since / tau) if tau else np.full_like(time, final)
        ripple = 0.05 * np.sin(2 * np.pi * since / PERIOD) * (time >= ramp_end)
        columns[name] = value * (share + ripple)
    columns["idd"] = np.full_like(time, 25e-6)
    phase = (since % PERIOD) / PERIOD
    columns["clk"] = np.where((time >= ramp_end) & (phase < 0.5), 1.8, 0.0)
    names = ["time", "ramp", "ib_pd", "ib_pk", "ib_tac", "ib_ref", "idd", "clk", "iramp"]
    path = os.path.join(folder, "startup.txt")
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return str(folder)


def entry_time(start, final, tau, tolerance):
    """Time after VDD valid at which an exponential enters the band around 1."""
    edge = 1 - tolerance if final > start else 1 + tolerance
    return tau * math.log((start - final) / (edge - final))


def figures(folder):
    return startup.figures(folder, [], TYPICAL)


# designed values

def test_resistor_against_kit():
    print("high_po_0p35 of 55 um against the kit's model in ngspice")
    assert startup.resistor_ohms(55, 27, "typ", "tt") == pytest.approx(55685, rel=1e-3)
    assert startup.resistor_ohms(55, -20, "high", "tt") == pytest.approx(62062, rel=1e-3)
    assert startup.resistor_ohms(55, 85, "low", "tt") == pytest.approx(49049, rel=1e-3)


def test_mim_against_kit():
    print("3.8 um MIM square against the kit's model in ngspice")
    assert startup.mim_farads(3.8, "typ") == pytest.approx(31.205e-15, rel=1e-3)
    assert startup.mim_farads(3.8, "high") == pytest.approx(36.487e-15, rel=1e-3)
    assert startup.mim_farads(3.8, "low") == pytest.approx(26.453e-15, rel=1e-3)


def test_beta_multiplier_weak_inversion(monkeypatch):
    print("deep weak inversion: I R = Ut ln 4")
    monkeypatch.setitem(startup.SPECIFIC_CURRENT_27C, "tt", 1e-3)
    resistance = startup.resistor_ohms(55, 27, "typ", "tt")
    expected = startup.thermal_voltage(27) * math.log(4) / resistance
    assert startup.beta_multiplier_current("tt", 27, "typ") == pytest.approx(expected, rel=0.01)


def test_beta_multiplier_strong_inversion(monkeypatch):
    print("strong inversion: I = Ut^2 / (R^2 Is)")
    monkeypatch.setitem(startup.SPECIFIC_CURRENT_27C, "tt", 1e-8)
    resistance = startup.resistor_ohms(55, 27, "typ", "tt")
    expected = startup.thermal_voltage(27) ** 2 / (resistance ** 2 * 1e-8)
    assert startup.beta_multiplier_current("tt", 27, "typ") == pytest.approx(expected, rel=0.01)


def test_bias_follows_resistor():
    print("a higher resistor gives less current, and ib_pd is two units")
    corner = startup.run_corner(TYPICAL)
    typical = startup.designed_currents(corner, 1e7)
    high = startup.designed_currents(dict(corner, res="high"), 1e7)
    assert high["ib_pk"][0] < typical["ib_pk"][0] < 1.2e-6
    assert typical["ib_pk"][0] > 0.8e-6
    assert typical["ib_pd"][0] == pytest.approx(2 * typical["ib_pk"][0])


def test_ramp_current_known_answer():
    print("mid-code ramp current at typical, 10 MHz")
    expected = 67 / 18 * 10 / 20 * 2 * 0.8 * 1e7 * (2e-15 * 3.95 ** 2 + 2e-15)
    assert startup.ramp_current(1e7, "typ") == pytest.approx(expected, rel=1e-6)
    assert startup.ramp_current(2e7, "typ") == pytest.approx(2 * expected, rel=1e-6)
    assert startup.ramp_current(1e7, "high") > expected > startup.ramp_current(1e7, "low")


def test_crossing_corner():
    print("a corner with no CI name: slow process, hot, typical passives")
    corner = startup.run_corner({"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85.0", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"})
    assert corner["temp"] == 85.0
    assert startup.designed_currents(corner, 1e7)["ib_ref"][0] > 0


@pytest.mark.parametrize("change", [
    {"SIGNOFF_PROCESS": ""},
    {"SIGNOFF_PROCESS": "nokit"},
    {"SIGNOFF_RES": "medium"},
    {"SIGNOFF_CAP": "nominal"},
    {"SIGNOFF_TEMP": "warm"},
])
def test_unknown_corner_fails(change):
    print(f"corner {change}")
    with pytest.raises(ValueError):
        startup.run_corner(TYPICAL | change)


# settling against the designed values

def test_known_settling(tmp_path):
    print("outputs from zero to 10 % above designed, tau 0.5 us")
    folder = write_record(tmp_path, {name: (0.0, 1.1, 0.5e-6) for name in OUTPUTS})
    result = figures(folder)
    expected = entry_time(0.0, 1.1, 0.5e-6, 0.2)
    assert expected < result["settle_us"] * 1e-6 < expected + PERIOD * 1.01
    assert result["ib_pd_ua"] == pytest.approx(1.1 * designed()["ib_pd"] * 1e6, rel=1e-3)
    assert result["ramp_ua"] == pytest.approx(1.1 * designed()["iramp"] * 1e6, rel=1e-3)
    assert result["bias_error_pct"] == pytest.approx(10, abs=0.1)
    assert result["ramp_error_pct"] == pytest.approx(10, abs=0.1)
    assert result["idd_ua"] == pytest.approx(25, rel=1e-3)


def test_settled_at_vdd_valid(tmp_path):
    print("every output at its designed value when the ramp ends")
    result = figures(write_record(tmp_path))
    assert result["settle_us"] == 0.0
    assert result["ib_design_ua"] == pytest.approx(designed()["ib_pk"] * 1e6)


def test_bias_band_wider_than_ramp_band(tmp_path):
    print("25 % high: inside the bias band, outside the ramp band")
    assert figures(write_record(tmp_path, {"ib_pk": (1.25, 1.25, 0.0)}))["settle_us"] == 0.0
    assert figures(write_record(tmp_path, {"iramp": (1.25, 1.25, 0.0)}))["settle_us"] == pytest.approx(6.0, abs=0.01)


def test_ramp_from_above(tmp_path):
    print("ramp current 80 % high at VDD valid, tau 1 us")
    result = figures(write_record(tmp_path, {"iramp": (1.8, 1.0, 1e-6)}))
    expected = entry_time(1.8, 1.0, 1e-6, startup.RAMP_TOLERANCE)
    assert expected < result["settle_us"] * 1e-6 < expected + PERIOD * 1.01


def test_worst_output_in_both_orders(tmp_path):
    print("slowest output first, then last")
    fast, slow = (0.0, 1.0, 0.1e-6), (0.0, 1.0, 1e-6)
    first = figures(write_record(tmp_path, {"ib_pd": slow, "iramp": fast}))["settle_us"]
    last = figures(write_record(tmp_path, {"ib_pd": fast, "iramp": slow}))["settle_us"]
    assert first * 1e-6 == pytest.approx(entry_time(*slow, 0.3), abs=PERIOD)
    assert last * 1e-6 == pytest.approx(entry_time(*slow, 0.2), abs=PERIOD)


def test_worst_error_in_both_orders(tmp_path):
    print("bias error of largest magnitude, either sign and either output")
    low_first = figures(write_record(tmp_path, {"ib_pd": (0.8, 0.8, 0.0), "ib_ref": (1.1, 1.1, 0.0)}))
    high_last = figures(write_record(tmp_path, {"ib_pd": (1.1, 1.1, 0.0), "ib_ref": (1.25, 1.25, 0.0)}))
    assert low_first["bias_error_pct"] == pytest.approx(-20, abs=0.1)
    assert high_last["bias_error_pct"] == pytest.approx(25, abs=0.1)


@pytest.mark.parametrize("share", [20.0, 0.2, 0.5, 0.0, -1.0])
def test_wrong_state_fails(tmp_path, share):
    print(f"every output settled at {share} of its designed value")
    folder = write_record(tmp_path, {name: (share, share, 0.0) for name in OUTPUTS})
    assert figures(folder)["settle_us"] == pytest.approx(6.0, abs=0.01)


def test_one_output_stuck_fails(tmp_path):
    print("ib_pd at one unit instead of two")
    assert figures(write_record(tmp_path, {"ib_pd": (0.5, 0.5, 0.0)}))["settle_us"] == pytest.approx(6.0, abs=0.01)


def test_late_departure(tmp_path):
    print("an output that leaves its band after 3 us reads the whole record")
    folder = write_record(tmp_path)
    path = os.path.join(folder, "startup.txt")
    data = np.loadtxt(path, skiprows=1)
    late = data[:, 0] > RAMP_END + 3e-6
    data[late, 4] *= 1.5
    with open(path) as handle:
        header = handle.readline()
    np.savetxt(path, data, header=header.strip(), comments="")
    assert figures(folder)["settle_us"] == pytest.approx(6.0, abs=0.01)


def test_slow_supply_ramp(tmp_path):
    print("1 ms ramp: the figure counts from its end")
    folder = write_record(tmp_path, {"ib_tac": (0.0, 1.0, 0.4e-6)}, ramp_end=1e-3)
    expected = entry_time(0.0, 1.0, 0.4e-6, 0.3)
    assert figures(folder)["settle_us"] * 1e-6 == pytest.approx(expected, abs=PERIOD)


# missing and damaged records

def test_short_record_fails(tmp_path):
    print("record ends 5 us after VDD valid")
    with pytest.raises(ValueError):
        figures(write_record(tmp_path, after=5e-6))


def test_missing_file_fails(tmp_path):
    print("no startup.txt")
    with pytest.raises(ValueError):
        figures(str(tmp_path))


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt"])
def test_garbled_file_fails(tmp_path, case):
    print(f"damaged file {case}")
    shutil.copy(os.path.join(CASES, case), tmp_path / "startup.txt")
    with pytest.raises(ValueError):
        figures(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    print("a run without the ramp current")
    folder = write_record(tmp_path)
    path = os.path.join(folder, "startup.txt")
    with open(path) as handle:
        lines = [" ".join(line.split()[:-1]) for line in handle]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        figures(folder)


def test_flat_supply_fails(tmp_path):
    print("a supply that never rises")
    folder = write_record(tmp_path)
    path = os.path.join(folder, "startup.txt")
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = 0.0
    with open(path) as handle:
        header = handle.readline()
    np.savetxt(path, data, header=header.strip(), comments="")
    with pytest.raises(ValueError):
        figures(folder)


def test_missing_corner_fails(tmp_path):
    print("a run without signoff's corner in its environment")
    folder = write_record(tmp_path)
    with pytest.raises(ValueError):
        startup.figures(folder, [], {"SIGNOFF_PROCESS": "tt"})
