import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from simq import line_measure as measure  # noqa: E402

PERIOD = 1e-9
EDGE = 50e-12
STEP = 5e-12


def square(delay_rise, delay_fall, cycles=3, high=1.8):
    """Trapezoid clock whose rising edges lag k*T by delay_rise and falling edges lag (k+1/2)*T by delay_fall."""
    edges = []
    for k in range(cycles + 1):
        edges.append((k * PERIOD + delay_rise, 1))
        edges.append(((k + 0.5) * PERIOD + delay_fall, 0))
    time = [k * STEP for k in range(int(cycles * PERIOD / STEP) + 1)]
    value = []
    for t in time:
        level = 0.0
        for start, direction in edges:
            share = min(max((t - start) / EDGE + 0.5, 0.0), 1.0)
            if t >= start - EDGE / 2:
                level = share if direction else 1.0 - share
        value.append(high * level)
    return time, value


def test_crossings_of_a_ramp():
    time = [0.0, 1e-9, 2e-9]
    value = [0.0, 1.8, 0.0]
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([0.5e-9])
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([1.5e-9])
    assert measure.crossings(time, value, 0.45, "rise") == pytest.approx([0.25e-9])


def test_stage_delay_separates_rise_and_fall():
    time, source = square(0.0, 0.0)
    _, target = square(200e-12, 260e-12)
    delay = measure.stage_delay(time, source, target, 0.9, start=PERIOD)
    assert delay["rise"] == pytest.approx(200e-12, abs=1e-13)
    assert delay["fall"] == pytest.approx(260e-12, abs=1e-13)
    assert delay["mean"] == pytest.approx(230e-12, abs=1e-13)


def test_stage_delay_is_measured_from_the_source():
    time, source = square(100e-12, 100e-12)
    _, target = square(400e-12, 400e-12)
    assert measure.stage_delay(time, source, target, 0.9)["mean"] == pytest.approx(300e-12, abs=1e-13)
    # swapped inputs see no rising target edge within the same cycle's quarter
    backwards = measure.stage_delay(time, target, source, 0.9)["mean"]
    assert backwards == pytest.approx(PERIOD - 300e-12, abs=1e-13)


def test_edge_skew_sign():
    time, rising = square(300e-12, 300e-12)
    _, falling = square(310e-12 + PERIOD / 2, 310e-12 + PERIOD / 2)
    skew = measure.edge_skew(time, rising, "rise", falling, "fall", 0.9, start=PERIOD)
    assert skew == pytest.approx(10e-12, abs=1e-13)
    skew = measure.edge_skew(time, falling, "fall", rising, "rise", 0.9, start=PERIOD)
    assert skew == pytest.approx(-10e-12, abs=1e-13)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1e-9], [0.0]),
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0]),
    (None, [0.0, 1.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.9, "rise")


def test_flat_output_fails():
    time, source = square(0.0, 0.0)
    with pytest.raises(measure.MeasureError, match="target"):
        measure.stage_delay(time, source, [0.0] * len(time), 0.9)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


VCTRL = [0.0, 0.5, 0.85, 1.2, 1.8]


def test_interpolate_and_interval():
    delay = [500e-12, 400e-12, 300e-12, 200e-12, 150e-12]
    assert measure.interpolate(VCTRL, delay, 0.675) == pytest.approx(350e-12)
    assert measure.band_interval(VCTRL, delay, 0.5, 1.2) == pytest.approx((200e-12, 400e-12))
    assert measure.band_interval(VCTRL, delay, 0.65, 1.05) == pytest.approx(
        (measure.interpolate(VCTRL, delay, 1.05), measure.interpolate(VCTRL, delay, 0.65)))


def test_table_faults():
    with pytest.raises(measure.MeasureError):
        measure.interpolate(VCTRL, [1e-10] * 5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.interpolate(VCTRL, [1e-10, 1e-10, math.nan, 1e-10, 1e-10], 0.7)
    with pytest.raises(measure.MeasureError):
        measure.interpolate(list(reversed(VCTRL)), [1e-10] * 5, 0.7)
    with pytest.raises(measure.MeasureError):
        measure.interpolate(VCTRL, [1e-10] * 4, 0.7)


def test_overlap_of_two_bands():
    # narrower band 100 wide, 30 shared
    assert measure.overlap_pct([(200, 300), (270, 420)]) == pytest.approx(30.0)
    assert measure.overlap_pct([(200, 300), (320, 420)]) == pytest.approx(-20.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    good, bad = [(200, 300), (250, 350)], [(340, 440), (430, 530)]
    assert measure.overlap_pct(good + bad) == pytest.approx(10.0)
    backwards = [(430, 530), (340, 440), (250, 350), (200, 300)]
    assert measure.overlap_pct(backwards) == pytest.approx(10.0)


def test_spacing_ratio_picks_the_largest():
    bands = [(200, 300), (250, 350), (330, 430)]
    # spacing 50 and 80 over half-span 50
    assert measure.spacing_ratio(bands) == pytest.approx(1.6)
    assert measure.spacing_ratio(list(reversed(bands))) == pytest.approx(1.6)


def test_span_and_range():
    bands = [(200e-12, 340e-12), (300e-12, 390e-12), (600e-12, 900e-12)]
    assert measure.span_min(bands) == pytest.approx(1.3)
    assert measure.span_min(list(reversed(bands))) == pytest.approx(1.3)
    low, high = measure.lock_range_mhz(bands)
    assert low == pytest.approx(1e-6 / (4 * 900e-12))
    assert high == pytest.approx(1e-6 / (4 * 200e-12))
    assert measure.lock_range_mhz(list(reversed(bands))) == pytest.approx((low, high))


def test_false_lock_margin():
    # 3T/4 at 800 MHz is 937.5 ps
    assert measure.false_lock_margin_pct([468.75e-12, 750e-12], 800e6) == pytest.approx(20.0)
    assert measure.false_lock_margin_pct([750e-12, 468.75e-12], 800e6) == pytest.approx(20.0)
    assert measure.false_lock_margin_pct([1000e-12], 800e6) < 0


@pytest.mark.parametrize("call", [
    lambda: measure.overlap_pct([(200, 300)]),
    lambda: measure.overlap_pct([(300, 200), (250, 350)]),
    lambda: measure.spacing_ratio([]),
    lambda: measure.span_min([]),
    lambda: measure.false_lock_margin_pct([], 800e6),
    lambda: measure.false_lock_margin_pct([math.nan], 800e6),
    lambda: measure.lock_range_mhz([(0.0, 1e-10)]),
])
def test_band_figures_refuse_bad_tables(call):
    with pytest.raises(measure.MeasureError):
        call()


LOCK_VCTRL = [0.5, 0.65, 0.8, 0.95, 1.05, 1.2]
INNER = (0.65, 1.05)
RATES = (500e6, 800e6)


def lock_band(rise, fall):
    return [rise] * len(LOCK_VCTRL), [fall] * len(LOCK_VCTRL)


def test_rise_fall_known_share_and_period():
    # mean 350 ps locks at T = 1.4 ns (714 MHz), D = 14 ps is 1% of T
    rise, fall = lock_band(357e-12, 343e-12)
    worst = measure.rise_fall_at_lock(LOCK_VCTRL, [rise], [fall], INNER, RATES)
    assert worst["share"] == pytest.approx(0.01)
    assert worst["rate"] == pytest.approx(1 / 1.4e-9)
    assert worst["band"] == 0
    assert worst["vctrl"] == 0.65


def test_rise_fall_keeps_the_sign():
    rise, fall = lock_band(343e-12, 357e-12)
    assert measure.rise_fall_at_lock(LOCK_VCTRL, [rise], [fall], INNER, RATES)["share"] == pytest.approx(-0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_rise_fall_picks_the_worst_band_and_point(order):
    small_rise, small_fall = lock_band(352e-12, 348e-12)
    large_rise, large_fall = lock_band(352e-12, 348e-12)
    large_rise[3], large_fall[3] = 340e-12, 360e-12
    rise, fall = [small_rise, large_rise][::order], [small_fall, large_fall][::order]
    worst = measure.rise_fall_at_lock(LOCK_VCTRL, rise, fall, INNER, RATES)
    assert worst["share"] == pytest.approx(-20e-12 / 1.4e-9)
    assert worst["band"] == (1 if order == 1 else 0)
    assert worst["vctrl"] == 0.95


def test_rise_fall_leaves_out_points_outside_the_window_and_rates():
    rise, fall = lock_band(352e-12, 348e-12)
    # 0.5 and 1.2 V lie outside the inner window
    rise[0], rise[-1] = 400e-12, 400e-12
    fast_rise, fast_fall = lock_band(200e-12, 150e-12)
    slow_rise, slow_fall = lock_band(600e-12, 500e-12)
    worst = measure.rise_fall_at_lock(LOCK_VCTRL, [fast_rise, rise, slow_rise], [fast_fall, fall, slow_fall],
                                      INNER, RATES)
    assert worst["share"] == pytest.approx(4e-12 / 1.4e-9)
    assert worst["band"] == 1


def test_rise_fall_checks_the_period_run():
    rise, fall = lock_band(357e-12, 343e-12)
    near = [[1.41e-9] * len(LOCK_VCTRL)]
    assert measure.rise_fall_at_lock(LOCK_VCTRL, [rise], [fall], INNER, RATES, near)["share"] == pytest.approx(0.01)
    with pytest.raises(measure.MeasureError, match="lock period"):
        measure.rise_fall_at_lock(LOCK_VCTRL, [rise], [fall], INNER, RATES, [[1.3e-9] * len(LOCK_VCTRL)])


@pytest.mark.parametrize("rise, fall, periods", [
    ([[350e-12] * 6], [[350e-12] * 5], None),
    ([[350e-12] * 6], [[350e-12] * 6, [350e-12] * 6], None),
    ([[350e-12] * 5 + [math.nan]], [[350e-12] * 6], None),
    ([[350e-12] * 6], [[None] + [350e-12] * 5], None),
    ([[350e-12] * 6], [[350e-12] * 3 + [-1e-12] + [350e-12] * 2], None),
    ([[350e-12] * 6], [[350e-12] * 6], [[1.4e-9] * 5]),
    ([], [], None),
    ([[100e-12] * 6], [[100e-12] * 6], None),
])
def test_rise_fall_refuses_bad_tables(rise, fall, periods):
    with pytest.raises(measure.MeasureError):
        measure.rise_fall_at_lock(LOCK_VCTRL, rise, fall, INNER, RATES, periods)


# settling

def drift(cycles, start, settled, tau):
    return [settled + (start - settled) * math.exp(-k / tau) for k in range(cycles)]


def test_cycle_delays_of_each_edge():
    time, source = square(0.0, 0.0, cycles=5)
    _, target = square(200e-12, 260e-12, cycles=5)
    rise = measure.cycle_delays(time, source, target, 0.9, "rise", start=PERIOD)
    fall = measure.cycle_delays(time, source, target, 0.9, "fall", start=PERIOD)
    assert rise == pytest.approx([200e-12] * len(rise), abs=1e-13)
    assert fall == pytest.approx([260e-12] * len(fall), abs=1e-13)
    assert len(rise) == 4 and len(fall) == 4


def test_cycle_delays_refuse_a_missing_edge():
    time, source = square(0.0, 0.0, cycles=4)
    _, target = square(200e-12, 200e-12, cycles=4)
    # the target holds high through its second falling edge
    broken = [1.8 if 1.5 * PERIOD < t < 2.4 * PERIOD else v for t, v in zip(time, target)]
    with pytest.raises(measure.MeasureError, match="no fall edge between"):
        measure.cycle_delays(time, source, broken, 0.9, "fall")


def test_flat_count_of_an_exponential_drift():
    # rise drifts 30 ps with a 4-cycle time constant, fall stays put
    rise = drift(40, 330e-12, 300e-12, 4.0)
    fall = [380e-12] * 40
    count = measure.flat_count(rise, fall, 10, 3, 0.1e-12)
    # the two steps over three cycles are within 0.1 ps once 30 ps * exp(-k/4) * (1 - exp(-0.5)) <= 0.1 ps
    expected = next(n for n in range(10, 41) if rise[n - 3] - rise[n - 1] <= 0.1e-12)
    assert count == expected
    assert 20 <= count <= 25
    found = measure.settled_delays(rise, fall, 10, 3, 0.1e-12, 40)
    assert found == {"rise": rise[count - 1], "fall": 380e-12, "cycles": count}
    assert found["rise"] == pytest.approx(300e-12, abs=0.2e-12)


def test_flat_count_waits_for_the_slower_edge_in_either_order():
    slow, quick = drift(40, 330e-12, 300e-12, 6.0), drift(40, 330e-12, 300e-12, 2.0)
    one = measure.flat_count(slow, quick, 10, 3, 0.1e-12)
    other = measure.flat_count(quick, slow, 10, 3, 0.1e-12)
    assert one == other
    assert one == measure.flat_count(slow, slow, 10, 3, 0.1e-12)
    assert one > measure.flat_count(quick, quick, 10, 3, 0.1e-12)


def test_a_flat_record_is_read_at_the_minimum():
    assert measure.flat_count([300e-12] * 12, [310e-12] * 12, 10, 3, 0.1e-12) == 10
    assert measure.flat_count([300e-12] * 9, [310e-12] * 9, 10, 3, 0.1e-12) is None


def test_a_record_that_never_settles_fails_at_the_cap():
    # a slow drift of 0.2 ps a cycle never meets 0.1 ps over three cycles
    rise = [300e-12 + 0.2e-12 * k for k in range(40)]
    fall = [310e-12] * 40
    assert measure.flat_count(rise, fall, 10, 3, 0.1e-12) is None
    with pytest.raises(measure.MeasureError, match="not flat within 40 cycles"):
        measure.settled_delays(rise, fall, 10, 3, 0.1e-12, 40, "band 0 at 0.8 V")
    # a ringing record, flat on average, fails the same way
    ringing = [300e-12 + (0.3e-12 if k % 2 else -0.3e-12) for k in range(40)]
    with pytest.raises(measure.MeasureError, match="not flat"):
        measure.settled_delays(fall, ringing, 10, 3, 0.1e-12, 40)


def test_a_short_record_is_not_read():
    rise = drift(15, 330e-12, 300e-12, 4.0)
    with pytest.raises(measure.MeasureError, match="neither flat nor at the cap"):
        measure.settled_delays(rise, [380e-12] * 15, 10, 3, 0.1e-12, 40)


def test_flat_beyond_the_cap_fails():
    rise = drift(40, 330e-12, 300e-12, 4.0)
    count = measure.flat_count(rise, [380e-12] * 40, 10, 3, 0.1e-12)
    with pytest.raises(measure.MeasureError, match=f"not flat within {count - 1} cycles"):
        measure.settled_delays(rise, [380e-12] * 40, 10, 3, 0.1e-12, count - 1)


@pytest.mark.parametrize("rise, fall, minimum, window, tolerance", [
    ([300e-12] * 12, [300e-12] * 11 + [math.nan], 10, 3, 0.1e-12),
    ([300e-12] * 12, [300e-12] * 11 + [None], 10, 3, 0.1e-12),
    ([300e-12] * 12, [300e-12] * 11 + [-1e-12], 10, 3, 0.1e-12),
    ("300e-12", [300e-12] * 12, 10, 3, 0.1e-12),
    ([300e-12] * 12, [300e-12] * 12, 10, 1, 0.1e-12),
    ([300e-12] * 12, [300e-12] * 12, 2, 3, 0.1e-12),
    ([300e-12] * 12, [300e-12] * 12, 10, 3, 0.0),
    ([300e-12] * 12, [300e-12] * 12, 10, 3, math.inf),
])
def test_flat_count_refuses_garbled_input(rise, fall, minimum, window, tolerance):
    with pytest.raises(measure.MeasureError):
        measure.flat_count(rise, fall, minimum, window, tolerance)
