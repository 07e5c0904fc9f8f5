import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results"
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

ROWS = [
    {"name": "range_low", "figure": "line.f_low_mhz", "max": 500, "unit": "MHz"},
    {"name": "quadrature", "figure": "quad.error_deg", "max": 2, "unit": "deg", "samples": 5},
    {"name": "supply_jitter", "figure": "psij.jitter_pp_ps", "max": 40, "unit": "ps",
     "at": {"fin": [500e6, 800e6]}},
    {"name": "lane_delay_sigma", "figure": "lane_chain.chain_rise_delay_ps", "max": 0.6, "unit": "ps"},
    {"name": "random_jitter", "figure": "rj.jitter_rms_ps", "max": 4, "unit": "ps"},
    {"name": "random_jitter_stretch", "figure": "rj.jitter_rms_ps", "max": 2.5, "unit": "ps", "stretch": True},
]


def rendered():
    values = results.read_values(CASES / "values.csv")
    statuses = results.read_statuses(CASES / "report.json")
    return results.table(ROWS, values, statuses, "test run")


def block(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip()[2:] for line in lines[start + 1:start + 7]]


def test_ranges_take_the_least_and_greatest_in_either_order():
    text = rendered()
    assert block(text, "``quadrature``, 5 samples") == ["at most 2 deg", "1.1 to 1.9", "0.8 to 2.5", "", "missed",
                                                        "quad bench, transistors with the extracted line"]


def test_rates_are_split_and_corners_kept_apart():
    text = rendered()
    assert block(text, "``supply_jitter``, 500 MHz")[:5] == ["at most 40 ps", "44.8", "", "", "missed"]
    assert block(text, "``supply_jitter``, 800 MHz")[1] == "41.7"
    assert block(text, "``range_low``")[1:5] == ["285.6", "187.3", "431.8", "met"]
    assert block(text, "``lane_delay_sigma``")[1:3] == ["", "0.38"]


def test_rows_without_a_figure_say_so():
    text = rendered()
    assert block(text, "``random_jitter``")[1] == "no figure"
    assert block(text, "``random_jitter_stretch``")[0] == "at most 2.5 ps (stretch)"
    assert block(text, "``random_jitter_stretch``")[4] == "no figure"


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")
    with pytest.raises(results.ResultsError):
        results.read_statuses(tmp_path / "report.json")


def test_garbled_inputs_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\nrange_low,tt,fast\n")
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    garbled.write_text("row,where,value\nrange_low,nokit corner,1.0\n")
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    report = tmp_path / "report.json"
    report.write_text("{\"checks\": {}}")
    with pytest.raises(results.ResultsError):
        results.read_statuses(report)


def test_a_row_the_report_leaves_out_fails():
    values = results.read_values(CASES / "values.csv")
    statuses = results.read_statuses(CASES / "report.json")
    del statuses["quadrature"]
    with pytest.raises(results.ResultsError):
        results.table(ROWS, values, statuses, "test run")


def test_the_command_fails_on_a_report_without_every_row(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "report.json", folder / "report.json")
    assert results.main([str(folder), "--run", "test run", "--out", str(tmp_path / "out.rst")]) == 1
