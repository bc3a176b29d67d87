# ============================================================================
# test_flow_bench.py      Flow report reading
# ============================================================================

import pytest

from hazel import flow_bench
from hazel.flow_bench import FlowError

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
"""
FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count {slew}

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count {fanout}

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count {cap}
"""
ANTENNA = "[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {nets} pin violations.\n"


def slack_report(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"setup  slow  {setup_slow:.4f}\nhold   slow  {hold_slow:.4f}\n"
            f"setup  fast  {setup_fast:.4f}\nhold   fast  {hold_fast:.4f}\n")


def flow_tree(root, drc=0, antenna=(0,), slew=0, cap=0, fanout=0, slack=(763.27, 0.47, 776.05, 0.07)):
    reports = root / "reports" / flow_bench.DESIGN
    logs = root / "logs" / flow_bench.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * drc)
    (logs / "5_2_route.log").write_text("".join(ANTENNA.format(nets=n) for n in antenna))
    (reports / "6_finish.rpt").write_text(FINISH.format(slew=slew, cap=cap, fanout=fanout))
    (reports / "6_corner_slack.rpt").write_text(slack_report(*slack))
    return root


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_flow(tmp_path):
    values = flow_bench.figures(flow_tree(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(763.27)
    assert values["hold_slack_ns"] == pytest.approx(0.07)


def test_violations_add_up(tmp_path):
    values = flow_bench.figures(flow_tree(tmp_path, drc=2, antenna=(1,), slew=1, cap=4, fanout=3))
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["violations"] == 11


def test_empty_drc_report_is_zero():
    assert flow_bench.drc_count("") == 0
    assert flow_bench.drc_count(DRC_ENTRY * 3) == 3


@pytest.mark.parametrize("first, last", [(4, 0), (0, 4)])
def test_antenna_count_is_the_last_check(first, last):
    text = ANTENNA.format(nets=first) + ANTENNA.format(nets=last)
    assert flow_bench.antenna_count(text) == last


@pytest.mark.parametrize("slow, fast, worst", [(5.0, 7.0, 5.0), (7.0, 5.0, 5.0), (-0.3, 2.0, -0.3)])
def test_worst_slack_over_corners(slow, fast, worst):
    setup = flow_bench.corner_slack(slack_report(slow * 100, slow, fast * 100, fast))
    assert setup["hold"] == pytest.approx(worst)
    assert setup["setup"] == pytest.approx(worst * 100)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["reports/{d}/5_route_drc.rpt", "logs/{d}/5_2_route.log",
                                  "reports/{d}/6_finish.rpt", "reports/{d}/6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    root = flow_tree(tmp_path)
    (root / name.format(d=flow_bench.DESIGN)).unlink()
    with pytest.raises(FlowError):
        flow_bench.figures(root)


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow_bench.drc_count("[ERROR DRT-0001] something else\n")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowError):
        flow_bench.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_electrical_count_fails():
    text = FINISH.format(slew=0, cap=0, fanout=0).replace("max cap violation count 0", "")
    with pytest.raises(FlowError):
        flow_bench.finish_counts(text)


@pytest.mark.parametrize("text", [
    slack_report(1, 1, 1, 1).replace("hold   fast  1.0000\n", ""),
    slack_report(1, 1, 1, 1) + "hold   fast  2.0000\n",
    slack_report(1, 1, 1, 1).replace("0.0000", "n/a", 1).replace("1.0000", "n/a", 1),
])
def test_incomplete_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow_bench.corner_slack(text)


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "SCRIPT", tmp_path / "absent.sh")
    monkeypatch.setattr(flow_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow_bench.main() == 1
