import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# slack
def test_slack_from_readback():
    assert run.parse_worst_slack(case("flow_readback_slow.log")) == (0.8786, 0.2182)
    assert run.corner_slack(case("flow_readback_slow.log")) == 0.2182


def test_worst_slack_either_order():
    assert run.corner_slack(case("flow_slack_setup_worse.log")) == -0.12
    assert run.corner_slack(case("flow_slack_hold_worse.log")) == -0.05


def test_slack_garbled_or_missing():
    with pytest.raises(run.FlowError):
        run.parse_worst_slack(case("flow_slack_garbled.log"))
    with pytest.raises(run.FlowError):
        run.parse_worst_slack("worst slack max 0.5000\n")
    with pytest.raises(run.FlowError):
        run.parse_worst_slack(case("flow_slack_hold_worse.log") * 2)


# crossings
def expected():
    return run.expected_crossings((ROOT / "rtl" / "zt_search.sv").read_text())


def test_crossings_found():
    assert run.check_crossings(case("flow_readback_slow.log"), expected()) == 5


def test_crossing_paths_parsed():
    window = run.split_sections(case("flow_readback_slow.log"), "crossing")["window"]
    paths = run.parse_paths(window)
    assert {(path["start"], path["end"]) for path in paths} == {
        ("gate", "counter.sync_gate.meta"), ("clear", "counter.sync_clear.meta")}
    assert all(path["bound"] == 2.42 for path in paths)


def test_crossing_missing_path():
    text = case("flow_readback_slow.log")
    head, tail = text.split("crossing count\n")
    tail = "No paths found.\n" + tail[tail.index("crossing reset"):]
    with pytest.raises(run.FlowError, match="count crossing"):
        run.check_crossings(head + "crossing count\n" + tail, expected())


def test_crossing_missing_section():
    text = case("flow_readback_slow.log").replace("crossing reset", "crossing other")
    with pytest.raises(run.FlowError, match="no reset"):
        run.check_crossings(text, expected())


def test_crossing_wrong_bound():
    text = case("flow_readback_slow.log").replace(
        "   2.4200    2.4200   max_delay", "   6.4000    6.4000   max_delay", 1)
    with pytest.raises(run.FlowError, match="max_delay"):
        run.check_crossings(text, expected())


def test_crossing_without_bound():
    text = case("flow_readback_slow.log").replace(
        "   6.4000    6.4000   max_delay", "   6.4000    6.4000   clock ref_clk (rise edge)")
    with pytest.raises(run.FlowError, match="max_delay"):
        run.check_crossings(text, expected())


def test_count_bits_read():
    assert run.count_bits_read(7, 64) == [6]
    assert run.count_bits_read(7, 96) == [5, 6]
    assert run.count_bits_read(7, 1) == list(range(7))
    for target in (0, 128):
        with pytest.raises(run.FlowError):
            run.count_bits_read(7, target)


def test_expected_crossings_from_rtl():
    pairs, bound = expected()["count"]
    assert pairs == {("counter.count[6]", "count_read[6]")}
    assert bound == 6.4
    with pytest.raises(run.FlowError):
        run.expected_crossings("module zt_search; endmodule\n")


# power
def test_power_total():
    assert run.parse_power_total(case("flow_power.log")) == 6.99e-4
    assert run.logic_current_ua(case("flow_power.log")) == pytest.approx(582.5)


def test_power_garbled_or_missing():
    with pytest.raises(run.FlowError):
        run.parse_power_total(case("flow_power.log").replace("6.99e-04 100.0%", "--- 100.0%"))
    with pytest.raises(run.FlowError):
        run.parse_power_total(case("flow_slack_hold_worse.log"))


# route violations
def test_route_violations():
    report = case("flow_route_drc.rpt")
    assert run.parse_route_violations({"detailedroute__route__drc_errors": 2}, report) == 2
    assert run.parse_route_violations({"detailedroute__route__drc_errors": 0}, "") == 0


def test_route_violations_disagree_or_missing():
    report = case("flow_route_drc.rpt")
    with pytest.raises(run.FlowError):
        run.parse_route_violations({"detailedroute__route__drc_errors": 0}, report)
    with pytest.raises(run.FlowError):
        run.parse_route_violations({}, report)
    with pytest.raises(run.FlowError):
        run.parse_route_violations({"detailedroute__route__drc_errors": "2"}, report)
