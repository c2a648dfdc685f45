"""Tests of the flow bench's report parsing."""

from pathlib import Path

import pytest

from bigstrobe import flow_figures


def path_text(slack, verdict="MET"):
    return f"""Startpoint: ready$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: ready (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.3809    0.7666 ^ ready$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
             2.3000   data required time
-------------------------------------------------------------
{slack:>14.4f}   slack ({verdict})

"""


def timing_report(corner, setup, hold):
    text = f"== corner {corner} sg13g2_stdcell_{corner}.lib\n== setup\n"
    text += "".join(path_text(value, "VIOLATED" if value < 0 else "MET") for value in setup)
    text += "== hold\n"
    text += "".join(path_text(value, "VIOLATED" if value < 0 else "MET") for value in hold)
    return text + "== end\n"


ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 1 violations.
[INFO DRT-0199]   Number of violations = 1.
Viol/Layer      Metal2
Short                1
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 3022 um.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net:_012_ net:_034_
\tbbox = ( 40.1, 50.2 ) - ( 40.3, 50.4 ) on Layer Metal2
"""


def test_setup_and_hold_apart():
    print("checking that setup and hold come from their own sections")
    report = timing_report("slow", [1.25, 2.5], [0.19, 0.31])
    assert flow_figures.corner_slacks(report, "slow") == pytest.approx((1.25, 0.19))


def test_worst_path_in_either_order():
    print("checking that the smallest slack wins, in both orders")
    for setup, hold in (([0.7, 0.3, 1.1], [0.2, 0.05]), ([1.1, 0.3, 0.7], [0.05, 0.2])):
        report = timing_report("fast", setup, hold)
        assert flow_figures.corner_slacks(report, "fast") == pytest.approx((0.3, 0.05))


def test_negative_slack_stays_negative():
    print("checking a violated path")
    report = timing_report("slow", [0.4, -0.125], [-0.03, 0.08])
    assert flow_figures.corner_slacks(report, "slow") == pytest.approx((-0.125, -0.03))


def test_violation_that_rounds_to_zero():
    print("checking a violation printed as zero")
    lines = path_text(0.0, "VIOLATED").splitlines()
    assert flow_figures.worst_slack(lines) < 0


def test_corners_kept_apart(tmp_path):
    print("checking the slow and fast figures of a build folder")
    build = tmp_path / "flow"
    (build / "logs" / flow_figures.FLOW_PARTS).mkdir(parents=True)
    (build / "reports" / flow_figures.FLOW_PARTS).mkdir(parents=True)
    (build / "sta_slow.rpt").write_text(timing_report("slow", [1.33, 4.0], [0.19, 0.6]))
    (build / "sta_fast.rpt").write_text(timing_report("fast", [1.89, 5.0], [0.07, 0.4]))
    (build / "sta_slow.log").write_text("")
    (build / "sta_fast.log").write_text("")
    (build / "logs" / flow_figures.FLOW_PARTS / "5_2_route.log").write_text(ROUTE_LOG.format(count=2))
    (build / "reports" / flow_figures.FLOW_PARTS / "5_route_drc.rpt").write_text(DRC_ENTRY * 2)
    values = flow_figures.figures(build)
    assert list(values) == ["setup_slack_slow_ns", "hold_slack_slow_ns",
                            "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations"]
    assert values["setup_slack_slow_ns"] == pytest.approx(1.33)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.19)
    assert values["setup_slack_fast_ns"] == pytest.approx(1.89)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.07)
    assert values["route_violations"] == 2

    print("checking that a missing report fails")
    (build / "sta_fast.rpt").unlink()
    with pytest.raises(ValueError, match="sta_fast.rpt"):
        flow_figures.figures(build)


def test_report_of_another_corner_fails():
    print("checking a report filed under the wrong corner")
    with pytest.raises(ValueError, match="names another"):
        flow_figures.corner_slacks(timing_report("fast", [1.0], [0.1]), "slow")


@pytest.mark.parametrize("broken, reason", [
    (lambda text: text.replace("== hold\n", ""), "no 'hold' section"),
    (lambda text: text.replace("== end\n", ""), "no 'end' section"),
    (lambda text: text.replace("   0.0500   slack (MET)", "   0.05O0   slack (MET)"), "unreadable"),
    (lambda text: text.replace("   0.0500   slack (MET)", "   slack (MET)"), "unreadable"),
    (lambda text: text.replace("   0.0500   slack (MET)", "   0.0500   slack (VIOLATED)"), "sign"),
    (lambda text: text.replace("== setup\n", "== setup\nNo paths found.\n== spare\n"), "no path"),
    (lambda text: text + "== setup\n", "repeated"),
    (lambda text: "", "no 'corner' section"),
])
def test_garbled_timing_report_fails(broken, reason):
    print(f"checking a garbled report: {reason}")
    report = broken(timing_report("slow", [0.6], [0.05]))
    with pytest.raises(ValueError, match=reason):
        flow_figures.corner_slacks(report, "slow")


def test_timer_warning_fails():
    print("checking that a timer warning fails")
    log = "Warning 440: constraint.sdc line 27, set_input_delay not allowed on output port 'addr_q[3]'.\n"
    with pytest.raises(ValueError, match="Warning 440"):
        flow_figures.check_timer_log(log, "slow")
    flow_figures.check_timer_log("", "slow")


def test_route_count_from_last_iteration():
    print("checking the route violation count")
    assert flow_figures.route_violations(ROUTE_LOG.format(count=0), "") == 0
    assert flow_figures.route_violations(ROUTE_LOG.format(count=3), DRC_ENTRY * 3) == 3


@pytest.mark.parametrize("log, drc, reason", [
    ("", "", "no completed run"),
    (ROUTE_LOG.format(count=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), "",
     "no completed run"),
    (ROUTE_LOG.format(count=0).replace("Number of violations = 0.", "Number of violations = none."), "",
     "unreadable"),
    (ROUTE_LOG.format(count=0) + "[INFO DRT-0199]   Number of violations = 4.\n", DRC_ENTRY * 4,
     "before routing completed"),
    (ROUTE_LOG.format(count=0), DRC_ENTRY, "DRC report lists 1"),
])
def test_broken_route_reports_fail(log, drc, reason):
    print(f"checking a broken route report: {reason}")
    with pytest.raises(ValueError, match=reason):
        flow_figures.route_violations(log, drc)


def test_build_folder():
    print("checking the build folder")
    assert flow_figures.build_folder({"SIGNOFF_DIR": "/tmp/run"}) == Path("/tmp/run/flow")
    assert flow_figures.build_folder({}) == flow_figures.ROOT / "build" / "flow"
