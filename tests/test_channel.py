import pytest

from sahel.measure import LATENCY

from sahel.benches import burst, channel
from synthetic import channel_record, write

OPTIONS = ["--vdd", "1.8"]


def test_channel_known_answers(tmp_path):
    time, columns = channel_record([(11.8e-6, 0.5, 0.502, 20e-9, 1e-6, 0.49e6)])
    write(tmp_path / "channel.dat", time, columns)
    result = channel.figures(tmp_path, OPTIONS)
    assert result["cal_cycles"] == 95
    assert result["precal_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["slope_err_pct"] == pytest.approx(-2.0, abs=0.01)
    assert result["amp_error_mv"] == pytest.approx(2.0, abs=0.02)
    assert result["time_error_ns"] == pytest.approx(-39.6 + 1e9 * LATENCY, abs=0.3)
    assert result["idd_ua"] == pytest.approx(100 + 200 * 0.5 / 3.0, rel=0.002)
    assert result["latency_ns"] == pytest.approx(20, abs=0.3)
    assert result["latency_error_ns"] == pytest.approx(20 - 1e9 * LATENCY, abs=0.3)
    assert result["found_at_done"] == 0
    assert result["found_edges"] == 1


def test_channel_signs_follow_the_errors(tmp_path):
    time, columns = channel_record([(11.8e-6, 0.5, 0.497, 20e-9, 1e-6, 0.52e6)],
                                   precal_slope=0.48e6)
    write(tmp_path / "channel.dat", time, columns)
    result = channel.figures(tmp_path, OPTIONS)
    assert result["precal_err_pct"] == pytest.approx(-4.0, abs=0.01)
    assert result["slope_err_pct"] == pytest.approx(4.0, abs=0.01)
    assert result["amp_error_mv"] == pytest.approx(-3.0, abs=0.02)
    assert result["time_error_ns"] == pytest.approx(
        0.52e6 * 0.98e-6 / 0.5e6 * 1e9 + 1e9 * LATENCY - 1000, abs=0.3)


@pytest.mark.parametrize("delay", [12e-9, 45e-9])
def test_channel_latency_error_against_the_stated_latency(tmp_path, delay):
    print(f"FOUND {1e9 * delay:.0f} ns after the peak")
    time, columns = channel_record([(11.8e-6, 0.5, 0.5, delay, 1e-6, 0.5e6)])
    write(tmp_path / "channel.dat", time, columns)
    result = channel.figures(tmp_path, OPTIONS)
    assert result["latency_error_ns"] == pytest.approx(1e9 * (delay - LATENCY), abs=0.3)


def test_channel_latency_error_follows_the_stated_latency(tmp_path, monkeypatch):
    print("stated latency 20 ns later")
    time, columns = channel_record([(11.8e-6, 0.5, 0.5, 28e-9, 1e-6, 0.5e6)])
    write(tmp_path / "channel.dat", time, columns)
    monkeypatch.setattr(channel, "LATENCY", LATENCY + 20e-9)
    result = channel.figures(tmp_path, OPTIONS)
    assert result["latency_error_ns"] == pytest.approx(28 - 1e9 * LATENCY - 20, abs=0.3)


def test_channel_fails_without_a_pulse(tmp_path):
    time, columns = channel_record([(11.8e-6, 0.5, 0.502, 20e-9, 1e-6, 0.49e6)])
    columns["v(found)"] = 0 * time
    write(tmp_path / "channel.dat", time, columns)
    with pytest.raises(ValueError):
        channel.figures(tmp_path, OPTIONS)


def test_channel_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        channel.figures(tmp_path, OPTIONS)


@pytest.mark.parametrize("order", [1, -1])
def test_burst_reports_every_pulse_and_the_worst(tmp_path, order):
    errors = [(0.3, 0.3015), (0.7, 0.6965)][::order]
    events = [(12e-6 + 4e-6 * k, peak, held, 20e-9, 1e-6, 0.5e6)
              for k, (peak, held) in enumerate(errors)]
    time, columns = channel_record(events)
    write(tmp_path / "burst.dat", time, columns)
    pairs = burst.figures(tmp_path, OPTIONS)
    amplitude = [value for name, value in pairs if name == "amp_error_mv"]
    expected = [1e3 * (held - peak) for peak, held in errors]
    assert amplitude == pytest.approx(expected, abs=0.02)
    assert dict(pairs)["worst_amp_error_mv"] == pytest.approx(-3.5, abs=0.02)
    assert dict(pairs)["pulses"] == 2
    assert dict(pairs)["found_edges"] == 2
    stamps = [value for name, value in pairs if name == "time_error_ns"]
    assert stamps == pytest.approx([-20 + 1e9 * LATENCY] * 2, abs=0.3)
