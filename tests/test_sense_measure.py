import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from simq import sense_measure as sm  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9


def clock_and_decision(pattern, period=10e-9, delay=0.8e-9, start=1e-9):
    # clk8 rising at start and every period after, dec settling delay after each rising edge
    time = np.arange(0, (len(pattern) + 1) * period + start, 50e-12)
    phase = ((time - start) % period) / period
    clock = np.where((time >= start) & (phase < 0.5), VDD, 0.0)
    dec = np.zeros_like(time)
    for k, bit in enumerate(pattern):
        dec[time >= start + k * period + delay] = bit * VDD
    return time, clock, dec


def square(time, rises, width, edge=20e-12):
    """Trapezoid pulses of the given width (at half swing) starting at each rise."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        value += VDD * (up - down)
    return value


def quadrature(delay, count=12, ib_skew=0.0, qb_skew=0.0):
    time = np.arange(0, (count + 1) * PERIOD, 1e-12)
    rises = np.arange(count) * PERIOD + 0.1e-9
    waves = {"i": square(time, rises, PERIOD / 2), "ib": square(time, rises + PERIOD / 2 + ib_skew, PERIOD / 2),
             "q": square(time, rises + delay, PERIOD / 2),
             "qb": square(time, rises + delay + PERIOD / 2 + qb_skew, PERIOD / 2)}
    return time, waves


def test_decisions_follow_pattern():
    pattern = [0, 1, 1, 0, 1, 0, 0, 1]
    time, clock, dec = clock_and_decision(pattern)
    edges, decided = sm.decisions(time, clock, dec, VDD)
    assert list(decided) == pattern
    assert np.allclose(np.diff(edges), 10e-9, rtol=1e-3)


def test_decisions_reject_mid_level_and_missing():
    time, clock, dec = clock_and_decision([0, 1, 0, 1])
    with pytest.raises(sm.MeasureError, match="no logic level"):
        sm.decisions(time, clock, dec * 0.5, VDD)
    with pytest.raises(sm.MeasureError, match="missing"):
        sm.decisions(time, clock, None, VDD)
    with pytest.raises(sm.MeasureError, match="clock edges"):
        sm.decisions(time, np.zeros_like(time), dec, VDD)


def test_threshold_known_answer_in_both_orders():
    phase = np.linspace(86, 94, 81)
    decided = (phase > 90.32).astype(int)
    up, wrong = sm.threshold(phase, decided)
    down, _ = sm.threshold(phase[::-1], decided[::-1])
    assert up == pytest.approx(90.35, abs=0.051)
    assert down == up
    assert wrong == 0


def test_threshold_rejects_inverted_or_flat_decisions():
    phase = np.linspace(86, 94, 81)
    with pytest.raises(sm.MeasureError, match="do not rise"):
        sm.threshold(phase, (phase < 90).astype(int))
    with pytest.raises(sm.MeasureError, match="never flips"):
        sm.threshold(phase, np.ones_like(phase, dtype=int))
    with pytest.raises(sm.MeasureError, match="other than 0 and 1"):
        sm.threshold(phase, np.full(len(phase), 2))


def test_two_way_threshold_removes_lag_in_both_orders():
    phase = np.linspace(86, 94, 161)
    rising = (phase, (phase > 90.6).astype(int))
    falling = (phase[::-1], (phase[::-1] > 89.8).astype(int))
    mean, half = sm.two_way_threshold(rising, falling)
    assert mean == pytest.approx(90.2, abs=0.03)
    assert half == pytest.approx(0.4, abs=0.03)
    mean_swapped, half_swapped = sm.two_way_threshold(falling, rising)
    assert mean_swapped == pytest.approx(mean)
    assert half_swapped == pytest.approx(-half)


def test_period_mean_of_a_known_duty():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    value = square(time, np.arange(10) * PERIOD, 0.3 * PERIOD)
    assert sm.period_mean(time, value, PERIOD, 4, PERIOD) == pytest.approx(0.3 * VDD, rel=2e-3)
    with pytest.raises(sm.MeasureError, match="outside the run"):
        sm.period_mean(time, value, PERIOD, 20, PERIOD)


def test_crossing_known_answer_both_orders_and_garbled():
    root, slope = sm.crossing([88.0, 92.0], [-0.02, 0.024])
    assert root == pytest.approx(89.818, abs=1e-3)
    assert slope == pytest.approx(0.011)
    assert sm.crossing([92.0, 88.0], [0.024, -0.02])[0] == pytest.approx(root)
    with pytest.raises(sm.MeasureError, match="same x"):
        sm.crossing([90.0, 90.0], [0.0, 1.0])
    with pytest.raises(sm.MeasureError, match="does not move"):
        sm.crossing([88.0, 92.0], [0.01, 0.01])
    with pytest.raises(sm.MeasureError, match="not a number"):
        sm.crossing([88.0, np.nan], [0.0, 1.0])


def test_interval_phase_reads_the_mean_of_both_intervals():
    time, waves = quadrature(PERIOD / 4 + 5e-12, qb_skew=4e-12)
    starts, phases = sm.interval_phase(time, waves, VDD, PERIOD)
    # q 5 ps late on both intervals and qb 4 ps later still: mean 7 ps over 90 degrees
    assert np.allclose(phases, 90 + 7e-12 / PERIOD * 360, atol=0.01)
    assert len(starts) >= 10
    waves.pop("qb")
    with pytest.raises(sm.MeasureError, match="no waveform for qb"):
        sm.interval_phase(time, waves, VDD, PERIOD)


def test_interval_phase_rejects_a_stalled_input():
    time, waves = quadrature(PERIOD / 4)
    waves["ib"] = np.zeros_like(time)
    with pytest.raises(sm.MeasureError, match="rising edges on ib"):
        sm.interval_phase(time, waves, VDD, PERIOD)


def test_ideal_duty_of_latch_and_xor():
    delays = np.array([0.1, 0.3, 0.6, 0.9]) * PERIOD
    assert np.allclose(sm.ideal_duty(delays, PERIOD, "latch"), [0.2, 0.6, 0.2, 0.8])
    assert np.allclose(sm.ideal_duty(delays, PERIOD, "xor"), [0.2, 0.6, 0.8, 0.2])
    with pytest.raises(sm.MeasureError, match="unknown reading"):
        sm.ideal_duty(delays, PERIOD, "nokit")


def test_predicted_shift_signs():
    assert sm.predicted_shift("i", 4e-12) == pytest.approx(2e-12)
    assert sm.predicted_shift("ib", 4e-12) == pytest.approx(2e-12)
    assert sm.predicted_shift("q", 4e-12) == pytest.approx(-2e-12)
    assert sm.predicted_shift("qb", -4e-12) == pytest.approx(2e-12)
    with pytest.raises(sm.MeasureError, match="unknown input"):
        sm.predicted_shift("d180", 1e-12)


def latch_waves(width_set=150e-12, width_reset=120e-12, flip=60e-12, count=6):
    time = np.arange(0, (count + 1) * PERIOD, 1e-12)
    sets = np.arange(count) * PERIOD + 0.1e-9
    resets = sets + PERIOD / 4
    high = np.ones_like(time) * VDD
    waves = {"pa": high - square(time, sets, width_set), "pb": high - square(time, sets + PERIOD / 2, width_set),
             "pc": high - square(time, resets, width_reset),
             "pd": high - square(time, resets + PERIOD / 2, width_reset)}
    lq_rises = np.sort(np.concatenate((sets, sets + PERIOD / 2)))
    waves["lq"] = square(time, lq_rises, PERIOD / 4 + flip)
    waves["lqb"] = VDD - square(time, lq_rises + flip, PERIOD / 4 - flip)
    return time, waves


def test_latch_timing_known_answer_in_both_orders():
    time, waves = latch_waves()
    found = sm.latch_timing(time, waves, VDD)
    assert found["width_min"] == pytest.approx(120e-12, abs=2e-12)
    assert found["width_max"] == pytest.approx(150e-12, abs=2e-12)
    # a reset flips once lq falls, flip after the reset pulse starts
    assert found["margin_min"] == pytest.approx(60e-12, abs=3e-12)
    assert found["gap_min"] == pytest.approx(PERIOD / 4 - 150e-12, abs=2e-12)
    time, waves = latch_waves(width_set=120e-12, width_reset=150e-12)
    swapped = sm.latch_timing(time, waves, VDD)
    assert swapped["width_min"] == pytest.approx(found["width_min"], abs=2e-12)
    # the wider pulse sets the gap whichever kind it is
    assert swapped["gap_min"] == pytest.approx(found["gap_min"], abs=2e-12)


def test_latch_timing_rejects_a_missing_flip_or_trace():
    time, waves = latch_waves()
    waves["lqb"] = np.full_like(time, VDD)
    with pytest.raises(sm.MeasureError, match="does not flip"):
        sm.latch_timing(time, waves, VDD)
    time, waves = latch_waves()
    waves.pop("pc")
    with pytest.raises(sm.MeasureError, match="no waveform for pc"):
        sm.latch_timing(time, waves, VDD)


def test_edges_per_period_and_settling():
    reference = np.arange(5) * PERIOD
    edges = np.array([0.1, 0.6, 1.1, 1.6, 1.8, 2.1, 3.1, 3.6]) * PERIOD
    assert list(sm.edges_per_period(reference, edges)) == [2, 3, 1, 2]
    with pytest.raises(sm.MeasureError, match="out of order"):
        sm.edges_per_period(reference[::-1], edges)
    assert sm.settled_after([1, 1, 1, 1, 0, 0], 2, 0) == 2
    assert sm.settled_after([0, 0, 0], 1, 0) == 0
    with pytest.raises(sm.MeasureError, match="last decision"):
        sm.settled_after([1, 0, 1], 1, 0)


def test_average_power_known_answer_and_sign():
    time = np.linspace(0, 20e-9, 2001)
    current = 100e-6 + 50e-6 * np.sin(2 * np.pi * 1e9 * time)
    assert sm.average_power(time, current, VDD, 0, 20e-9) == pytest.approx(180e-6, rel=1e-3)
    with pytest.raises(sm.MeasureError, match="does not flow into"):
        sm.average_power(time, -current, VDD, 0, 20e-9)
    with pytest.raises(sm.MeasureError, match="ends before"):
        sm.average_power(time, current, VDD, 10e-9, 5e-9)


def test_falling_edges_of_pulses():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    value = VDD - square(time, np.array([0.2, 1.2, 2.2]) * PERIOD, 100e-12)
    falls = sm.falling_edges(time, value, VDD / 2)
    assert np.allclose(falls, np.array([0.2, 1.2, 2.2]) * PERIOD, atol=1e-12)
    with pytest.raises(sm.MeasureError, match="missing"):
        sm.falling_edges(time, None, VDD / 2)
