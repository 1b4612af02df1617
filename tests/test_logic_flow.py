import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def test_violations_after_the_last_iteration():
    assert flow.route_violations((CASES / "logic_flow_route.log").read_text()) == 0


def test_violations_take_the_last_count_in_either_order():
    rising = ("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 5.\n"
              "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n")
    falling = ("[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 0.\n"
               "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    assert flow.route_violations(rising) == 8
    assert flow.route_violations(falling) == 0


def test_violations_need_every_count():
    with pytest.raises(flow.ReportError):
        flow.route_violations((CASES / "logic_flow_route_cut.log").read_text())


def test_worst_slack_known_answer():
    assert flow.worst_slack((CASES / "logic_flow_timing_fast.log").read_text()) == pytest.approx(0.1989)


@pytest.mark.parametrize("setup, hold, worst", [("36.5", "0.2", 0.2), ("0.2", "36.5", 0.2), ("-1.25", "0.3", -1.25),
                                               ("0.3", "-0.05", -0.05)])
def test_worst_slack_takes_the_worse_of_setup_and_hold(setup, hold, worst):
    report = f"clocks 1\nworst slack max {setup}\nworst slack min {hold}\n"
    assert flow.worst_slack(report) == pytest.approx(worst)


@pytest.mark.parametrize("report", [(CASES / "logic_flow_timing_garbled.log").read_text(),
                                    "clocks 1\nworst slack max 3.0\n",
                                    "clocks 0\nworst slack max 3.0\nworst slack min 0.1\n"])
def test_worst_slack_rejects_bad_reports(report):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(report)


def test_drc_markers_known_answer():
    assert flow.drc_markers((CASES / "logic_flow_drc_clean.lyrdb").read_text()) == 0
    assert flow.drc_markers((CASES / "logic_flow_drc_markers.lyrdb").read_text()) == 2


@pytest.mark.parametrize("report", [(CASES / "logic_flow_drc_cut.lyrdb").read_text(),
                                    (CASES / "logic_flow_drc_clean.lyrdb").read_text().replace(">cal_sar<", ">other<"),
                                    "<report-database><top-cell>cal_sar</top-cell></report-database>"])
def test_drc_markers_reject_bad_reports(report):
    with pytest.raises(flow.ReportError):
        flow.drc_markers(report)
