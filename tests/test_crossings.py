import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from simq import kit  # noqa: E402


def result(name, bench, figures, error=""):
    return crossings.Result(name, bench, figures=figures, error=error)


# signoff sim's verdicts

def test_verdicts_are_read_from_signoff_sims_rows():
    text = ("line ss: f_low_mhz=520, f_high_mhz=900\n"
            "row range_low, missed on the schematic: 520 MHz (at most 500) at ss\n"
            "row range_high, met: 900 MHz (at least 800) at ss\n"
            "row band_spacing, measured: 0.6 (no limit) at ss\n"
            "row random_jitter, not measured: there is no [[bench]] named rj yet\n"
            "Not a sign-off.\n")
    assert crossings.verdicts(text) == {"range_low": "missed", "range_high": "met", "band_spacing": "measured",
                                        "random_jitter": "not measured"}


def test_no_row_lines_give_no_verdicts():
    assert crossings.verdicts("line ss: f_low_mhz=520\nNot a sign-off.\n") == {}


# the passive swap's header

def test_passive_header_changes_only_res_and_cap():
    crossing = crossings.CROSSINGS["slow_passives_low"]
    text = crossings.passive_header(crossing)
    own = kit.header("ss", temp=crossing.temp, vdd=crossing.vdd)
    assert "res_low__cap_low" in text and "parameters_res_low" in text and "parameters_cap_low" in text
    assert "res_high__cap_high" in own and "res_high" not in text
    changed = set(text.splitlines()) ^ set(own.splitlines())
    assert changed and all("res" in line or "cap" in line for line in changed)
    assert ".temp 125" in text and ".param vdd=1.71" in text
    assert "parameters_fet_ss" in text


def test_fast_passives_high_keeps_the_fast_corner_supply_and_temperature():
    text = crossings.passive_header(crossings.CROSSINGS["fast_passives_high"])
    assert "parameters_fet_ff" in text and "res_high__cap_high" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text


def test_crossing_without_passives_has_no_passive_header():
    with pytest.raises(crossings.CrossingError):
        crossings.passive_header(crossings.CROSSINGS["slow_cold"])


def test_kit_rejects_an_unknown_passive_corner():
    with pytest.raises(ValueError):
        kit.header("ss", passives="medium")


def test_condition_label_is_a_figure_word():
    assert kit.condition_label("ss", 1.71, -40.0) == "ss_vdd1p71_tempm40"
    assert kit.condition_label("ff", passives="high") == "ff_rc_high"
    assert kit.condition_label("tt") == "tt"


# the crossings themselves

def test_crossings_are_the_specification_extremes():
    found = {(c.corner, c.vdd, c.temp, c.passives) for c in crossings.CROSSINGS.values()}
    assert found == {("ss", 1.71, -40.0, None), ("ff", 1.71, 125.0, None),
                     ("ss", 1.71, 125.0, "low"), ("ff", 1.89, -40.0, "high")}


def test_passive_swaps_of_signoff_benches_run_after_signoff_runs():
    first, later = crossings.schedule(list(crossings.BENCHES.values()), list(crossings.CROSSINGS))
    assert later and all(bench.signoff and crossings.CROSSINGS[name].passives for bench, name in later)
    assert not any(bench.signoff and crossings.CROSSINGS[name].passives for bench, name in first)
    assert len(first) + len(later) == len(crossings.BENCHES) * len(crossings.CROSSINGS)
    assert first[0][0].name == "dcc" and first[-1][0].name == "bias"


# rows and output

def test_rows_read_the_locked_limits_through_the_include():
    found = crossings.rows()
    assert found["line.f_low_mhz"][0]["max"] == 500
    assert found["line.f_high_mhz"][0]["min"] == 800
    assert found["powerup.clk8_edges_min"][0]["min"] == 5


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(crossings.CrossingError):
        crossings.rows(path)


def test_output_without_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("ngspice crashed\n", "bench")
    assert crossings.read_figures("a = 1.5\nb = -2e-3\n", "bench") == {"a": 1.5, "b": -2e-3}


def test_table_takes_signoff_sims_verdict_and_leaves_other_runs_unjudged():
    limits = {"line.f_low_mhz": [{"name": "range_low", "max": 500}],
              "line.f_high_mhz": [{"name": "range_high", "min": 800}],
              "line.overlap_pct": [{"name": "band_overlap", "min": 10}]}
    judged = crossings.Result("slow_cold", "line", figures={"f_low_mhz": 520.0, "f_high_mhz": 900.0,
                                                             "settled_cycles": 400.0},
                              verdicts={"range_low": "missed", "range_high": "met"})
    lines = crossings.table([judged], limits)
    status = {line["figure"]: line["status"] for line in lines}
    assert status == {"f_low_mhz": "missed", "f_high_mhz": "met", "overlap_pct": "no verdict",
                      "settled_cycles": "no row"}
    assert all(line["passives"] == "high" and line["temp_c"] == "-40" for line in lines)
    swapped = result("slow_passives_low", "line", {"f_low_mhz": 520.0})
    lines = crossings.table([swapped], limits)
    assert {line["figure"]: (line["status"], line["limit"]) for line in lines}["f_low_mhz"] == ("not judged",
                                                                                              "<= 500")


def test_table_keeps_a_failed_run():
    lines = crossings.table([result("fast_hot_low_supply", "bias", {}, error="bias exited 1")], {})
    assert [line["status"] for line in lines] == ["failed: bias exited 1"]


def test_csv_names_its_generator(tmp_path):
    path = tmp_path / "crossings.csv"
    crossings.write_csv(crossings.table([result("slow_passives_low", "bias", {"iref_n_ua": 20.0})], {}), path,
                        "generated by benches/crossings.py")
    text = path.read_text().splitlines()
    assert text[0].startswith("# generated by benches/crossings.py")
    assert text[1].split(",") == list(crossings.COLUMNS)
    assert "20" in text[2] and "low" in text[2]


# signoff sim's exit status

def test_missed_row_is_no_failed_run():
    text = ("line ss temp=-40.0 vdd=1.71: f_low_mhz=198.4, rise_fall_pct=1.972\n"
            "row range_low, met: 198.4 MHz (at most 500) at ss temp=-40.0 vdd=1.71\n"
            "row line_rise_fall, missed: 1.972 % (at most 0.3) at ss temp=-40.0 vdd=1.71\n"
            "Not a sign-off. Configured netlists; runs in build/crossings/slow_cold/line/spec\n")
    assert crossings.signoff_trouble(text, "line") == []


def test_failed_command_and_stray_lines_are_trouble():
    failed = ("inbuf ss temp=-40.0 vdd=1.71: the command of bench inbuf exited with 1: inbuf: vdcc did not go flat\n"
              "Not a sign-off.\n")
    assert len(crossings.signoff_trouble(failed, "inbuf")) == 1
    assert crossings.signoff_trouble("SIGNOFF ERROR: no such bench\n", "inbuf") == ["SIGNOFF ERROR: no such bench"]
    assert crossings.signoff_trouble("line ss: a=1\n", "lane") == ["line ss: a=1"]
