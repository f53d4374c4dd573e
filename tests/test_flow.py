"""Tests of the flow script's report parsing"""

import importlib.util
from pathlib import Path

import pytest

# Load flow/run.py by path
ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def timing():
    return (CASES / "flow_timing.rpt").read_text()


@pytest.fixture
def route_log():
    return (CASES / "flow_route.log").read_text()


# Routing and antenna counts

def test_drc_count_matches_router(route_log):
    assert flow.count_drc((CASES / "flow_route_drc.rpt").read_text(), route_log) == 2


def test_drc_count_disagreeing_with_router_fails(route_log):
    with pytest.raises(flow.FlowError):
        flow.count_drc("", route_log)


def test_drc_count_without_router_count_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc("", "[INFO DRT-0180] Post processing.\n")


def test_antennas_take_last_check(route_log):
    assert flow.count_antennas(route_log) == 1


def test_antennas_missing_fail():
    with pytest.raises(flow.FlowError):
        flow.count_antennas("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# Slacks

def test_slacks(timing):
    assert flow.parse_slacks(timing) == (-0.0201, 0.1107)


def test_slack_missing_fails(timing):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(timing.replace("worst slack min", "worst slack"))


def test_slack_twice_fails(timing):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(timing + "worst slack max 0.3000\n")


def test_garbled_slack_fails(timing):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(timing.replace("-0.0201", "-0.02O1"))


def test_worst_slack_both_orders():
    assert flow.worst_slack([-0.02, 0.11]) == -0.02
    assert flow.worst_slack([0.11, -0.02]) == -0.02


# Clock to output

def test_rising_path_breakdown(timing):
    path = flow.parse_path("E[2]", flow.split_paths(timing)[("E[2]", "max")])
    assert path["tq"] == pytest.approx(0.7148, abs=1e-6)
    assert path["tree"] == pytest.approx(0.2141, abs=1e-6)
    assert path["clkq"] == pytest.approx(0.3047, abs=1e-6)
    assert path["out"] == pytest.approx(0.1960, abs=1e-6)
    assert path["driver"] == "sg13g2_buf_8"


def test_falling_path_counts_from_falling_edge(timing):
    path = flow.parse_path("SAMPLE", flow.split_paths(timing)[("SAMPLE", "max")])
    assert path["tq"] == pytest.approx(0.6696, abs=1e-6)
    assert path["tree"] == pytest.approx(0.2354, abs=1e-6)
    assert path["clkq"] == pytest.approx(0.3102, abs=1e-6)


def test_truncated_path_fails(timing):
    body = flow.split_paths(timing)[("E[3]", "max")]
    with pytest.raises(flow.FlowError):
        flow.parse_path("E[3]", body.split("data arrival time")[0])


def test_path_to_other_port_fails(timing):
    with pytest.raises(flow.FlowError):
        flow.parse_path("E[3]", flow.split_paths(timing)[("E[2]", "max")])


def test_no_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.split_paths("worst slack max 0.1\nNo paths found.\n")


def test_worst_path_both_orders(timing):
    paths = flow.split_paths(timing)
    late = flow.parse_path("E[2]", paths[("E[2]", "max")])
    early = flow.parse_path("E[3]", paths[("E[3]", "max")])
    for order in ({"E[2]": late, "E[3]": early}, {"E[3]": early, "E[2]": late}):
        assert flow.worst_path(order, "max")[0] == "E[2]"
        assert flow.worst_path(order, "min")[0] == "E[3]"


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_path({}, "max")


# A register driving its pin through Q_N

@pytest.fixture
def direct():
    return (CASES / "flow_timing_direct.rpt").read_text()


def test_register_driving_pin(direct):
    path = flow.parse_path("E[5]", flow.split_paths(direct)[("E[5]", "max")])
    assert path["tq"] == pytest.approx(0.6225, abs=1e-6)
    assert path["tree"] == pytest.approx(0.2062, abs=1e-6)
    assert path["clkq"] == pytest.approx(0.4148, abs=1e-6)
    assert path["out"] == pytest.approx(0.0015, abs=1e-6)
    assert path["driver"] == "sg13g2_dfrbp_1"


def test_register_driving_pin_early(direct):
    path = flow.parse_path("E[5]", flow.split_paths(direct)[("E[5]", "min")])
    assert path["tq"] == pytest.approx(0.5370, abs=1e-6)
    assert path["tree"] == pytest.approx(0.1865, abs=1e-6)
    assert path["clkq"] == pytest.approx(0.3492, abs=1e-6)


def test_register_without_output_pin_fails(direct):
    body = flow.split_paths(direct)[("E[5]", "max")]
    lines = [line for line in body.splitlines() if "/Q_N (" not in line]
    with pytest.raises(flow.FlowError):
        flow.parse_path("E[5]", "\n".join(lines))
