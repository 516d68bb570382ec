import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import seq_flow as f  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_flow"


def case(name):
    return (CASES / name).read_text()


# SLACKS

def test_slacks_of_each_corner():
    assert f.slacks(case("sta_slow.log")) == {"setup": pytest.approx(9.3866, abs=1e-6),
                                              "hold": pytest.approx(0.3099, abs=1e-6)}
    assert f.slacks(case("sta_fast.log")) == {"setup": pytest.approx(9.8090, abs=1e-6),
                                              "hold": pytest.approx(0.1344, abs=1e-6)}


def test_missing_hold_line_fails():
    with pytest.raises(f.FlowError, match="hold"):
        f.slacks(case("sta_no_hold.log"))


def test_garbled_slack_fails():
    with pytest.raises(f.FlowError, match="0.13.44"):
        f.slacks(case("sta_garbled.log"))


def test_infinite_slack_fails():
    with pytest.raises(f.FlowError, match="INF"):
        f.slacks(case("sta_no_paths.log"))


def test_unconstrained_endpoint_fails():
    with pytest.raises(f.FlowError, match="input ports missing set_input_delay"):
        f.slacks(case("sta_unconstrained.log"))


def test_negative_slack_keeps_its_sign():
    assert f.slacks("worst slack max -0.0420\nworst slack min -1.5e-2\n") == {"setup": -0.042, "hold": -0.015}


# ROUTE VIOLATIONS

def test_violations_after_the_last_iteration():
    assert f.route_violations(case("route.json")) == 0
    assert f.route_violations(case("route_two_left.json")) == 2


def test_missing_violation_count_fails():
    with pytest.raises(f.FlowError, match="drc_errors"):
        f.route_violations(case("route_no_count.json"))


def test_garbled_violation_count_fails():
    with pytest.raises(f.FlowError, match="0 errors"):
        f.route_violations(case("route_garbled.json"))


# FIGURES

def figure_values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_worst_of_both_corners_in_either_order():
    slow = {"setup": 9.3866, "hold": 0.3099}
    fast = {"setup": 9.8090, "hold": 0.1344}
    for corners in ({"slow": slow, "fast": fast}, {"slow": fast, "fast": slow}):
        values = figure_values(f.figures(corners, 0))
        assert values["setup_slack_ns"] == pytest.approx(9.3866)
        assert values["hold_slack_ns"] == pytest.approx(0.1344)


def test_figures_name_each_corner():
    values = figure_values(f.figures({"slow": {"setup": 2.5, "hold": 0.3}, "fast": {"setup": 4.0, "hold": -0.1}}, 3))
    assert values == {"setup_slack_slow_ns": 2.5, "setup_slack_fast_ns": 4.0, "setup_slack_ns": 2.5,
                      "hold_slack_slow_ns": 0.3, "hold_slack_fast_ns": -0.1, "hold_slack_ns": -0.1,
                      "route_violations": 3}


def test_missing_corner_fails():
    with pytest.raises(f.FlowError, match="every corner"):
        f.figures({"slow": {"setup": 2.5, "hold": 0.3}}, 0)
