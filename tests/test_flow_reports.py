import importlib.util
import subprocess
from pathlib import Path

import pytest

from simq import flow_reports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
RUN_PATH = Path("sky130hd") / "simq_logic" / "base"


def case(name):
    return (CASES / name).read_text()


def test_known_answers_with_the_slow_corner_worse_at_setup():
    found = flow_reports.figures(case("corners_slow_worse.rpt"), case("route_clean.log"))
    assert found["setup_slack_ns"] == pytest.approx(-0.0235)
    assert found["hold_slack_ns"] == pytest.approx(0.0377)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.8040)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.1705)
    assert found["logic_power_mw"] == pytest.approx(5.268683)
    assert found["logic_power_corner"] == "fast"
    assert found["power_slow_mw"] == pytest.approx(3.615560)
    assert found["input_activity"] == pytest.approx(0.1)
    assert (found["drc_violations"], found["antenna_violations"], found["violations"]) == (0, 0, 0)


def test_worst_is_picked_with_the_corners_the_other_way_round():
    found = flow_reports.figures(case("corners_fast_worse.rpt"), case("route_clean.log"))
    assert found["setup_slack_ns"] == pytest.approx(-0.0235)
    assert found["setup_slack_fast_ns"] == pytest.approx(-0.0235)
    assert found["setup_slack_slow_ns"] == pytest.approx(1.8040)
    assert found["hold_slack_ns"] == pytest.approx(0.0377)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0377)
    assert found["logic_power_corner"] == "slow"
    assert found["logic_power_mw"] == pytest.approx(5.268683)


def test_violations_add_the_last_drc_count_and_the_last_antenna_check():
    found = flow_reports.figures(case("corners_slow_worse.rpt"), case("route_left.log"))
    assert (found["drc_violations"], found["antenna_violations"], found["violations"]) == (7, 2, 9)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.run_figures(tmp_path, tmp_path)
    (tmp_path / "simq_corners.rpt").write_text(case("corners_slow_worse.rpt"))
    with pytest.raises(flow_reports.FlowReportError, match="5_2_route.log"):
        flow_reports.run_figures(tmp_path, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("pclk                                   -0.0235", "pclk                                   -0.02x5"),
    ("clk8                                    0.1539", "[ERROR STA-0562] report_checks failed"),
    ("Total                3.403847e-03 1.863981e-03 8.547228e-07 5.268683e-03 100.0%",
     "Total                3.403847e-03 1.863981e-03 8.547228e-07"),
    ("input activity 0.1", "input activity"),
])
def test_garbled_corner_report_lines_fail(old, new):
    text = case("corners_slow_worse.rpt")
    assert old in text
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.parse_corners(text.replace(old, new, 1))


@pytest.mark.parametrize("cut", ["hold fast", "power slow", "end"])
def test_corner_report_cut_short_or_missing_a_section_fails(cut):
    text = case("corners_slow_worse.rpt")
    head = text[:text.index(cut)] if cut == "end" else text.replace(cut, "hold other", 1)
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.parse_corners(head)


def test_empty_corner_section_fails():
    text = case("corners_slow_worse.rpt")
    start = text.index("hold fast")
    stop = text.index("power fast")
    with pytest.raises(flow_reports.FlowReportError, match="no path group"):
        flow_reports.parse_corners(text[:start] + "hold fast\n" + text[stop:])


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 0.", "Number of violations = none."),
    ("Found 0 net violations.", "Found some net violations."),
])
def test_garbled_route_log_lines_fail(old, new):
    before, found, after = case("route_clean.log").rpartition(old)
    assert found
    with pytest.raises(flow_reports.FlowReportError, match="unparsed"):
        flow_reports.parse_route_log(before + new + after)


def test_route_log_without_counts_fails():
    text = case("route_clean.log")
    without_drc = "\n".join(line for line in text.splitlines() if "DRT-0199" not in line)
    without_antenna = "\n".join(line for line in text.splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow_reports.FlowReportError, match="detailed router"):
        flow_reports.parse_route_log(without_drc)
    with pytest.raises(flow_reports.FlowReportError, match="antenna"):
        flow_reports.parse_route_log(without_antenna)
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.parse_corners("")


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def fake_flow(exit_status, reports=None, log=None):
    def run(command, **kwargs):
        folder = Path(command[1])
        if reports is not None:
            (folder / "reports" / RUN_PATH).mkdir(parents=True, exist_ok=True)
            (folder / "reports" / RUN_PATH / "simq_corners.rpt").write_text(reports)
        if log is not None:
            (folder / "logs" / RUN_PATH).mkdir(parents=True, exist_ok=True)
            (folder / "logs" / RUN_PATH / "5_2_route.log").write_text(log)
        kwargs["stdout"].write("flow output\n")
        return subprocess.CompletedProcess(command, exit_status)
    return run


@pytest.mark.parametrize("exit_status, reports, log, code", [
    (0, "corners_slow_worse.rpt", "route_left.log", 0),
    (2, "corners_slow_worse.rpt", "route_left.log", 1),
    (0, None, "route_left.log", 1),
    (0, "corners_slow_worse.rpt", None, 1),
])
def test_bench_fails_on_a_failed_step_or_a_missing_report(monkeypatch, tmp_path, capsys,
                                                           exit_status, reports, log, code):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.subprocess, "run", fake_flow(exit_status, reports and case(reports),
                                                           log and case(log)))
    assert bench.main() == code
    printed = capsys.readouterr().out
    if code == 0:
        assert "setup_slack_ns = -0.0235" in printed
        assert "hold_slack_ns = 0.0377" in printed
        assert "violations = 9" in printed
        assert "logic_power_mw = 5.269" in printed
    else:
        assert "setup_slack_ns" not in printed
