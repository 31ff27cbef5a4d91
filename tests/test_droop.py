import numpy as np
import pytest

from sahel.benches import droop
from synthetic import square, write


def record(tmp_path, droop_rate, arm_rate):
    time = np.arange(0, 16e-6, 2e-9)
    src = 0.2 + 0.3 * np.clip((time - 3e-6) / 200e-9, 0, 1) * (time < 3.4e-6)
    h = 0.25 + arm_rate * time * (time < 3.2e-6) + 0.25 * (time >= 3.2e-6)
    rreq = square(time, 4e-6, 20e-6)
    pdout = np.where(time > 4e-6, 0.5 + droop_rate * (time - 4e-6), 0.0)
    write(tmp_path / "droop.dat", time, {"v(pdout)": pdout, "v(rreq)": rreq, "h": h,
                                          "v(vth)": 0.25 + 0 * time, "v(src)": src})
    return droop.figures(tmp_path, ["--vdd", "1.8"])


@pytest.mark.parametrize("rate", [-30.0, 20.0])
def test_droop_over_ten_microseconds(tmp_path, rate):
    result = record(tmp_path, rate, 0.0)
    assert result["droop_mv"] == pytest.approx(rate * 1e-5 * 1e3, abs=1e-3)


def test_arm_drift_in_mv_per_ms(tmp_path):
    result = record(tmp_path, 0.0, 2.0)
    assert result["arm_drift_mv_per_ms"] == pytest.approx(2.0, rel=1e-3)
    assert result["arm_offset_mv"] == pytest.approx(2.0 * 3e-6 * 1e3, rel=1e-2)


def test_droop_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        droop.figures(tmp_path, ["--vdd", "1.8"])
