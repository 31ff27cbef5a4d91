"""Tests of the flow's figures."""

import pathlib
import shutil

import pytest

from sahel.benches import flow

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_route():
    print("route log that ends clean after two repaired nets")
    text = case("flow_route.log")
    assert flow.route_violations(text) == 0
    assert flow.antenna_violations(text) == 0


def test_route_with_violations():
    print("route log with 3 shorts and 2 antenna nets left")
    text = case("flow_route_violations.log")
    assert flow.route_violations(text) == 3
    assert flow.antenna_violations(text) == 2


def test_garbled_route_fails():
    print("route log without counts")
    text = case("flow_route_garbled.log")
    with pytest.raises(ValueError):
        flow.route_violations(text)
    with pytest.raises(ValueError):
        flow.antenna_violations(text)


def test_worst_slack_setup_slow_hold_fast():
    print("setup worst at slow, hold worst at fast")
    setup, hold = flow.worst_slack(case("flow_slack_slow.rpt"))
    assert setup == pytest.approx(38.297)
    assert hold == pytest.approx(0.094)


def test_worst_slack_setup_fast_hold_slow():
    print("setup and a negative hold worst at fast, listed first")
    setup, hold = flow.worst_slack(case("flow_slack_fast.rpt"))
    assert setup == pytest.approx(12.5)
    assert hold == pytest.approx(-0.12)


def test_worst_slack_in_reverse_order():
    print("the same report with its lines reversed")
    lines = case("flow_slack_slow.rpt").splitlines()
    setup, hold = flow.worst_slack("\n".join(reversed(lines)))
    assert (setup, hold) == pytest.approx((38.297, 0.094))


def test_garbled_slack_fails():
    print("slack report with an unreadable value")
    with pytest.raises(ValueError):
        flow.worst_slack(case("flow_slack_garbled.rpt"))


@pytest.mark.parametrize("line", ["slow setup", "fast hold"])
def test_missing_slack_fails(line):
    print(f"slack report without {line}")
    text = "\n".join(row for row in case("flow_slack_slow.rpt").splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        flow.worst_slack(text)


def test_untimed_corner_fails():
    print("slack report with a corner that times nothing")
    text = case("flow_slack_slow.rpt").replace("38.297", "1e+30")
    with pytest.raises(ValueError):
        flow.worst_slack(text)


def test_power_takes_the_larger_corner():
    print("power of 35.2 uW at slow and 21.3 uW at fast")
    assert flow.power_uw(case("flow_finish.rpt")) == pytest.approx(35.2)


def test_power_other_corner():
    print("power with the fast corner larger")
    text = case("flow_finish.rpt").replace("3.52e-05 100.0%", "1.52e-05 100.0%")
    assert flow.power_uw(text) == pytest.approx(21.3)


def test_garbled_power_fails():
    print("power table with a truncated total")
    with pytest.raises(ValueError):
        flow.power_uw(case("flow_finish_garbled.rpt"))


def test_missing_power_corner_fails():
    print("power report with one corner")
    text = case("flow_finish.rpt").split("Corner: fast")[0]
    with pytest.raises(ValueError):
        flow.power_uw(text)


def test_missing_power_section_fails():
    print("final report without power")
    text = case("flow_finish.rpt").split("finish report_power")[0]
    with pytest.raises(ValueError):
        flow.power_uw(text)


def lay_out(folder):
    """Put the case files where the flow leaves its reports."""
    logs = folder / "logs" / flow.STAGES
    reports = folder / "reports" / flow.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_violations.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_slack_fast.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    return reports


def test_reports_of_a_run(tmp_path):
    print("every report of a run with violations")
    lay_out(tmp_path)
    found = flow.read_reports(tmp_path)
    assert found["violations"] == 5
    assert found["setup_slack_ns"] == pytest.approx(12.5)
    assert found["hold_slack_ns"] == pytest.approx(-0.12)
    assert found["power_uw"] == pytest.approx(35.2)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, name):
    print(f"run without {name}")
    (lay_out(tmp_path) / name).unlink()
    with pytest.raises(OSError):
        flow.read_reports(tmp_path)


def test_missing_route_log_fails(tmp_path):
    print("run without its route log")
    lay_out(tmp_path)
    (tmp_path / "logs" / flow.STAGES / "5_2_route.log").unlink()
    with pytest.raises(OSError):
        flow.read_reports(tmp_path)


def test_flow_without_home_fails(tmp_path, monkeypatch):
    print("flow with FLOW_HOME unset")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(RuntimeError):
        flow.run_flow(tmp_path)
