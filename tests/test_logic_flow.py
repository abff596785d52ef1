# ==============================================================================
# test_logic_flow.py  --  parsing of the flow's and OpenSTA's reports
# ==============================================================================
from pathlib import Path

import pytest

from logic_flow import (FlowError, antenna_violations, cell_area, cell_usage, die_area, route_violations,
                        stage_seconds, standard_cells, total_power_mw, unrouted_nets, worst, worst_slack)

CASES = Path(__file__).parent / "cases" / "logic_flow"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_slack_known_answer():
    assert worst_slack(case("sta_slow.log"), "max") == pytest.approx(0.5206)
    assert worst_slack(case("sta_slow.log"), "min") == pytest.approx(0.2545)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(case("sta_fast_negative.log"), "min") == pytest.approx(-0.0312)
    assert worst_slack(case("sta_fast_negative.log"), "max") == pytest.approx(1.6858)


def test_worst_corner_in_both_orders():
    assert worst({"slow": 0.52, "fast": 1.69}) == (0.52, "slow")
    assert worst({"fast": 1.69, "slow": 0.52}) == (0.52, "slow")
    assert worst({"slow": 0.25, "fast": -0.03}) == (-0.03, "fast")
    assert worst({"fast": -0.03, "slow": 0.25}) == (-0.03, "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst({})


@pytest.mark.parametrize("text", ["", "worst slack max\nworst slack min 0.2545\n",
                                  "worst slack max 0.5\nworst slack max 0.4\n"])
def test_missing_garbled_or_repeated_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text, "max")


def test_garbled_case_fails():
    with pytest.raises(FlowError):
        worst_slack(case("sta_garbled.log"), "max")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_router_count_is_the_last_iteration():
    assert route_violations(case("route_clean.log")) == 0
    assert route_violations(case("route_left.log")) == 3


def test_unfinished_router_fails():
    text = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        route_violations(text)


def test_router_without_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antennas_and_unrouted_nets():
    assert antenna_violations(case("sta_typical.log")) == 0
    assert unrouted_nets(case("sta_typical.log")) == 0
    assert antenna_violations(case("sta_typical_unrouted.log")) == 2
    assert unrouted_nets(case("sta_typical_unrouted.log")) == 3


def test_routed_verdict_against_its_list_fails():
    with pytest.raises(FlowError):
        unrouted_nets(case("sta_typical_unrouted.log").replace("design_is_routed 0", "design_is_routed 1"))
    with pytest.raises(FlowError):
        unrouted_nets("design_is_routed 0\n")


def test_missing_antenna_report_fails():
    with pytest.raises(FlowError):
        antenna_violations("design_is_routed 1\n")


# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------
def test_cells_leave_out_fill_and_taps():
    counts = cell_usage(case("sta_typical.log"))
    assert counts["Sequential cell"] == 136
    assert standard_cells(counts) == 2272 - 1270 - 216


def test_cell_total_that_does_not_add_up_fails():
    with pytest.raises(FlowError):
        cell_usage(case("sta_typical.log").replace("2272   15712.57", "2273   15712.57"))


def test_missing_cell_report_fails():
    with pytest.raises(FlowError):
        cell_usage("Design area 8803 um^2 56% utilization.\n")


def test_areas_and_power():
    text = case("sta_typical.log")
    assert cell_area(text) == pytest.approx(8803)
    assert die_area(text) == pytest.approx(130.035 ** 2)
    assert total_power_mw(text) == pytest.approx(1.4597)


def test_missing_power_and_area_fail():
    with pytest.raises(FlowError):
        total_power_mw(case("sta_typical_unrouted.log"))
    with pytest.raises(FlowError):
        die_area(case("sta_typical_unrouted.log"))


def test_stage_times():
    stages = stage_seconds(case("elapsed.txt"))
    assert stages[0] == ("1_2_yosys", 3)
    assert stages[-1] == ("Total", 184)
    with pytest.raises(FlowError):
        stage_seconds(case("elapsed.txt").replace("Total ", "Sum "))
