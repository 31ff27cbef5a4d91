import numpy as np
import pytest

from sahel.waves import crossing, edges, read_raw, read_wrdata, value_at


def test_read_real_and_complex_columns(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) i(v1) i(v1)\n 0 1 2 3\n 1 4 5 6\n")
    vectors = read_wrdata(path)
    assert np.allclose(vectors["time"], [0, 1])
    assert np.allclose(vectors["v(a)"], [1, 4])
    assert np.allclose(vectors["i(v1)"], [2 + 3j, 5 + 6j])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 x\n", " time v(a)\n 0 1 2\n",
                                  " time v(a)\n 0 nan\n"])
def test_read_fails_on_garbled_input(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.dat")


def test_crossing_rise_and_fall_are_told_apart():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    value = np.interp(time, [0, 1, 1.1, 2.9, 3, 4], [0, 0, 1, 1, 0, 0])
    assert crossing(time, value, 0.5, "rise") == pytest.approx(1.05, abs=1e-9)
    assert crossing(time, value, 0.5, "fall") == pytest.approx(2.95, abs=1e-9)
    assert edges(time, value, 0.5, "rise").size == 1
    with pytest.raises(ValueError):
        crossing(time, value, 0.5, "rise", after=2)


def test_value_at_inside_only():
    time = np.array([0.0, 1.0])
    assert value_at(time, np.array([0.0, 2.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        value_at(time, np.array([0.0, 2.0]), 1.5)


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(blob)


def test_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [[0, 1.0, 2.0], [1e-9, 1.5, -2.0]])
    vectors = read_raw(path)
    assert list(vectors["v(a)"]) == [1.0, 1.5]
    assert list(vectors["v(b)"]) == [2.0, -2.0]
    assert vectors["time"][1] == 1e-9


def test_raw_cut_short_or_missing_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 1.5]], points=3)
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "none.raw")
