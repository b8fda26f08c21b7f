import json
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "flow"))
import figures  # noqa: E402


def fixture(name):
    # the first line says where the excerpt comes from
    return (TESTS / "fixtures" / name).read_text().split("\n", 1)[1]


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def work_folder(tmp_path, violations=0):
    reports = tmp_path / "reports" / figures.RUN
    logs = tmp_path / "logs" / figures.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    write(reports, "6_corners.rpt", fixture("flow_corners.rpt"))
    write(reports, "6_finish.rpt", fixture("flow_finish_power.rpt"))
    write(reports, "5_route_drc.rpt", "")
    write(logs, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": violations}))
    return reports, logs


# slack

def test_slack_of_each_corner(tmp_path):
    report = write(tmp_path, "corners.rpt", fixture("flow_corners.rpt"))
    assert figures.corner_slacks(report) == {
        ("slow", "max"): 5256.50,
        ("slow", "min"): 0.68,
        ("fast", "max"): 5258.07,
        ("fast", "min"): 0.22,
    }


def test_worst_slack_setup_at_slow_hold_at_fast(tmp_path):
    report = write(tmp_path, "corners.rpt", fixture("flow_corners.rpt"))
    assert figures.worst_slacks(report) == (5256.50, 0.22)


def test_worst_slack_setup_at_fast_hold_at_slow():
    report = TESTS / "cases" / "flow_corners_reversed.rpt"
    assert figures.worst_slacks(report) == (5117.58, -0.05)


def test_a_miss_rounded_to_zero_stays_negative(tmp_path):
    text = fixture("flow_corners.rpt").replace("0.29    0.50    0.22 (MET)", "0.50    0.50   -0.00 (VIOLATED)")
    report = write(tmp_path, "corners.rpt", text)
    assert figures.worst_slacks(report) == (5256.50, -0.01)


@pytest.mark.parametrize("old, new", [
    ("0.22 (MET)", "O.22 (MET)"),
    ("0.50    0.22 (MET)", "0.50    2.20 (MET)"),
    ("0.50    0.22 (MET)", "0.50    0.22 (VIOLATED)"),
    ("corner fast, path delay min", "corner slow, path delay min"),
    ("check_setup\n", "check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    ("min_delay/hold group clk", "No paths found."),
])
def test_garbled_corner_report_fails(tmp_path, old, new):
    text = fixture("flow_corners.rpt")
    assert old in text
    report = write(tmp_path, "corners.rpt", text.replace(old, new, 1))
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(report)


def test_corner_report_without_fast_hold_fails(tmp_path):
    text = fixture("flow_corners.rpt")
    report = write(tmp_path, "corners.rpt", text[:text.index("corner fast, path delay min")])
    with pytest.raises(figures.ReportError, match="no min paths at corner fast"):
        figures.worst_slacks(report)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(tmp_path / "6_corners.rpt")


# leakage

def test_leakage_of_each_corner(tmp_path):
    report = write(tmp_path, "finish.rpt", fixture("flow_finish_power.rpt"))
    assert figures.corner_leakage(report) == {"slow": 2.72e-10, "fast": 2.62e-09}
    assert figures.leakage_nw(report) == pytest.approx(2.62, rel=1e-9)
    assert figures.power_nw(report) == pytest.approx(145, rel=1e-9)


def test_larger_leakage_in_either_order(tmp_path):
    text = fixture("flow_finish_power.rpt")
    swapped = text.replace("Corner: slow", "Corner: x").replace("Corner: fast", "Corner: slow")
    report = write(tmp_path, "finish.rpt", swapped.replace("Corner: x", "Corner: fast"))
    assert figures.corner_leakage(report) == {"fast": 2.72e-10, "slow": 2.62e-09}
    assert figures.leakage_nw(report) == pytest.approx(2.62, rel=1e-9)
    assert figures.power_nw(report) == pytest.approx(145, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("Corner: fast", "Corner: typical"),
    ("2.62e-09   1.45e-07", "1.45e-07"),
    ("Group                  Internal  Switching    Leakage      Total\n", ""),
    ("finish report_power", "finish report"),
])
def test_garbled_power_report_fails(tmp_path, old, new):
    text = fixture("flow_finish_power.rpt")
    assert old in text
    report = write(tmp_path, "finish.rpt", text.replace(old, new, 1))
    with pytest.raises(figures.ReportError):
        figures.leakage_nw(report)


# routing violations

def test_violations_counted(tmp_path):
    report = write(tmp_path, "drc.rpt", fixture("flow_route_drc.rpt"))
    metrics = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": 4}))
    assert figures.drc_violations(report, metrics) == 4


def test_clean_route_has_an_empty_report(tmp_path):
    report = write(tmp_path, "drc.rpt", "")
    metrics = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    assert figures.drc_violations(report, metrics) == 0


@pytest.mark.parametrize("text, counted", [
    ("", 4),
    ("flow stopped\n", 0),
])
def test_disagreeing_or_garbled_violations_fail(tmp_path, text, counted):
    report = write(tmp_path, "drc.rpt", text)
    metrics = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": counted}))
    with pytest.raises(figures.ReportError):
        figures.drc_violations(report, metrics)


def test_violations_without_a_route_count_fail(tmp_path):
    report = write(tmp_path, "drc.rpt", fixture("flow_route_drc.rpt"))
    metrics = write(tmp_path, "route.json", "{}")
    with pytest.raises(figures.ReportError):
        figures.drc_violations(report, metrics)


def test_missing_violation_report_fails(tmp_path):
    metrics = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(figures.ReportError):
        figures.drc_violations(tmp_path / "drc.rpt", metrics)


# command line

def test_prints_five_figures(tmp_path, capsys):
    work_folder(tmp_path)
    assert figures.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "drc_violations = 0",
        "setup_slack_ns = 5256.50",
        "hold_slack_ns = 0.22",
        "logic_leakage_nw = 2.62",
        "logic_power_nw = 145",
    ]


def test_missing_report_exits_non_zero(tmp_path, capsys):
    reports, _ = work_folder(tmp_path)
    (reports / "6_finish.rpt").unlink()
    assert figures.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
