import numpy as np
import pytest

from simq import loop_measure
from simq.phase import WaveformError

PERIOD = 1.25e-9
VDD = 1.8
EDGE = 20e-12
STEP = 2e-12
CYCLES = 90
RAMP_CYCLES = 30
START_DEG = 30.0
TAU_CYCLES = 8.0
PHASES = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}


def clock(time, rises, high_share):
    knots_time, knots_value = [0.0], [0.0]
    for rise in rises:
        fall = rise + high_share * PERIOD
        knots_time += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        knots_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots_time, knots_value)


def table(offsets=None, shares=None, vctrl_ramp=True, cycles=CYCLES):
    """Sixteen outputs whose q and qb decay onto their phases, a vctrl ramp that stops, a flat vdcc."""
    offsets = offsets or {}
    shares = shares or {}
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    count = np.arange(1, cycles - 1)
    decay = START_DEG * np.exp(-count / TAU_CYCLES)
    columns = [time]
    for name in loop_measure.NAMES:
        lane, output = name[4], name.split("_")[1]
        degrees = PHASES[output] + offsets.get(name, 0.0)
        if output in ("q", "qb"):
            degrees = degrees + decay
        rises = (count + 0.1 + degrees / 360.0 + 0.001 * int(lane)) * PERIOD
        columns.append(clock(time, rises, shares.get(name, 0.5)))
    ramp = np.clip(time / (RAMP_CYCLES * PERIOD), 0, 1) if vctrl_ramp else time / time[-1]
    columns.append(0.6 + 0.3 * ramp)
    columns.append(np.full_like(time, 0.86))
    columns.append(np.zeros_like(time))
    return np.column_stack(columns)


def figures(rows):
    return loop_measure.loop_figures(rows, PERIOD, VDD)


def test_known_phases_duty_and_settling():
    rows = table({"lane2_q": 3.0, "lane1_ib": -2.0},
                 {"lane1_ib": 0.48, "lane3_q": 0.53})
    found = figures(rows)
    assert found["lock_error_deg"] == pytest.approx(3.0, abs=0.03)
    assert found["lane2_q_deg"] == pytest.approx(93.0, abs=0.03)
    assert found["lane0_ib_deg"] == pytest.approx(180.0, abs=0.03)
    assert found["lane0_qb_deg"] == pytest.approx(270.0, abs=0.03)
    assert found["lane1_ib_deg"] == pytest.approx(178.0, abs=0.03)
    assert found["lane3_i_deg"] == pytest.approx(3 * 0.36, abs=0.01)
    assert found["duty_min_pct"] == pytest.approx(48.0, abs=0.05)
    assert found["duty_max_pct"] == pytest.approx(53.0, abs=0.05)
    assert found["lane0_i_duty_pct"] == pytest.approx(50.0, abs=0.05)
    # the ramp stops at cycle 30, so blocks 4 to 6 are the first three flat ones
    assert found["cycles_to_flat"] == 70
    assert found["cycles_run"] == CYCLES
    assert found["vctrl_final_v"] == pytest.approx(0.9, abs=1e-6)
    assert found["vdcc_final_v"] == pytest.approx(0.86, abs=1e-6)
    assert found["vctrl_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["loop_tau_cycles"] == pytest.approx(TAU_CYCLES, rel=0.03)
    assert found["lock_start_error_deg"] == pytest.approx(START_DEG * np.exp(-2 / TAU_CYCLES),
                                                          abs=0.05)


def test_swapped_edge_reads_half_a_period():
    found = figures(table({"lane1_q": 180.0, "lane1_qb": -180.0}))
    assert found["lock_error_deg"] == pytest.approx(180.0, abs=0.05)


def test_worst_is_found_in_either_order():
    forward = figures(table({"lane0_q": -4.0, "lane3_qb": 2.0}))
    backward = figures(table({"lane0_q": 2.0, "lane3_qb": -4.0}))
    assert forward["lock_error_deg"] == pytest.approx(4.0, abs=0.03)
    assert backward["lock_error_deg"] == pytest.approx(4.0, abs=0.03)
    low_first = figures(table(shares={"lane0_i": 0.47, "lane3_qb": 0.52}))
    high_first = figures(table(shares={"lane0_i": 0.52, "lane3_qb": 0.47}))
    for found in (low_first, high_first):
        assert found["duty_min_pct"] == pytest.approx(47.0, abs=0.05)
        assert found["duty_max_pct"] == pytest.approx(52.0, abs=0.05)


def test_flat_point_needs_both_and_in_a_row():
    moving = [0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06]
    steady = [0.5] * 7
    assert loop_measure.flat_point(steady, steady, 1e-3) == 4
    assert loop_measure.flat_point(moving, steady, 1e-3) is None
    assert loop_measure.flat_point(steady, moving, 1e-3) is None
    broken = [0.5, 0.5, 0.5, 0.51, 0.51, 0.51, 0.51]
    assert loop_measure.flat_point(broken, steady, 1e-3) == 7
    assert loop_measure.flat_point(steady, broken, 1e-3) == 7


def test_block_means_of_a_ramp():
    time = np.linspace(0, 20 * PERIOD, 3001)
    means = loop_measure.block_means(time, time / PERIOD, PERIOD, 10)
    assert means == pytest.approx([5.0, 15.0], rel=1e-6)


def test_decay_constant_of_known_exponential():
    count = np.arange(60)
    error = 30 * np.exp(-count / 12.0) + 0.2
    tau = loop_measure.decay_constant(count * PERIOD, error - 0.2, PERIOD)
    assert tau == pytest.approx(12.0, rel=1e-3)
    with pytest.raises(WaveformError, match="changes sign"):
        loop_measure.decay_constant(count * PERIOD, 30 * np.exp(-count / 12.0) * (-1.0) ** count,
                                    PERIOD)


def test_a_run_that_never_goes_flat_fails():
    with pytest.raises(loop_measure.NotSettled, match="not flat"):
        figures(table(vctrl_ramp=False))


def test_flat_too_late_for_the_window_fails():
    with pytest.raises(loop_measure.NotSettled, match="no 20 cycles"):
        figures(table(cycles=80))


def test_missing_or_garbled_waveform_fails():
    rows = table()
    with pytest.raises(WaveformError, match="columns"):
        figures(rows[:, :-1])
    with pytest.raises(WaveformError, match="not numeric"):
        figures([["0.0"] * 20, ["x"] * 20])
    garbled = rows.copy()
    garbled[500, 3] = np.nan
    with pytest.raises(WaveformError, match="not a number"):
        figures(garbled)
    backwards = rows.copy()
    backwards[[100, 101], 0] = backwards[[101, 100], 0]
    with pytest.raises(WaveformError, match="backwards"):
        figures(backwards)
    silent = rows.copy()
    silent[:, 6] = 0.0
    with pytest.raises(WaveformError):
        figures(silent)


def test_repeated_time_point_of_a_resume_is_dropped():
    rows = table()
    repeated = np.insert(rows, 2000, rows[2000], axis=0)
    assert figures(repeated)["lock_error_deg"] == pytest.approx(figures(rows)["lock_error_deg"])


def response(tau, cycles=200, start=30.0, offset=0.0):
    count = np.arange(cycles, dtype=float)
    return count * PERIOD, start * np.exp(-count / tau) + offset


def agreement(tran, model):
    return loop_measure.step_agreement(*tran, *model, PERIOD, 180 * PERIOD)


def test_identical_responses_agree_whatever_their_offsets():
    found = agreement(response(8.0, offset=1.5), response(8.0, offset=-0.7))
    assert found["step_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert found["transistor_tau_cycles"] == pytest.approx(8.0, rel=1e-3)


def test_slow_model_reads_its_time_constant():
    found = agreement(response(8.0), response(16.0))
    assert found["step_tau_pct"] == pytest.approx(100.0, rel=0.01)
    assert found["step_error_pct"] == pytest.approx(100.0, rel=0.01)
    found = agreement(response(16.0), response(8.0))
    assert found["step_tau_pct"] == pytest.approx(50.0, rel=0.01)


def test_larger_of_the_two_measures_is_taken_in_either_order():
    # a model that starts with the wrong size decays alike but misses by a third of the step
    wrong_size = agreement(response(8.0), response(8.0, start=20.0))
    assert wrong_size["step_tau_pct"] == pytest.approx(0.0, abs=0.05)
    assert wrong_size["step_error_pct"] == pytest.approx(100 / 3, rel=0.01)
    slower = agreement(response(8.0), response(10.0))
    assert slower["step_error_pct"] == pytest.approx(25.0, rel=0.01)
    assert slower["step_trajectory_pct"] < slower["step_tau_pct"]


def test_missing_or_short_model_response_fails():
    tran = response(8.0)
    with pytest.raises(WaveformError):
        agreement(tran, (np.array([]), np.array([])))
    with pytest.raises(WaveformError, match="spans"):
        agreement(tran, response(8.0, cycles=100))
    time, error = response(8.0)
    error[5] = np.nan
    with pytest.raises(WaveformError, match="not a number"):
        agreement(tran, (time, error))


def test_loop_deck_sets_its_parameters_and_models():
    from simq import core_deck

    deck = core_deck.loop_deck("ss", 500e6, 5, 0.7, 0.86, "simq loop test", trim=-3)
    lines = deck.splitlines()
    assert lines[0] == "simq loop test"
    assert ".param fin=5e+08 band=5 trim=-3 vctrl_start=0.7000 vdcc_start=0.8600 duty_in=0.45" in lines
    assert not any(line.startswith(".lib ") for line in lines)
    assert any(line.startswith(".include") and line.endswith("spice/simq_core.spice") for line in lines)
    assert ".param vdd=1.71" in lines
    power = core_deck.core_deck("tt", 1.8, 800e6, 1, 0.93, 40, "simq power test")
    assert ".param block_cycles=20 flat_blocks=0 flat_mv=1 hold_cycles=20 cap_cycles=40" in power
    with pytest.raises(ValueError, match="trim"):
        core_deck.loop_deck("tt", 800e6, 1, 0.7, 0.86, trim=8)
    with pytest.raises(ValueError, match="band"):
        core_deck.loop_deck("tt", 800e6, 9, 0.7, 0.86)


def slow_table(values, drift=None, cycles=80, period=PERIOD):
    """loop_slow.wave with every node at its value at whole periods and a ripple between them."""
    drift = drift or {}
    time = np.arange(0, cycles * period + STEP / 2, STEP)
    ripple = 0.05 * np.sin(2 * np.pi * time / period)
    columns = [time]
    for name in loop_measure.SLOW:
        columns.append(values[name] + ripple + drift.get(name, 0.0) * time / period)
    return np.column_stack(columns)


SLOW_VALUES = {name: 0.5 + 0.05 * k for k, name in enumerate(loop_measure.SLOW)}


def test_settled_values_are_read_at_whole_periods():
    values, drifts = loop_measure.settled_values(slow_table(SLOW_VALUES), PERIOD, 0.3e-3)
    assert values == pytest.approx(SLOW_VALUES, abs=1e-6)
    assert max(drifts.values()) < 1e-6


@pytest.mark.parametrize("name", ["dump_start", "xnor_start"])
def test_a_slow_node_still_moving_is_named(name):
    # 0.05 mV a cycle is 0.5 mV a block of 10
    with pytest.raises(loop_measure.NotSettled, match=name):
        loop_measure.settled_values(slow_table(SLOW_VALUES, {name: 0.05e-3}), PERIOD, 0.3e-3)
    values, _ = loop_measure.settled_values(slow_table(SLOW_VALUES, {name: 0.02e-3}), PERIOD, 0.3e-3)
    assert values[name] == pytest.approx(SLOW_VALUES[name] + 0.02e-3 * 70, abs=1e-5)


def test_a_short_or_garbled_slow_waveform_fails():
    with pytest.raises(loop_measure.NotSettled, match="blocks"):
        loop_measure.settled_values(slow_table(SLOW_VALUES, cycles=50), PERIOD, 0.3e-3)
    rows = slow_table(SLOW_VALUES)
    with pytest.raises(WaveformError, match="columns"):
        loop_measure.settled_values(rows[:, :-1], PERIOD, 0.3e-3)
    rows[10, 3] = np.nan
    with pytest.raises(WaveformError, match="not a number"):
        loop_measure.settled_values(rows, PERIOD, 0.3e-3)


def test_loop_deck_starts_the_slow_nodes_and_takes_the_line(tmp_path, monkeypatch):
    from simq import core_deck

    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    line = tmp_path / "line.spice"
    line.write_text(".subckt simq_delay_line pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss\n.ends\n")
    deck = core_deck.loop_deck("ff", 500e6, 7, 1.0751, 0.99, starts={"dump_start": 0.76, "xor_start": 0.31},
                               line=line)
    lines = deck.splitlines()
    assert ".param dump_start=0.7600 dummy_start=0.9900" in lines
    assert ".ic v(xcore.xsense.fxr)=0.3100" in lines
    assert f".include {line}" in lines
    assert not any(l.endswith("spice/simq_delay_line.spice") for l in lines)
    plain = core_deck.loop_deck("ff", 500e6, 7, 1.0751, 0.99).splitlines()
    assert ".param dump_start=1.0751 dummy_start=0.9900" in plain
    assert not any("xsense" in l for l in plain if l.startswith(".ic"))
    assert any(l.endswith("spice/simq_delay_line.spice") for l in plain)
    with pytest.raises(ValueError, match="no slow node"):
        core_deck.loop_deck("ff", 500e6, 7, 1.0751, 0.99, starts={"vpc_start": 0.5})
    with pytest.raises(FileNotFoundError, match="missing"):
        core_deck.loop_deck("ff", 500e6, 7, 1.0751, 0.99, line=tmp_path / "none.spice")


def test_under_signoff_its_netlist_holds_the_line(tmp_path, monkeypatch):
    from simq import core_deck

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert core_deck.line_netlist() == netlist
    assert core_deck.bench_line() is None
    assert core_deck.model_lines("tt") == f".include {header}\n.include {netlist}\n"
    with pytest.raises(ValueError, match="signoff's netlist"):
        core_deck.model_lines("tt", tmp_path / "other.spice")


def test_a_node_without_a_limit_is_read_but_not_judged():
    limits = {name: 0.3e-3 for name in loop_measure.SLOW}
    limits["latch_start"] = None
    rows = slow_table(SLOW_VALUES, {"latch_start": 1e-3})
    values, drifts = loop_measure.settled_values(rows, PERIOD, limits)
    assert drifts["latch_start"] == pytest.approx(10e-3, rel=0.01)
    with pytest.raises(loop_measure.NotSettled, match="latch_start"):
        loop_measure.settled_values(rows, PERIOD, 0.3e-3)
    with pytest.raises(ValueError, match="exactly"):
        loop_measure.settled_values(rows, PERIOD, {"vctrl": 0.3e-3})


def test_hold_start_is_the_last_hold_cycles_after_the_flat_point():
    stop = 100 * PERIOD
    assert loop_measure.hold_start(60, 20, stop, PERIOD) == pytest.approx(80 * PERIOD, rel=1e-12)
    assert loop_measure.hold_start(80, 20, stop, PERIOD) == pytest.approx(80 * PERIOD, rel=1e-12)
    # flat too late for a whole hold window before the end
    with pytest.raises(loop_measure.NotSettled, match="flat only at 81 cycles"):
        loop_measure.hold_start(81, 20, stop, PERIOD)
