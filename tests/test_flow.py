# ==============================================================================
# test_flow.py    Slack and violation readers of the flow bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES   = ROOT / "tests" / "cases"
FINISH  = (CASES / "flow_finish.rpt").read_text()
ROUTE   = (CASES / "flow_route.log").read_text()
DRC     = (CASES / "flow_route_drc.rpt").read_text()


def design_tree(folder, finish=FINISH, route=ROUTE, drc=""):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(route)
    return folder


# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

def test_worst_setup_and_hold_known_answer():
    slacks = flow.path_slacks(FINISH)
    assert flow.worst(slacks["max"]) == ("slow", 812.40)
    assert flow.worst(slacks["min"]) == ("fast", 0.21)


def test_unconstrained_paths_are_not_read():
    slacks = flow.path_slacks(FINISH)
    assert all(slack > 0 for _, slack in slacks["max"])
    assert len(slacks["max"]) == 3 and len(slacks["min"]) == 3


@pytest.mark.parametrize("first, second", [(("slow", 0.9), ("fast", 0.4)), (("slow", 0.4), ("fast", 0.9))])
def test_worst_slack_in_both_orders(first, second):
    assert flow.worst([first, second]) == min(first, second, key=lambda item: item[1])
    assert flow.worst([second, first]) == min(first, second, key=lambda item: item[1])


CROSSING = """
Startpoint: state[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk_ref)
Endpoint: loaded[8]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by tick)
Path Group: tick
Path Type: max
Corner: slow

                         20.00   20.00   max_delay
-----------------------------------------------------------------------------
                                 17.13   slack (MET)
"""


def test_crossing_path_under_max_delay_is_read():
    marker = "                                812.40   slack (MET)\n"
    text = FINISH.replace(marker, marker + CROSSING, 1)
    assert flow.worst(flow.path_slacks(text)["max"]) == ("slow", 17.13)


def test_violated_slack_is_negative():
    text = FINISH.replace("0.21   slack (MET)", "-0.08   slack (VIOLATED)")
    assert flow.worst(flow.path_slacks(text)["min"]) == ("fast", -0.08)


def test_missing_hold_section_fails():
    text = FINISH.replace("-path_delay min", "-path_delay nothing")
    with pytest.raises(flow.FlowError, match="no hold path"):
        flow.path_slacks(text)


def test_slack_without_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.path_slacks(FINISH.replace("Corner: fast", "Corner fast"))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="no setup path"):
        flow.path_slacks("")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_violations_from_the_last_iteration():
    assert flow.route_violations(ROUTE, "") == 0


def test_violations_left_in_the_drc_report_count():
    assert flow.route_violations(ROUTE, DRC) == 2


def test_violations_left_in_the_log_count():
    log = ROUTE.replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.route_violations(log, "") == 7


def test_unfinished_routing_fails():
    with pytest.raises(flow.FlowError, match="completed"):
        flow.route_violations(ROUTE.replace("Complete detail routing", "Stopped"), "")


def test_route_log_without_count_fails():
    log = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, "")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def test_figures_from_a_run_folder(tmp_path):
    assert flow.figures(design_tree(tmp_path)) == (0, ("slow", 812.40), ("fast", 0.21))


def test_missing_report_fails(tmp_path):
    design_tree(tmp_path)
    (tmp_path / "reports" / flow.DESIGN / "6_finish.rpt").unlink()
    with pytest.raises(flow.FlowError, match="6_finish.rpt is missing"):
        flow.figures(tmp_path)
