import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import flow_figures  # noqa: E402
from flow_figures import ReportError, corner_slacks, drc_markers, violations, worst_slack  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VARIANT = "sky130hd/trim_sar/base"


def flow_tree(root, slack_text=None):
    """A flow work folder built from the cases, optionally with other slack lines."""
    reports = root / "reports" / VARIANT
    logs = root / "logs" / VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    if slack_text is None:
        shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    else:
        (reports / "6_corner_slack.rpt").write_text(slack_text)
    return root


def slacks_of(tmp_path, text):
    path = tmp_path / "slack.rpt"
    path.write_text(text)
    return corner_slacks(path)


# known answers

def test_drc_report_excerpt():
    # one router pass over the global route of the trim logic (flow_route_drc.tcl)
    assert drc_markers(CASES / "flow_route_drc.rpt") == 7


def test_violations_add_drc_antenna_and_electrical():
    total = violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.json", CASES / "flow_finish.rpt")
    assert total == 7 + 1 + 2


def test_clean_route_leaves_an_empty_drc_report(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text("")
    assert drc_markers(path) == 0


def test_cli_prints_three_figures(tmp_path, capsys):
    assert flow_figures.main([str(flow_tree(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 10",
        "setup_slack_ns = 0.7988",
        "hold_slack_ns = 0.2195",
    ]


# worst corner

def test_worst_slack_slow_worse(tmp_path):
    slacks = slacks_of(tmp_path, "slow setup 0.3\nslow hold 0.05\nfast setup 1.2\nfast hold 0.4\n")
    assert worst_slack(slacks, "setup") == pytest.approx(0.3)
    assert worst_slack(slacks, "hold") == pytest.approx(0.05)


def test_worst_slack_fast_worse(tmp_path):
    slacks = slacks_of(tmp_path, "slow setup 1.2\nslow hold 0.4\nfast setup 0.3\nfast hold 0.05\n")
    assert worst_slack(slacks, "setup") == pytest.approx(0.3)
    assert worst_slack(slacks, "hold") == pytest.approx(0.05)


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    text = "slow setup -0.1234\nslow hold 0.5\nfast setup 2.0\nfast hold -2.5e-2\n"
    slacks = slacks_of(tmp_path, text)
    assert worst_slack(slacks, "setup") == pytest.approx(-0.1234)
    assert worst_slack(slacks, "hold") == pytest.approx(-0.025)
    assert flow_figures.main([str(flow_tree(tmp_path / "work", text))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.1234" in out
    assert "hold_slack_ns = -0.0250" in out


# reports that must fail

def test_missing_report_fails(tmp_path, capsys):
    work = flow_tree(tmp_path)
    (work / "reports" / VARIANT / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError, match="missing"):
        drc_markers(work / "reports" / VARIANT / "5_route_drc.rpt")
    assert flow_figures.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_slack_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        corner_slacks(CASES / "flow_corner_slack_garbled.rpt")


@pytest.mark.parametrize("text", [
    "slow setup 0.3\nslow hold 0.05\nfast setup 1.2\n",
    "slow setup 0.3\nslow setup 0.3\nslow hold 0.05\nfast setup 1.2\nfast hold 0.4\n",
    "slow setup 1000000000000000019884624838656.0000\nslow hold 0.05\nfast setup 1.2\nfast hold 0.4\n",
    "",
])
def test_incomplete_slack_report_fails(tmp_path, text):
    with pytest.raises(ReportError):
        slacks_of(tmp_path, text)


def test_garbled_drc_report_fails(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text("violation type: Short\n\tsrcs: net:a net:b\nbbox = (1, 2) - (3, 4) on Layer met1\n")
    with pytest.raises(ReportError):
        drc_markers(path)


def test_drc_count_disagreeing_with_route_metrics_fails(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text("")
    with pytest.raises(ReportError, match="counted 7"):
        violations(path, CASES / "flow_route.json", CASES / "flow_finish.rpt")


def test_finish_report_without_counts_fails(tmp_path):
    path = tmp_path / "6_finish.rpt"
    path.write_text("max slew violation count 0\nmax fanout violation count 0\n")
    with pytest.raises(ReportError, match="max cap"):
        violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.json", path)


def test_route_metrics_without_drc_count_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(ReportError, match="drc_errors"):
        violations(CASES / "flow_route_drc.rpt", path, CASES / "flow_finish.rpt")
