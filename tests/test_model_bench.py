import numpy as np
import pytest

from sahel import command, model_fit
from sahel.benches import model
from sahel.pulses import crrc2
from synthetic import square, write

VDD = 1.8


def pulse_record(held, trip, found_delay=1e-9):
    """One 0.5 V pulse peaking at 1.2 us, PK tripping trip after the peak, read at 1.9 us."""
    time = np.linspace(0, 2.5e-6, 25001)
    pin = 0.2 + 0.3 * crrc2((time - 1e-6) / 200e-9)
    pk = VDD - square(time, 1.05e-6, 1.2e-6 + trip)
    samp = VDD - square(time, 1.2e-6 + trip + found_delay, 3e-6)
    wr = VDD - square(time, 1.2e-6 + trip + found_delay + 4e-9, 3e-6)
    rreq = square(time, 1.9e-6, 3e-6)
    pdout = np.where(time > 1.9e-6, held, 0.0)
    hold = np.where(time < 1.21e-6, pin - 3e-3, 0.5 + 2e-3)
    return {"time": time, "v(in)": pin, "v(pk)": pk, "v(samp)": samp, "v(wr)": wr, "v(rreq)": rreq,
            "v(pdout)": pdout, "v(xpd.h)": hold}


def test_pulse_figures_error_and_trip():
    result = model.pulse_figures(pulse_record(0.5012, 25e-9), VDD)
    assert result["error"] == pytest.approx(1.2e-3, abs=2e-5)
    assert result["trip"] == pytest.approx(25e-9, abs=0.3e-9)
    assert result["peak"] == pytest.approx(0.5, abs=1e-5)


def test_pulse_figures_low_hold_and_early_trip():
    result = model.pulse_figures(pulse_record(0.4988, -10e-9), VDD)
    assert result["error"] == pytest.approx(-1.2e-3, abs=2e-5)
    assert result["trip"] == pytest.approx(-10e-9, abs=1e-9)


def test_pulse_figures_without_a_trip():
    record = pulse_record(0.5, 25e-9)
    record["v(pk)"] = np.where(record["time"] > 1.05e-6, 0.0, VDD)
    with pytest.raises(ValueError):
        model.pulse_figures(record, VDD)
    late = model.pulse_figures(record, VDD, open_ended=True)
    assert late["trip_time"] == pytest.approx(record["time"][-1])
    record["v(pk)"] = VDD + 0 * record["time"]
    early = model.pulse_figures(record, VDD, open_ended=True)
    assert early["trip"] < -0.5e-6


def test_pulse_figures_missing_vector():
    record = pulse_record(0.5, 25e-9)
    del record["v(rreq)"]
    with pytest.raises(ValueError):
        model.pulse_figures(record, VDD)


def test_rise_after_peak():
    record = pulse_record(0.5, 25e-9)
    # H is 3 mV under the input at the peak and 2 mV over the peak once S_h opens
    assert model.rise_after_peak(record, record["v(xpd.h)"], VDD, (1.2e-6, 0.5)) == pytest.approx(5e-3, abs=1e-5)


def test_pwl_keeps_the_edges():
    time = np.linspace(0, 1e-6, 1001)
    level = square(time, 0.3e-6, 0.6e-6)
    points = np.array(model.pwl(time, level).split(), dtype=float).reshape(-1, 2)
    assert len(points) < 20
    assert np.interp(time, points[:, 0], points[:, 1]) == pytest.approx(level, abs=1e-3)


def test_printed_value():
    assert model.printed("ch = 2.2e-12\nleak = -2.1e-12\n", "leak") == pytest.approx(-2.1e-12)
    with pytest.raises(ValueError):
        model.printed("ch = 2.2e-12\n", "leak")
    with pytest.raises(ValueError):
        model.printed("leak = 1e-12\nleak = 2e-12\n", "leak")


class Stub(model.Bench):
    """A bench whose simulations are records written by the test."""

    def __init__(self, run_dir, outputs):
        super().__init__(run_dir, run_dir / "header.spice", run_dir / "cells.spice", VDD)
        self.outputs = outputs

    def simulate(self, name, text):
        return self.outputs[name]


def drive_record(path, m1, route, opamp):
    time = np.linspace(0, 40e-6, 8001)
    hold = np.select([time < 10e-6, time < 20e-6, time < 30e-6], [0.3, 0.5, 0.7], np.interp(time, [31e-6, 39e-6], [0.3, 0.85]))
    vsg = np.select([time < 10e-6, time < 20e-6, time < 30e-6],
                    [np.interp(time % 10e-6, [1e-6, 9e-6], [0.5, 1.3])] * 3, 1.4)
    current = model_fit.charging_current(vsg, VDD - hold, list(m1.values()), list(route.values()))
    device = model_fit.m1_current(vsg, *m1.values())
    limit = model_fit.OPAMP_CURRENT_LIMIT
    error = (limit * np.arctanh(np.minimum(2 * device / limit, 0.99)) / opamp["oa_gm"] - opamp["oa_vos"]
             - (VDD - vsg - 0.5 * VDD) / model_fit.OPAMP_GAIN)
    write(path, time, {"v(in)": hold + error, "h": hold, "v(outa)": VDD - vsg, "m1": current})


def test_drive_fit_from_a_record(tmp_path):
    m1 = {"m1_i0": 9e-8, "m1_vt": 0.82, "m1_vs": 0.06, "m1_k": 2.2}
    route = {"path_i0": 1.5e-7, "path_vt": 0.88, "path_vs": 0.024}
    opamp = {"oa_gm": 325e-6, "oa_vos": -1e-3}
    drive_record(tmp_path / "model_drive.dat", m1, route, opamp)
    fitted = model.drive_fit(Stub(tmp_path, {"model_drive": "ch = 2.2e-12\n"}))
    assert fitted["oa_gm"] == pytest.approx(325e-6, rel=0.01)
    assert fitted["oa_vos"] == pytest.approx(-1e-3, abs=2e-5)
    assert fitted["m1_vt"] == pytest.approx(0.82, abs=0.01)
    assert fitted["c_hold"] == pytest.approx(2.2e-12)


def test_drive_fit_refuses_a_missing_or_garbled_record(tmp_path):
    bench = Stub(tmp_path, {"model_drive": "ch = 2.2e-12\n"})
    with pytest.raises(ValueError):
        model.drive_fit(bench)
    (tmp_path / "model_drive.dat").write_text(" time v(in) h v(outa) m1\n 0 0.3 0.3 x 1e-9\n")
    with pytest.raises(ValueError):
        model.drive_fit(bench)


def test_drive_fit_refuses_a_hold_capacitance_far_from_2_pf(tmp_path):
    m1 = {"m1_i0": 9e-8, "m1_vt": 0.82, "m1_vs": 0.06, "m1_k": 2.2}
    route = {"path_i0": 1.5e-7, "path_vt": 0.88, "path_vs": 0.024}
    drive_record(tmp_path / "model_drive.dat", m1, route, {"oa_gm": 325e-6, "oa_vos": -1e-3})
    with pytest.raises(ValueError):
        model.drive_fit(Stub(tmp_path, {"model_drive": "ch = -2.2e-12\n"}))


def test_hold_leakage_sign(tmp_path):
    fitted = model.hold_fit(Stub(tmp_path, {"model_hold": "leak = -2.1e-12\n"}))
    assert fitted["hold_leak"] == pytest.approx(2.1e-12)


def ramp_record(path, slopes):
    time = np.linspace(0, 5.7e-6, 5701)
    run = np.zeros_like(time)
    tacout = np.zeros_like(time)
    for start, slope in zip((2.2e-6, 3.4e-6, 4.6e-6), slopes):
        run += square(time, start, start + 1e-6)
        inside = (time >= start) & (time < start + 1e-6)
        tacout[inside] = slope * (time[inside] - start)
    write(path, time, {"v(tacout)": tacout, "v(run)": run})


def test_ramp_fit_from_a_record(tmp_path):
    unit = 6.8e3
    ramp_record(tmp_path / "model_ramp.dat", (82 * unit, 51 * unit, 51.5 * unit))
    fitted = model.ramp_fit(Stub(tmp_path, {"model_ramp": ""}))
    assert fitted["ramp_lsb"] == pytest.approx(unit * model.RAMP_CAPACITANCE, rel=1e-3)
    assert fitted["ramp_fixed"] == pytest.approx(51 * unit * model.RAMP_CAPACITANCE, rel=1e-3)


def test_ramp_fit_needs_three_ramps(tmp_path):
    time = np.linspace(0, 5.7e-6, 5701)
    write(tmp_path / "model_ramp.dat", time, {"v(tacout)": 0 * time, "v(run)": square(time, 2.2e-6, 3.2e-6)})
    with pytest.raises(ValueError):
        model.ramp_fit(Stub(tmp_path, {"model_ramp": ""}))


def test_simulate_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Error: no such vector v(x)\nngspice CPU time: 1.0 s\n"
        stderr = ""

    monkeypatch.setattr(command.subprocess, "run", lambda *args, **kwargs: Done())
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    with pytest.raises(RuntimeError):
        bench.simulate("deck", "title\n.end\n")


def test_simulate_counts_the_cpu_time(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "ngspice CPU time: 12.5 s\n"
        stderr = ""

    monkeypatch.setattr(command.subprocess, "run", lambda *args, **kwargs: Done())
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    bench.simulate("first", "title\n.end\n")
    bench.simulate("second", "title\n.end\n")
    assert bench.cpu == pytest.approx(25.0)


def test_the_peak_deck_can_be_edited(tmp_path):
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    text = model.pulse_deck(bench, 0.3, model="MODEL CARD", start=0.9e-6)
    assert ".param amp=0.3" in text and ".param t0=9e-07" in text
    assert "Npd in vth rst samp arm wr hold rd pdout pk vdd 0 peak_fitted" in text
    assert "pd_core\n" not in text and "pk_comp\n" not in text
    assert 'sim_args=["./sahel_ctrl.vvp"]' in text


def test_replay_leaves_the_shift_out_and_tries_every_instance():
    record = pulse_record(0.5, 25e-9)
    for name in model.CONTROLS:
        record.setdefault(f"v({name})", 0 * record["time"])
    parameters = {"oa_gm": 3e-4, "shift_0": 1e-3, "shift_1": 5e-3}
    text = model.replay_deck(record, 0.5, parameters, 1e-6, VDD)
    cards = [line for line in text.split("\n") if line.startswith(".model")]
    assert len(cards) == len(model.SCALES) * len(model.REPLICA_CURRENTS)
    assert all("shift_0=0 " in card and "shift_1=0 " in card for card in cards)
    assert any(f"oa_gm={0.4 * 3e-4:.6g} " in card for card in cards)
    assert any(f"oa_gm={1.5 * 3e-4:.6g} " in card for card in cards)
