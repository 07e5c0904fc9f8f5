import math

import pytest

from simq import lane_measure as lm


def square(high_share, period=1e-9, cycles=4, edge=50e-12, vdd=1.8, start=0.2e-9):
    """Trapezoid clock whose 50% crossings are exact: rise at start + k*period, fall high_share later."""
    times, values = [0.0], [0.0]
    for k in range(cycles):
        rise = start + k * period
        fall = rise + high_share * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    times.append(start + cycles * period)
    values.append(0.0)
    return times, values


def test_crossings_on_both_edges():
    times = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0, 0, 1.8, 1.8, 0]
    assert lm.crossings(times, values, 0.9, "rise") == [pytest.approx(1.5e-9)]
    assert lm.crossings(times, values, 0.9, "fall") == [pytest.approx(3.5e-9)]
    assert lm.crossings(times, values, 0.45, "rise") == [pytest.approx(1.25e-9)]
    assert lm.crossings(times, values, 0.9, "rise", after=2e-9) == []


def test_bad_edge_name_fails():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1], [0, 1], 0.5, "up")


@pytest.mark.parametrize("share", [0.3, 0.55])
def test_duty_known(share):
    times, values = square(share)
    assert lm.duty_pct(times, values, 0.9) == pytest.approx(100 * share, abs=1e-6)


def test_duty_without_whole_period_fails():
    times, values = square(0.5, cycles=1)
    with pytest.raises(lm.MeasureError, match="rising"):
        lm.duty_pct(times, values, 0.9)


def test_inverting_detected_both_ways():
    times = [0, 1e-9]
    assert lm.is_inverting(times, [0, 0], [1.8, 1.8], 0.9, 0.5e-9)
    assert not lm.is_inverting(times, [0, 0], [0, 0], 0.9, 0.5e-9)


def test_delays_known_and_missing_edge():
    assert lm.delays([1e-9, 2e-9, 3e-9], [1.1e-9, 2.3e-9, 3.2e-9]) == pytest.approx([0.1e-9, 0.3e-9, 0.2e-9])
    with pytest.raises(lm.MeasureError, match="no output edge"):
        lm.delays([1e-9, 2e-9, 3e-9], [1.1e-9, 3.2e-9])


def test_delays_from_waveforms_catch_swapped_edges():
    times_in, values_in = square(0.5)
    times_out, values_out = square(0.48, start=0.25e-9)
    rise = lm.delays(lm.crossings(times_in, values_in, 0.9, "rise"),
                     lm.crossings(times_out, values_out, 0.9, "rise"))
    fall = lm.delays(lm.crossings(times_in, values_in, 0.9, "fall"),
                     lm.crossings(times_out, values_out, 0.9, "fall"))
    assert lm.mean(rise) == pytest.approx(50e-12)
    assert lm.mean(fall) == pytest.approx(30e-12)


@pytest.mark.parametrize("values, expected", [([1, -3, 2], -3), ([-3, 1, 2], -3), ([3, -1], 3), ([-1, 3], 3)])
def test_worst_keeps_sign_in_any_order(values, expected):
    assert lm.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(lm.MeasureError):
        lm.worst([])
    with pytest.raises(lm.MeasureError):
        lm.worst([1.0, math.nan])


def test_skew_sign():
    assert lm.skew_errors([100e-12, 100e-12], [103e-12, 98e-12]) == pytest.approx([3e-12, -2e-12])
    with pytest.raises(lm.MeasureError):
        lm.skew_errors([], [1e-12])


def test_supply_power_known():
    times = [0, 1e-9, 2e-9]
    assert lm.supply_power(times, [-1e-3, -3e-3, -1e-3], 1.8, 0, 2e-9) == pytest.approx(3.6e-3)
    assert lm.supply_power(times, [-1e-3, -3e-3, -1e-3], 1.8, 0, 1e-9) == pytest.approx(3.6e-3)
    assert lm.supply_power(times, [-1e-3, -3e-3, -1e-3], 1.8, 0.5e-9, 1e-9) == pytest.approx(4.5e-3)
    with pytest.raises(lm.MeasureError, match="sign"):
        lm.supply_power(times, [1e-3, 1e-3, 1e-3], 1.8, 0, 2e-9)


@pytest.mark.parametrize("times, values", [
    (None, [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 1, 2], [0, math.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(lm.MeasureError):
        lm.check_waveform(times, values)


def test_timing_errors_pair_nearest_edges_with_sign():
    reference = [1e-9, 2e-9]
    assert lm.timing_errors(reference, [0.5e-9, 1.003e-9, 1.998e-9], 0.1e-9) == pytest.approx([3e-12, -2e-12])
    with pytest.raises(lm.MeasureError, match="no edge within"):
        lm.timing_errors(reference, [1.003e-9], 0.1e-9)
    with pytest.raises(lm.MeasureError):
        lm.timing_errors(reference, [], 0.1e-9)


@pytest.mark.parametrize("values", [[2e-12, -3e-12, 1e-12], [-3e-12, 1e-12, 2e-12]])
def test_peak_to_peak_in_any_order(values):
    assert lm.peak_to_peak(values) == pytest.approx(5e-12)
