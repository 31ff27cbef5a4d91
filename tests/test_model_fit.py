import numpy as np
import pytest

from sahel import model_fit

M1 = {"m1_i0": 9e-8, "m1_vt": 0.82, "m1_vs": 0.06, "m1_k": 2.2}
PATH = {"path_i0": 1.5e-7, "path_vt": 0.88, "path_vs": 0.024}
OPAMP = {"oa_gm": 325e-6, "oa_vos": -1e-3}
VDD = 1.7


def drive_sweep(m1=M1, path=PATH, opamp=OPAMP):
    """Gate drive, headroom, current, OUTA and error of the write loop for known parameters.

    The drive is swept at three headrooms, then the headroom is swept at
    full drive, as in the drive deck.
    """
    sweep = np.linspace(0.55, 1.5, 300)
    vsg = np.concatenate([sweep, sweep, sweep, np.full(300, 1.55)])
    headroom = np.concatenate([np.full(300, 1.4), np.full(300, 1.2), np.full(300, 1.0), np.linspace(1.4, 0.85, 300)])
    current = model_fit.charging_current(vsg, headroom, list(m1.values()), list(path.values()))
    device = model_fit.m1_current(vsg, *m1.values())
    outa = VDD - vsg
    limit = model_fit.OPAMP_CURRENT_LIMIT
    drive = limit * np.arctanh(np.minimum(2 * device / limit, 0.99))
    gm, vos = opamp.values()
    error = drive / gm - vos - (outa - 0.5 * VDD) / model_fit.OPAMP_GAIN
    return vsg, headroom, current, device, outa, error


def test_charging_fit_returns_known_parameters():
    vsg, headroom, current, *_ = drive_sweep()
    fitted = model_fit.fit_charging(vsg, headroom, current)
    assert fitted["m1_vt"] == pytest.approx(M1["m1_vt"], abs=5e-3)
    assert fitted["m1_k"] == pytest.approx(M1["m1_k"], rel=0.03)
    check = np.array([0.7, 0.9, 1.1])
    assert model_fit.m1_current(check, *list(fitted.values())[:4]) == pytest.approx(
        model_fit.m1_current(check, *M1.values()), rel=0.02)
    room = np.array([0.95, 1.05, 1.15])
    assert model_fit.path_limit(room, *list(fitted.values())[4:]) == pytest.approx(
        model_fit.path_limit(room, *PATH.values()), rel=0.02)


def test_charging_fit_sees_a_doubled_current():
    vsg, headroom, current, *_ = drive_sweep()
    fitted = model_fit.fit_charging(vsg, headroom, 2 * current)
    assert model_fit.m1_current(0.9, *list(fitted.values())[:4]) == pytest.approx(
        2 * model_fit.m1_current(0.9, *M1.values()), rel=0.02)


def test_charging_path_limits_a_high_hold_level():
    strong = model_fit.charging_current(1.5, 1.4, list(M1.values()), list(PATH.values()))
    weak = model_fit.charging_current(1.5, 0.9, list(M1.values()), list(PATH.values()))
    assert weak < 0.5 * strong
    assert weak == pytest.approx(model_fit.path_limit(0.9, *PATH.values()), rel=0.05)


def test_m1_drive_inverts_the_current():
    for current in (1e-8, 1e-7, 1e-6):
        drive = model_fit.m1_drive(current, *M1.values())
        assert model_fit.m1_current(drive, *M1.values()) == pytest.approx(current, rel=1e-9)
    assert model_fit.m1_drive(1e-6, *M1.values()) > model_fit.m1_drive(1e-7, *M1.values())


def test_charging_fit_needs_current():
    vsg = np.linspace(0.5, 1.1, 50)
    room = np.full(50, 1.2)
    with pytest.raises(ValueError):
        model_fit.fit_charging(vsg, room, 1e-12 + 0 * vsg)
    with pytest.raises(ValueError):
        model_fit.fit_charging(vsg, room, np.full(vsg.shape, np.nan))
    with pytest.raises(ValueError):
        model_fit.fit_charging(vsg, room[:10], 1e-6 + 0 * vsg)
    with pytest.raises(ValueError):
        model_fit.fit_charging([], [], [])


def test_opamp_fit_returns_known_parameters():
    *_, device, outa, error = drive_sweep()
    fitted = model_fit.fit_opamp(error, device, outa, VDD)
    assert fitted["oa_gm"] == pytest.approx(OPAMP["oa_gm"], rel=1e-3)
    assert fitted["oa_vos"] == pytest.approx(OPAMP["oa_vos"], abs=2e-6)


def test_opamp_fit_keeps_the_sign_of_the_offset():
    *_, device, outa, error = drive_sweep(opamp={"oa_gm": 325e-6, "oa_vos": 1e-3})
    assert model_fit.fit_opamp(error, device, outa, VDD)["oa_vos"] == pytest.approx(1e-3, abs=2e-6)


def test_opamp_fit_sees_half_the_transconductance():
    *_, device, outa, error = drive_sweep(opamp={"oa_gm": 162.5e-6, "oa_vos": -1e-3})
    assert model_fit.fit_opamp(error, device, outa, VDD)["oa_gm"] == pytest.approx(162.5e-6, rel=1e-3)


def test_opamp_fit_refuses_a_falling_drive():
    *_, device, outa, error = drive_sweep()
    with pytest.raises(ValueError):
        model_fit.fit_opamp(-error, device, outa, VDD)


def test_ramp_fit_returns_the_unit_currents():
    capacitance = 2.2e-12
    unit = 6.8e3
    slopes = {"code0": 51 * unit, "code31": 82 * unit, "half": 51.5 * unit}
    fitted = model_fit.fit_ramp(slopes, capacitance)
    assert fitted["ramp_fixed"] == pytest.approx(51 * unit * capacitance, rel=1e-9)
    assert fitted["ramp_lsb"] == pytest.approx(unit * capacitance, rel=1e-9)
    assert fitted["ramp_half"] == pytest.approx(0.5 * unit * capacitance, rel=1e-9)


def test_ramp_fit_refuses_missing_or_swapped_slopes():
    with pytest.raises(ValueError):
        model_fit.fit_ramp({"code0": 3.5e5, "code31": 5.6e5}, 2.2e-12)
    with pytest.raises(ValueError):
        model_fit.fit_ramp({"code0": 5.6e5, "code31": 3.5e5, "half": 5.6e5}, 2.2e-12)


def test_trip_fit_interpolates_the_replica_current():
    currents = np.geomspace(5e-9, 1e-6, 13)
    # each decade of replica current trips 10 ns earlier; the transistors match 60 nA
    trips = {current: [-10e-9 * np.log10(current / 60e-9) + 1e-9, -10e-9 * np.log10(current / 60e-9) - 1e-9]
             for current in currents}
    assert model_fit.fit_trip(trips, currents) == pytest.approx(60e-9, rel=0.01)


def test_trip_fit_needs_a_change_of_sign():
    currents = np.geomspace(5e-9, 1e-6, 13)
    late = {current: [5e-9, 6e-9] for current in currents}
    with pytest.raises(ValueError):
        model_fit.fit_trip(late, currents)
    # a trip that gets later with the replica current is the wrong way round
    backwards = {current: [10e-9 * np.log10(current / 60e-9)] for current in currents}
    with pytest.raises(ValueError):
        model_fit.fit_trip(backwards, currents)


def test_scale_fit_finds_the_transconductance():
    scales = np.array([0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.15, 1.3, 1.5])
    # the charge after the peak falls as 1/scale, and the transistors match 0.75
    model = np.array([[2e-3 / scales], [8e-3 / scales]])[:, 0, :]
    transistors = np.array([2e-3 / 0.75, 8e-3 / 0.75])
    scale, rises = model_fit.fit_scale(scales, model, transistors)
    assert scale == pytest.approx(0.75, abs=0.01)
    assert rises == pytest.approx(transistors, rel=0.02)


def test_scale_fit_refuses_the_ends_and_a_rising_model():
    scales = np.array([0.5, 1.0, 1.5])
    model = np.array([[4e-3, 2e-3, 1.3e-3]])
    with pytest.raises(ValueError):
        model_fit.fit_scale(scales, model, [5e-3])
    with pytest.raises(ValueError):
        model_fit.fit_scale(scales, model, [1e-3])
    with pytest.raises(ValueError):
        model_fit.fit_scale(scales, model[:, ::-1], [2e-3])
    with pytest.raises(ValueError):
        model_fit.fit_scale(scales, model, [2e-3, 3e-3])


def test_shift_fit_through_two_levels():
    fitted = model_fit.fit_shift([0.3, 0.7], [0.2e-3, 1.0e-3])
    assert fitted["shift_0"] == pytest.approx(0.6e-3, abs=1e-9)
    assert fitted["shift_1"] == pytest.approx(2e-3, rel=1e-9)
    fitted = model_fit.fit_shift([0.7, 0.3], [0.2e-3, 1.0e-3])
    assert fitted["shift_1"] == pytest.approx(-2e-3, rel=1e-9)


def test_shift_fit_refuses_one_level():
    with pytest.raises(ValueError):
        model_fit.fit_shift([0.5, 0.5], [0.1e-3, 0.2e-3])
    with pytest.raises(ValueError):
        model_fit.fit_shift([0.3], [0.1e-3])


def test_model_card_lists_every_parameter():
    card = model_fit.model_card("fitted", "sahel_peak_model", {"m1_k": 2.2, "pk_irep": 5.7e-8})
    assert card == ".model fitted sahel_peak_model m1_k=2.2 pk_irep=5.7e-08"
