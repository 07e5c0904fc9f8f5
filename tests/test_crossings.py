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
    # eight block benches at every crossing, and the seven band steps and the model at slow_cold alone
    assert len(first) + len(later) == 8 * len(crossings.CROSSINGS) + 7 + 1
    assert first[0][0].name == "band_step_1" and first[-1][0].name == "bias"


def test_band_steps_and_the_cold_start_run_only_at_slow_cold():
    first, later = crossings.schedule(list(crossings.BENCHES.values()), list(crossings.CROSSINGS))
    own = [(bench.name, name) for bench, name in first + later if bench.own_rows]
    assert sorted(own) == sorted([(f"band_step_{band}", "slow_cold") for band in range(1, 8)]
                                 + [("model", "slow_cold")])
    assert crossings.schedule([crossings.BENCHES["band_step_4"]], ["fast_hot_low_supply"]) == ([], [])


def test_each_band_step_is_its_own_run_at_800_mhz():
    for band in range(1, 8):
        command = crossings.BENCHES[f"band_step_{band}"].command
        assert command[0] == "benches/band_step.py"
        assert command[command.index("--band") + 1] == str(band)
        assert command[command.index("--fin") + 1] == "800e6"
    assert crossings.BENCHES["model"].signoff == "model"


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


# the project's own rows, judged by the script

def own_status(lines):
    return {(line["figure"], line["row"]): (line["value"], line["limit"], line["status"]) for line in lines}


def test_own_row_meets_and_misses_its_limit():
    assert crossings.BAND_STEP_EDGES.judge(1.0) == "met"
    assert crossings.BAND_STEP_EDGES.judge(0.5) == "missed"
    assert crossings.BAND_STEP_EDGES.judge(2.0) == "missed"
    assert crossings.BAND_STEP_DECISION.judge(0.5) == "met"
    assert crossings.BAND_STEP_DECISION.judge(0.4) == "missed"
    assert crossings.BAND_STEP_DECISION.judge(None) == "failed: no figure"
    assert crossings.BAND_STEP_DECISION.judge(1.0, failed=True) == "failed: the run failed"
    assert crossings.BAND_STEP_EDGES.limit() == "= 1" and crossings.BAND_STEP_DECISION.limit() == ">= 0.5"


def test_band_step_rows_are_judged_figure_by_figure_in_either_order():
    for q, qb in ((1.0, 0.0), (0.0, 1.0)):
        found = own_status(crossings.table([result("slow_cold", "band_step_4", {
            "q_edges_per_i": q, "qb_edges_per_ib": qb, "decision_share": 0.0, "i_edges": 129.0})], {}))
        assert found[("q_edges_per_i", "band_step_q_edges")][2] == ("met" if q == 1 else "missed")
        assert found[("qb_edges_per_ib", "band_step_q_edges")][2] == ("met" if qb == 1 else "missed")
        assert found[("decision_share", "band_step_decision")] == ("0", ">= 0.5", "missed")
        assert found[("i_edges", "")][2] == "no row"


def test_band_steps_off_the_decision_bands_carry_no_decision_row():
    found = own_status(crossings.table([result("slow_cold", "band_step_6", {
        "q_edges_per_i": 1.0, "qb_edges_per_ib": 1.0, "decision_share": 0.0})], {}))
    assert found[("decision_share", "")][2] == "no row"
    assert found[("q_edges_per_i", "band_step_q_edges")] == ("1", "= 1", "met")
    lines = crossings.table([result("slow_cold", "band_step_2", {
        "q_edges_per_i": 1.0, "qb_edges_per_ib": 1.0, "decision_share": 0.75})], {})
    assert own_status(lines)[("decision_share", "band_step_decision")][2] == "met"
    assert {line["bench"] for line in lines} == {"band_step_2"}


def test_a_failed_band_step_fails_every_own_row():
    lines = crossings.table([result("slow_cold", "band_step_4", {"run_s": 1800.0},
                                    error="band_step_4 at slow_cold exited 1: not flat")], {})
    found = own_status(lines)
    assert found[("q_edges_per_i", "band_step_q_edges")] == ("", "= 1", "failed: the run failed")
    assert found[("decision_share", "band_step_decision")][2] == "failed: the run failed"
    assert lines[-1]["status"] == "failed: band_step_4 at slow_cold exited 1: not flat"


def test_cold_start_rows_beside_signoffs_model_rows():
    limits = {"model.lock_us": [{"name": "cold_start", "max": 8}]}
    for at_500, at_800 in ((1.0, 0.0), (0.0, 1.0)):
        run = crossings.Result("slow_cold", "model", figures={"lock_us": 2.5, "cold_start_locked_500_mhz": at_500,
                                                              "cold_start_locked_800_mhz": at_800},
                               verdicts={"cold_start": "met"})
        found = own_status(crossings.table([run], limits))
        assert found[("lock_us", "cold_start")][2] == "met"
        assert found[("cold_start_locked_500_mhz", "cold_start_lock")][2] == ("met" if at_500 else "missed")
        assert found[("cold_start_locked_800_mhz", "cold_start_lock")][2] == ("met" if at_800 else "missed")


def test_a_missing_cold_start_figure_fails_its_row():
    run = crossings.Result("slow_cold", "model", figures={"rates_unlocked": 0.0, "lock_us": 2.5,
                                                          "cold_start_locked_500_mhz": 1.0}, verdicts={})
    found = own_status(crossings.table([run], {}))
    assert found[("cold_start_locked_500_mhz", "cold_start_lock")][2] == "met"
    assert found[("cold_start_locked_800_mhz", "cold_start_lock")] == ("", "= 1", "failed: no figure")


def test_a_model_run_stopped_before_the_cold_start_fails_both_rows():
    run = result("slow_cold", "model", {}, error="signoff sim model exited 1: model: input-buffer duty fit")
    lines = crossings.table([run], {"model.lock_us": [{"name": "cold_start", "max": 8}]})
    found = own_status(lines)
    assert found[("cold_start_locked_500_mhz", "cold_start_lock")][2].startswith("failed")
    assert found[("cold_start_locked_800_mhz", "cold_start_lock")][2].startswith("failed")
    assert found[("lock_us", "cold_start")][2] == "not judged"
