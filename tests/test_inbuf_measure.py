import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from simq import inbuf_measure as im  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
EDGE = 40e-12


def square(times, rises, falls, high_first=False):
    """Trapezoid clock sampled at the given times, with its mid-supply crossings where given."""
    edges = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    values = []
    for t in times:
        level = VDD if high_first else 0.0
        for at, target in edges:
            if t <= at - EDGE / 2:
                break
            share = min((t - at) / EDGE + 0.5, 1.0)
            level += (target - level) * share
            if share < 1.0:
                break
        values.append(level)
    return values


def pair(rise_skew, fall_skew, cycles=6, period=PERIOD):
    """i rising at k T + T/4 and falling at k T + 3T/4, ib following with the given skews."""
    i_rise = [k * period + period / 4 for k in range(cycles)]
    i_fall = [k * period + 3 * period / 4 for k in range(cycles)]
    times = [k * 1e-12 for k in range(int(round(cycles * period / 1e-12)) + 1)]
    true = square(times, i_rise, i_fall)
    comp = square(times, [t + fall_skew for t in i_fall], [t + rise_skew for t in i_rise], high_first=True)
    return times, true, comp


def test_known_skews_in_degrees():
    times, true, comp = pair(2e-12, -3e-12)
    found = im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 4)
    assert found["rise_deg"] == pytest.approx(360 * 2e-12 / PERIOD, abs=2e-3)
    assert found["fall_deg"] == pytest.approx(-360 * 3e-12 / PERIOD, abs=2e-3)
    assert found["worst_deg"] == pytest.approx(-0.864, abs=2e-3)
    assert found["rise_spread_deg"] < 1e-3


def test_worst_keeps_sign_in_either_order():
    times, true, comp = pair(-3e-12, 2e-12)
    found = im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 4)
    assert found["worst_deg"] == pytest.approx(-0.864, abs=2e-3)
    times, true, comp = pair(3e-12, -2e-12)
    found = im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 4)
    assert found["worst_deg"] == pytest.approx(0.864, abs=2e-3)
    assert found["fall_deg"] == pytest.approx(-0.576, abs=2e-3)


def test_swapped_outputs_reverse_the_sign():
    times, true, comp = pair(1e-12, 1e-12)
    found = im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 4)
    assert found["worst_deg"] == pytest.approx(0.288, abs=2e-3)
    swapped = im.skew_figures(times, comp, true, VDD, PERIOD, PERIOD, 4)
    assert swapped["worst_deg"] == pytest.approx(-0.288, abs=2e-3)


def test_degrees_scale_with_the_period():
    times, true, comp = pair(2e-12, 2e-12, cycles=4, period=2 * PERIOD)
    found = im.skew_figures(times, true, comp, VDD, 2 * PERIOD, 2 * PERIOD, 2)
    assert found["worst_deg"] == pytest.approx(0.288, abs=2e-3)


def test_missing_ib_edge_fails():
    times, true, _ = pair(0.0, 0.0)
    flat = [VDD] * len(times)
    with pytest.raises(im.MeasureError):
        im.skew_figures(times, true, flat, VDD, PERIOD, PERIOD, 4)


def test_ib_edge_too_far_fails():
    times, true, comp = pair(PERIOD / 3, PERIOD / 3)
    with pytest.raises(im.MeasureError):
        im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 4)


def test_garbled_input_fails():
    times, true, comp = pair(0.0, 0.0)
    comp[100] = math.nan
    with pytest.raises(im.MeasureError):
        im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 4)
    with pytest.raises(im.MeasureError):
        im.skew_figures(times, true, comp[:-5], VDD, PERIOD, PERIOD, 4)


def test_window_past_the_end_fails():
    times, true, comp = pair(0.0, 0.0)
    with pytest.raises(im.MeasureError):
        im.skew_figures(times, true, comp, VDD, PERIOD, PERIOD, 8)


def test_bad_supply_fails():
    times, true, comp = pair(0.0, 0.0)
    with pytest.raises(im.MeasureError):
        im.skew_figures(times, true, comp, 0.0, PERIOD, PERIOD, 4)


def ramp(times, slope, level=0.9):
    return [level + slope * t for t in times]


def test_block_means_of_a_ramp_are_its_midpoints():
    times = [k * 10e-12 for k in range(1001)]
    means = im.block_means(times, ramp(times, 1e6), 1e-9, PERIOD, 2)
    assert len(means) == 3
    for k, mean in enumerate(means):
        middle = 1e-9 + (k + 0.5) * 2 * PERIOD
        assert mean == pytest.approx(0.9 + 1e6 * middle, abs=1e-9)


def test_block_means_refuse_a_start_before_the_samples_and_no_whole_block():
    times = [k * 10e-12 for k in range(200)]
    with pytest.raises(im.MeasureError):
        im.block_means(times, ramp(times, 0.0), -1e-9, PERIOD, 1)
    with pytest.raises(im.MeasureError, match="no whole block"):
        im.block_means(times, ramp(times, 0.0), 0.0, PERIOD, 2)


def test_block_means_refuse_garbled_samples():
    times = [k * 10e-12 for k in range(400)]
    values = ramp(times, 0.0)
    values[50] = float("nan")
    with pytest.raises(im.MeasureError, match="finite"):
        im.block_means(times, values, 0.0, PERIOD, 1)
    with pytest.raises(im.MeasureError):
        im.block_means(times, values[:-1], 0.0, PERIOD, 1)


def test_flat_end_counts_successive_small_changes():
    means = [0.90, 0.95, 0.951, 0.9512, 0.9513]
    assert im.flat_end(means, 0.5e-3, 1) == 3
    assert im.flat_end(means, 0.5e-3, 2) == 4
    assert im.flat_end(means, 0.5e-3, 3) is None
    assert im.flat_end(means, 2e-3, 2) == 3


def test_flat_end_restarts_the_count_after_a_step_in_either_direction():
    for sign in (1, -1):
        means = [0.9, 0.9 + sign * 1e-4, 0.9 + sign * 2e-3, 0.9 + sign * 2.1e-3, 0.9 + sign * 2.2e-3]
        assert im.flat_end(means, 0.5e-3, 2) == 4


def test_flat_end_refuses_garbled_means_and_limits():
    with pytest.raises(im.MeasureError):
        im.flat_end([0.9, float("nan"), 0.9], 1e-3, 1)
    with pytest.raises(im.MeasureError):
        im.flat_end([0.9, 0.9], 0.0, 1)
