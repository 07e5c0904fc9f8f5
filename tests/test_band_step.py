import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import band_step  # noqa: E402
from simq import band_step_measure as measure  # noqa: E402
from simq import core_deck, spice  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.71
EDGE = 20e-12
STEP = 25e-12
CASES = ROOT / "tests" / "cases" / "band_step"


def clock(time, rises, high_share=0.5, period=PERIOD):
    knots_time, knots_value = [0.0], [0.0]
    for rise in rises:
        fall = rise + high_share * period
        knots_time += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        knots_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots_time, knots_value)


def table(cycles=176, q_every=1, pattern=(1, 0), tau_cycles=2.0, xor_ramp=0.0):
    """A band step run: i and ib every cycle, q and qb every q_every cycles, dec by clk8 cycle, slow nodes settling."""
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    count = np.arange(cycles)
    i = clock(time, (count + 0.1) * PERIOD)
    ib = clock(time, (count + 0.6) * PERIOD)
    kept = count[count % q_every == 0] if q_every else count[:0]
    q = clock(time, (kept + 0.35) * PERIOD) if q_every else np.zeros_like(time)
    qb = clock(time, (kept + 0.85) * PERIOD) if q_every else np.full_like(time, VDD)
    eights = np.arange(0, cycles, 8)
    clk8 = clock(time, (eights + 0.1) * PERIOD, period=8 * PERIOD)
    # the comparator's output moves 1 ns after clk8 rises and holds until the next rise
    dec = np.zeros_like(time)
    for k, rise in enumerate((eights + 0.1) * PERIOD):
        dec[time >= rise + 1e-9] = VDD * pattern[k % len(pattern)]
    settle = np.exp(-time / (tau_cycles * PERIOD))
    vctrl = 0.89 + 0.015 * settle
    vdcc = np.full_like(time, 0.80)
    xor = 0.3 + 0.5 * settle + xor_ramp * time / PERIOD
    xnor = 1.2 - 0.5 * settle
    return np.column_stack([time, i, ib, q, qb, clk8, dec, vctrl, vdcc, xor, xor, xnor, xnor])


def waves(rows):
    return measure.columns(rows)


def figures(rows, hold_clk8=16):
    return measure.band_step_figures(rows, PERIOD, VDD, 8, 1.0, 3, hold_clk8)


# edge counting

def test_q_with_one_edge_per_i_edge_reads_one():
    wave = waves(table())
    ratio, count = measure.edges_per_edge(wave["time"], wave["i"], wave["q"], VDD / 2, 40 * PERIOD, 168 * PERIOD)
    assert ratio == 1.0
    assert count == 128


def test_static_q_reads_zero():
    wave = waves(table(q_every=0))
    assert measure.edges_per_edge(wave["time"], wave["i"], wave["q"], VDD / 2, 40 * PERIOD, 168 * PERIOD)[0] == 0.0
    assert measure.edges_per_edge(wave["time"], wave["ib"], wave["qb"], VDD / 2, 40 * PERIOD,
                                  168 * PERIOD)[0] == 0.0


def test_q_every_second_cycle_reads_half():
    wave = waves(table(q_every=2))
    ratio, _ = measure.edges_per_edge(wave["time"], wave["i"], wave["q"], VDD / 2, 40 * PERIOD, 168 * PERIOD)
    assert ratio == pytest.approx(0.5, abs=1 / 127)
    assert ratio != pytest.approx(1.0, abs=0.1)


def test_q_twice_a_cycle_reads_two():
    wave = waves(table())
    twice = clock(wave["time"], (np.arange(168) + 0.35) * PERIOD, 0.25)
    twice = np.maximum(twice, clock(wave["time"], (np.arange(168) + 0.85) * PERIOD, 0.25))
    ratio, _ = measure.edges_per_edge(wave["time"], wave["i"], twice, VDD / 2, 40 * PERIOD, 168 * PERIOD)
    assert ratio == 2.0


def test_a_lagging_q_is_not_cut_at_the_window_ends():
    wave = waves(table())
    for start in (40.0, 40.3, 40.5, 40.9):
        ratio, _ = measure.edges_per_edge(wave["time"], wave["i"], wave["q"], VDD / 2, start * PERIOD,
                                          (start + 64) * PERIOD)
        assert ratio == 1.0


def test_a_window_without_two_reference_edges_fails():
    wave = waves(table())
    with pytest.raises(measure.WaveformError):
        measure.edges_per_edge(wave["time"], wave["i"], wave["q"], VDD / 2, 40 * PERIOD, 40.5 * PERIOD)
    with pytest.raises(measure.WaveformError):
        measure.edges_per_edge(wave["time"], wave["i"], wave["q"], VDD / 2, 50 * PERIOD, 40 * PERIOD)


# decisions

def test_decisions_read_a_known_pattern():
    pattern = (1, 1, 0, 1, 0, 0, 0, 1)
    wave = waves(table(pattern=pattern))
    read = measure.decisions(wave["time"], wave["clk8"], wave["dec"], VDD, 40 * PERIOD, 168 * PERIOD)
    # clk8 rises at 40.1, 48.1, ... 160.1 cycles, so the first whole cycle is clk8 cycle 5
    expected = [bool(pattern[k % 8]) for k in range(5, 20)]
    assert list(read) == expected
    assert np.mean(read) == pytest.approx(8 / 15)


def test_all_ones_and_all_zeros():
    for value in (0, 1):
        wave = waves(table(pattern=(value,)))
        read = measure.decisions(wave["time"], wave["clk8"], wave["dec"], VDD, 0, 176 * PERIOD)
        assert len(read) == 21 and all(read == bool(value))


def test_a_dec_between_levels_fails():
    rows = table(pattern=(1,))
    rows[:, 6] = np.where(rows[:, 0] > 100 * PERIOD, VDD / 2, rows[:, 6])
    wave = waves(rows)
    with pytest.raises(measure.WaveformError, match="no logic level"):
        measure.decisions(wave["time"], wave["clk8"], wave["dec"], VDD, 40 * PERIOD, 168 * PERIOD)


# flatness

def test_largest_step_is_found_in_either_order():
    quiet, busy = [0.5, 0.5005, 0.5008], [0.9, 0.905, 0.903]
    assert measure.largest_step({"xor": quiet, "xnor": busy}) == ("xnor", pytest.approx(0.005))
    assert measure.largest_step({"xnor": busy, "xor": quiet}) == ("xnor", pytest.approx(0.005))
    assert measure.largest_step({"xor": busy, "xnor": quiet}, start=1) == ("xor", pytest.approx(0.002))


def test_flat_point_waits_for_every_node_in_either_order():
    settling = [0.0, 0.01, 0.015, 0.0155, 0.0157, 0.0158, 0.0158]
    flat = [0.4] * 7
    moving = [0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06]
    assert measure.flat_point({"vctrl": flat, "xor": settling}, 1e-3, 3) == 6
    assert measure.flat_point({"xor": settling, "vctrl": flat}, 1e-3, 3) == 6
    assert measure.flat_point({"vctrl": moving, "xor": flat}, 1e-3, 3) is None
    assert measure.flat_point({"xor": flat, "vctrl": moving}, 1e-3, 3) is None
    with pytest.raises(measure.WaveformError):
        measure.flat_point({"vctrl": flat, "xor": settling[:5]}, 1e-3, 3)


def test_flat_point_takes_a_limit_for_each_node():
    wandering = [0.64, 0.642, 0.640, 0.6425, 0.6405, 0.642]
    flat = [0.9] * 6
    assert measure.flat_point({"vctrl": flat, "xor": wandering}, 1e-3, 3) is None
    assert measure.flat_point({"vctrl": flat, "xor": wandering}, {"vctrl": 1e-3, "xor": 3e-3}, 3) == 4
    assert measure.flat_point({"vctrl": wandering, "xor": flat}, {"vctrl": 1e-3, "xor": 3e-3}, 3) is None
    with pytest.raises(ValueError):
        measure.flat_point({"vctrl": flat, "xor": wandering}, {"vctrl": 1e-3}, 3)


def test_time_average_weighs_unequal_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    value = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert measure.time_average(time, value, 0.0, 3.0) == pytest.approx((3.0 + 0.2) / 3.0)
    with pytest.raises(measure.WaveformError):
        measure.time_average(time, value, 0.0, 4.0)


# figures of a whole run

def test_figures_of_a_settled_run():
    found = figures(table(pattern=(1, 1, 1, 0)))
    assert found["q_edges_per_i"] == 1.0 and found["qb_edges_per_ib"] == 1.0
    assert found["i_edges"] == 128 and found["decisions"] == 15
    assert found["decision_share"] == pytest.approx(11 / 15)
    assert found["cycles_to_flat"] == 48 and found["cycles_run"] == 176
    assert found["vctrl_final_v"] == pytest.approx(0.89, abs=1e-4)
    assert found["xor_less_xnor_mv"] == pytest.approx(-900, abs=0.1)
    assert found["q_after_i_deg"] == pytest.approx(90.0, abs=0.01)


def test_figures_of_a_static_q():
    found = figures(table(q_every=0, pattern=(0,)))
    assert found["q_edges_per_i"] == 0.0 and found["qb_edges_per_ib"] == 0.0
    assert found["decision_share"] == 0.0
    assert "q_after_i_deg" not in found


def test_q_every_second_cycle_is_caught_in_the_figures():
    found = figures(table(q_every=2))
    assert found["q_edges_per_i"] < 0.6 and found["qb_edges_per_ib"] < 0.6
    assert "q_after_i_deg" not in found


def test_lag_of_a_late_q():
    wave = waves(table())
    late = clock(wave["time"], (np.arange(176) + 0.1 + 126 / 360) * PERIOD)
    lag = measure.mean_lag_deg(wave["time"], wave["i"], late, VDD / 2, 48 * PERIOD, 176 * PERIOD, PERIOD)
    assert lag == pytest.approx(126.0, abs=0.01)


def test_a_run_that_is_not_flat_fails():
    with pytest.raises(measure.NotSettled, match="xor"):
        figures(table(xor_ramp=2e-3))


def test_the_xor_filters_may_wander_within_their_own_limit():
    rows = table()
    wander = 1e-3 * np.sign(np.sin(2 * np.pi * rows[:, 0] / (16 * PERIOD)))
    rows[:, 9:13] += wander[:, None]
    with pytest.raises(measure.NotSettled):
        figures(rows)
    found = measure.band_step_figures(rows, PERIOD, VDD, 8, 1.0, 3, 16, filter_mv=3.0)
    assert found["cycles_to_flat"] == 48 and found["drift_mv"] == pytest.approx(2.0, abs=0.3)
    rows[:, 7] += wander
    with pytest.raises(measure.NotSettled, match="vctrl"):
        measure.band_step_figures(rows, PERIOD, VDD, 8, 1.0, 3, 16, filter_mv=3.0)


def test_a_run_flat_too_late_for_the_held_window_fails():
    with pytest.raises(measure.NotSettled, match="held window|no 128 cycles"):
        figures(table(tau_cycles=12.0))


def test_a_waveform_of_the_wrong_shape_fails():
    rows = table()
    with pytest.raises(measure.WaveformError, match="columns"):
        figures(rows[:, :-1])
    rows[5, 3] = np.nan
    with pytest.raises(measure.WaveformError, match="not a number"):
        figures(rows)
    with pytest.raises(measure.WaveformError):
        figures(rows[:1])


def test_missing_and_garbled_waveform_files_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "band_step.wave")
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.read_wrdata(CASES / "garbled.wave")
    with pytest.raises(spice.SimulationError, match="unequal"):
        spice.read_wrdata(CASES / "ragged.wave")
    with pytest.raises(measure.WaveformError, match="columns"):
        measure.columns(spice.read_wrdata(CASES / "short.wave"))


# the bench script on a written waveform in place of ngspice

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench by hand at slow_cold, band 4, with ngspice replaced by a writer of a given run."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_FIN", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    extraction = tmp_path / "simq_delay_line.spice"
    extraction.write_text("* simq_delay_line, extracted by Magic\n")
    monkeypatch.setattr(core_deck, "LINE_EXTRACTED", extraction)
    settled = tmp_path / "loop_settled.json"
    settled.write_text(json.dumps({"settled": {"ss_800": {"values": {"vdcc": 0.8123, "dummy_start": 0.8101}}}}))
    monkeypatch.setattr(core_deck, "SETTLED", settled)
    run = {"rows": table(), "settled": 1, "cycles": 176, "decks": []}

    def fake(deck, folder, name="bench", timeout=1800, allow=()):
        run["decks"].append(deck)
        Path(folder).mkdir(parents=True, exist_ok=True)
        if run["rows"] is not None:
            text = "\n".join(" ".join(f"{x:.12e}" for x in row) for row in run["rows"])
            (Path(folder) / "band_step.wave").write_text(text)
        return {"band_step_settled": run["settled"], "band_step_flat_cycles": 48,
                "band_step_cycles_run": run["cycles"]}, ""

    monkeypatch.setattr(spice, "run", fake)
    run["argv"] = ["--corner", "ss", "--vdd", "1.71", "--temp", "-40", "--fin", "800e6", "--band", "4",
                   "--out", str(tmp_path / "run")]
    return run


def test_the_bench_prints_its_figures_and_holds_the_band_step(bench, capsys):
    assert band_step.command_line(bench["argv"]) == 0
    out = capsys.readouterr().out
    assert "q_edges_per_i = 1\n" in out and "decision_share = 0.533333" in out and "cycles_to_flat = 40" in out
    deck = bench["decks"][0]
    assert ".temp -40" in deck and ".param vdd=1.71" in deck and "parameters_fet_ss" in deck
    assert "res_high__cap_high" in deck and str(core_deck.LINE_EXTRACTED) in deck
    assert "band=4 trim=0" in deck and "vdcc_start=0.8123 dummy_start=0.8101" in deck
    assert "flat_mv=1 filter_mv=3 hold_clk8=16" in deck
    for source in ("vpreset preset 0 {vdd}", "vsel0 sel0 0 {vdd}", "vsel2 sel2 0 {vdd}", "vsel1 sel1 0 0",
                   "vdcc_en dcc_en 0 {vdd}", "vswap swap 0 0"):
        assert source in deck


@pytest.mark.parametrize("change, message", [
    ({"rows": None}, "missing"),
    ({"settled": -1}, "not flat"),
    ({"cycles": 300}, "ends at 176 cycles"),
    ({"rows": table(xor_ramp=2e-3)}, "not flat"),
])
def test_the_bench_fails_without_a_settled_readable_run(bench, capsys, change, message):
    bench.update(change)
    assert band_step.command_line(bench["argv"]) == 1
    out, err = capsys.readouterr()
    assert message in err
    assert "q_edges_per_i" not in out and "decision_share" not in out


def test_the_bench_fails_on_a_garbled_waveform(bench, capsys):
    bench["rows"] = np.array([[0.0] * 13, [1e-9] * 12 + [float("inf")]])
    assert band_step.command_line(bench["argv"]) == 1
    assert "band step bench failed" in capsys.readouterr().err


def test_signoffs_header_excludes_the_conditions_on_the_command_line(bench, tmp_path, monkeypatch, capsys):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ss\n.temp -40\n.param vdd=1.71\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert band_step.command_line(bench["argv"]) == 1
    assert "can't be given" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert band_step.command_line(["--band", "4", "--out", str(tmp_path / "signoff")]) == 0
    assert f".include {header}" in bench["decks"][-1] and "parameters_fet" not in bench["decks"][-1]


def test_a_corner_without_settled_values_needs_a_vdcc_start(bench, tmp_path, monkeypatch, capsys):
    settled = tmp_path / "empty_settled.json"
    settled.write_text(json.dumps({"settled": {"tt_800": {"values": {"vdcc": 0.86, "dummy_start": 0.86}}}}))
    monkeypatch.setattr(core_deck, "SETTLED", settled)
    assert band_step.command_line(bench["argv"]) == 1
    assert "give --vdcc" in capsys.readouterr().err
    assert band_step.command_line(bench["argv"] + ["--vdcc", "0.79"]) == 0
    assert "vdcc_start=0.7900 dummy_start=0.7900" in bench["decks"][-1]


def test_deck_refuses_a_band_outside_the_bank_and_a_cap_below_the_held_window():
    with pytest.raises(ValueError):
        band_step.deck("ss", 800e6, 8, 0.8, 0.8, core_deck.LINE_SCHEMATIC)
    with pytest.raises(ValueError):
        band_step.deck("ss", 800e6, 4, 0.8, 0.8, core_deck.LINE_SCHEMATIC, cap_cycles=150)
