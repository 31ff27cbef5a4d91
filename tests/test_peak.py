import numpy as np
import pytest

from sahel.benches import peak
from sahel.pulses import crrc2
from synthetic import write



def case(tmp_path, held, trip):
    time = np.linspace(0, 3e-6, 30001)
    pin = 0.2 + 0.3 * crrc2((time - 1e-6) / 200e-9)
    pk = np.where((time > 1.05e-6) & (time < 1.2e-6 + trip), 0.0, 1.8)
    rreq = np.where(time > 2.2e-6, 1.8, 0.0)
    wr = np.where(time > 1.21e-6 + trip, 0.0, 1.8)
    pdout = np.where(time > 2.2e-6, held, 0.0)
    write(tmp_path / "peak.dat", time, {"v(in)": pin, "v(pdout)": pdout, "v(pk)": pk, "v(rreq)": rreq, "v(wr)": wr})
    return peak.figures(tmp_path, ["--vdd", "1.8"])


def test_known_error_and_trip(tmp_path):
    result = case(tmp_path, 0.503, 30e-9)
    assert result["error_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["trip_ns"] == pytest.approx(30, abs=0.2)


def test_low_hold_and_early_trip_have_negative_signs(tmp_path):
    result = case(tmp_path, 0.497, -20e-9)
    assert result["error_mv"] == pytest.approx(-3.0, abs=0.05)
    assert result["trip_ns"] == pytest.approx(-20, abs=0.5)


def test_kick_after_the_write_is_not_the_peak(tmp_path):
    time = np.linspace(0, 3e-6, 30001)
    pin = 0.2 + 0.3 * crrc2((time - 1e-6) / 200e-9) + 0.015 * ((time > 1.25e-6) & (time < 1.26e-6))
    pk = np.where((time > 1.05e-6) & (time < 1.23e-6), 0.0, 1.8)
    wr = np.where(time > 1.245e-6, 0.0, 1.8)
    rreq = np.where(time > 2.2e-6, 1.8, 0.0)
    pdout = np.where(time > 2.2e-6, 0.5, 0.0)
    write(tmp_path / "peak.dat", time, {"v(in)": pin, "v(pdout)": pdout, "v(pk)": pk,
                                        "v(rreq)": rreq, "v(wr)": wr})
    assert peak.figures(tmp_path, ["--vdd", "1.8"])["error_mv"] == pytest.approx(0.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        peak.figures(tmp_path, ["--vdd", "1.8"])


def test_missing_vector_fails(tmp_path):
    (tmp_path / "peak.dat").write_text(" time v(in)\n 0 0.2\n 1 0.3\n")
    with pytest.raises(ValueError):
        peak.figures(tmp_path, ["--vdd", "1.8"])


def test_kick_on_the_top_is_bridged():
    from sahel.measure import true_peak
    time = np.linspace(0, 2e-6, 20001)
    pin = 0.2 + 0.5 * crrc2((time - 1e-6) / 200e-9)
    pin = pin - 0.015 * ((time > 1.195e-6) & (time < 1.205e-6))
    peak_time, peak_value = true_peak(time, pin, exclude=(1.194e-6, 1.21e-6))
    assert peak_value == pytest.approx(0.7, abs=5e-5)
    assert peak_time == pytest.approx(1.2e-6, abs=3e-9)


def test_events_before_the_start_are_left_out(tmp_path):
    time = np.linspace(0, 3e-6, 30001)
    pin = 0.2 + 0.3 * crrc2((time - 1e-6) / 200e-9) + 0.4 * (time < 0.05e-6)
    pk = np.where(((time > 1.05e-6) & (time < 1.23e-6)) | (time < 0.1e-6), 0.0, 1.8)
    wr = np.where((time > 1.245e-6) | (time < 0.05e-6), 0.0, 1.8)
    rreq = np.where(time > 2.2e-6, 1.8, 0.0)
    pdout = np.where(time > 2.2e-6, 0.501, 0.0)
    write(tmp_path / "peak.dat", time, {"v(in)": pin, "v(pdout)": pdout, "v(pk)": pk,
                                        "v(rreq)": rreq, "v(wr)": wr})
    result = peak.figures(tmp_path, ["--vdd", "1.8", "--after", "5e-7"])
    assert result["error_mv"] == pytest.approx(1.0, abs=0.05)
    assert result["trip_ns"] == pytest.approx(30, abs=0.5)
    with pytest.raises(ValueError):
        peak.figures(tmp_path, ["--vdd", "1.8"])
