import numpy as np
import pytest

from simq import quad_measure as qm

VDD = 1.8
PERIOD = 1.25e-9
EDGE = 40e-12
TIME = np.arange(0, 30 * PERIOD, 2e-12)


def clock(delay_deg, duty=0.5, skip=(), moves=None):
    """Trapezoid clock rising at delay_deg of every period, high for duty of it.

    duty may be a function of the cycle, and moves(cycle) adds degrees to that cycle's rising edge.
    """
    points_t, points_v = [0.0], [0.0]
    for cycle in range(-1, 31):
        if cycle in skip:
            continue
        share = duty(cycle) if callable(duty) else duty
        rise = (cycle + (delay_deg + (moves(cycle) if moves else 0.0)) / 360) * PERIOD
        fall = rise + share * PERIOD
        points_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t, points_v = np.array(points_t), np.array(points_v)
    order = np.argsort(points_t, kind="stable")
    return np.interp(TIME, points_t[order], points_v[order])


def lanes(offsets=None, duties=None):
    """Sixteen outputs: i at 0, ib at 180, q at 90 + a, qb at 270 + c degrees, by lane."""
    offsets = offsets or {}
    duties = duties or {}
    waves = {}
    for lane in range(4):
        a, b, c = offsets.get(lane, (0.0, 0.0, 0.0))
        for name, delay in (("i", 0.0), ("ib", 180.0 + b), ("q", 90.0 + a), ("qb", 270.0 + c)):
            key = f"lane{lane}_{name}"
            waves[key] = clock(delay, duties.get(key, 0.5))
    return waves


def measure(waves, cycles=20):
    return qm.quadrature(TIME, waves, VDD, PERIOD, 5 * PERIOD, 28 * PERIOD, cycles)


def test_known_intervals_are_read_per_lane():
    worst, means = measure(lanes({0: (1.5, 0.4, -0.7), 3: (-0.3, 0.0, 0.9)}))
    assert means["lane0_q_after_i"] == pytest.approx(1.5, abs=0.01)
    assert means["lane0_qb_after_ib"] == pytest.approx(-1.1, abs=0.01)
    assert means["lane3_qb_after_ib"] == pytest.approx(0.9, abs=0.01)
    assert means["lane2_q_after_i"] == pytest.approx(0.0, abs=0.01)
    assert worst == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("first, second", [((1.2, 0, 0), (-1.6, 0, 0)), ((-1.6, 0, 0), (1.2, 0, 0))])
def test_worst_interval_in_either_order(first, second):
    worst, _ = measure(lanes({1: first, 2: second}))
    assert worst == pytest.approx(1.6, abs=0.01)


def test_swapped_q_and_qb_read_half_a_period_off():
    waves = lanes()
    waves["lane1_q"], waves["lane1_qb"] = waves["lane1_qb"], waves["lane1_q"]
    worst, means = measure(waves)
    assert means["lane1_q_after_i"] == pytest.approx(180.0, abs=0.01)
    assert worst == pytest.approx(180.0, abs=0.01)


def test_missing_garbled_and_short_inputs_fail():
    waves = lanes()
    del waves["lane2_qb"]
    with pytest.raises(qm.MeasureError, match="lane2_qb"):
        measure(waves)
    waves = lanes()
    waves["lane0_q"] = waves["lane0_q"].copy()
    waves["lane0_q"][100] = np.nan
    with pytest.raises(qm.MeasureError, match="not a number"):
        measure(waves)
    with pytest.raises(qm.MeasureError, match="fewer than"):
        measure(lanes(), cycles=40)
    waves = lanes()
    waves["lane3_i"] = clock(0.0, skip=(12,))
    with pytest.raises(qm.MeasureError, match="missing"):
        measure(waves)


@pytest.mark.parametrize("low_name, high_name", [("lane0_i", "lane3_qb"), ("lane3_qb", "lane0_i")])
def test_duty_range_in_either_order(low_name, high_name):
    waves = lanes(duties={low_name: 0.47, high_name: 0.512})
    low, high, each = qm.duty_range(TIME, waves, VDD, 5 * PERIOD, 28 * PERIOD, 20)
    assert low == pytest.approx(47.0, abs=0.05)
    assert high == pytest.approx(51.2, abs=0.05)
    assert each["lane1_q"] == pytest.approx(50.0, abs=0.05)


def test_duty_with_too_few_cycles_fails():
    with pytest.raises(qm.MeasureError, match="fewer than"):
        qm.duty_range(TIME, lanes(), VDD, 5 * PERIOD, 10 * PERIOD, 20)


@pytest.mark.parametrize("error_deg", [2.0, -0.5])
def test_latch_reading_is_the_mean_interval_error(error_deg):
    share = 0.5 + error_deg / 180
    out = clock(0.0, share)
    complement = VDD - out
    reading = qm.latch_reading_deg(TIME, out, complement, VDD, PERIOD, 4 * PERIOD, 20 * PERIOD)
    assert reading == pytest.approx(error_deg, abs=0.01)


def test_period_mean_needs_samples_over_the_window():
    with pytest.raises(qm.MeasureError, match="span"):
        qm.period_mean(TIME, clock(0.0), PERIOD, 20 * PERIOD, 40 * PERIOD)
    with pytest.raises(qm.MeasureError, match="no whole period"):
        qm.period_mean(TIME, clock(0.0), PERIOD, 2 * PERIOD, 2.5 * PERIOD)


def test_decisions_are_read_between_clk8_edges():
    clk8 = np.interp(TIME, [0, 4 * PERIOD, 4 * PERIOD + EDGE, 8 * PERIOD, 8 * PERIOD + EDGE,
                            12 * PERIOD, 12 * PERIOD + EDGE, 16 * PERIOD, 16 * PERIOD + EDGE,
                            20 * PERIOD, 20 * PERIOD + EDGE, 24 * PERIOD, 24 * PERIOD + EDGE],
                     [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])
    dec = np.interp(TIME, [0, 4.2 * PERIOD, 4.3 * PERIOD, 12.2 * PERIOD, 12.3 * PERIOD],
                    [0, 0, VDD, VDD, 0])
    edges, bits = qm.decisions(TIME, clk8, dec, VDD, 0, 30 * PERIOD)
    assert list(bits) == [1, 0, 0]
    assert edges[0] == pytest.approx(4 * PERIOD + EDGE / 2, abs=1e-12)
    with pytest.raises(qm.MeasureError, match="neither"):
        qm.decisions(TIME, clk8, np.full_like(TIME, VDD / 2), VDD, 0, 30 * PERIOD)
    with pytest.raises(qm.MeasureError, match="no clk8 decision"):
        qm.decisions(TIME, clk8, dec, VDD, 25 * PERIOD, 30 * PERIOD)
    # the last edge is read once the samples reach half a clk8 period past it
    short = TIME < 23 * PERIOD
    _, bits = qm.decisions(TIME[short], clk8[short], dec[short], VDD, 0, 30 * PERIOD)
    assert list(bits) == [1, 0]


def test_block_means_of_a_settling_ramp():
    ramp = 0.9 + 0.01 * np.exp(-TIME / (3 * PERIOD))
    means = qm.block_means(TIME, ramp, PERIOD, 0.0, 4)
    assert len(means) == 7
    assert means[0] > means[-1]


def test_sensor_offsets_from_both_swap_states():
    offsets = qm.sensor_offsets(1.3, -0.8, 1.0, 1.0)
    assert offsets == pytest.approx((0.3, -0.2))
    offsets = qm.sensor_offsets(-0.3, -0.2, -0.8, 0.6)
    assert offsets == pytest.approx((0.5, -0.4))
    with pytest.raises(qm.MeasureError, match="not all numbers"):
        qm.sensor_offsets(float("nan"), 0.0, 0.0, 0.0)


def test_segments_follow_a_bus_and_merge_short_skews():
    time = np.linspace(0, 10e-9, 1001)
    bit0 = np.where((time > 2e-9) & (time < 6e-9), VDD, 0.0)
    bit1 = np.where(time > 6.02e-9, VDD, 0.0)
    runs = qm.segments(time, [bit0, bit1], VDD, shortest=0.1e-9)
    assert [run[2] for run in runs] == [0, 1, 2]
    assert runs[1][0] == pytest.approx(2e-9, abs=2e-11)
    assert runs[2][0] == pytest.approx(6e-9, abs=5e-11)
    assert runs[-1][1] == pytest.approx(10e-9)
    assert [run[2] for run in qm.segments(time, [bit0, bit1], VDD)] == [0, 1, 0, 2]


def test_segments_of_missing_or_garbled_bits_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(qm.MeasureError, match="no bit"):
        qm.segments(time, [], VDD)
    with pytest.raises(qm.MeasureError, match="differ in shape"):
        qm.segments(time, [np.zeros(11), np.zeros(5)], VDD)


@pytest.mark.parametrize("code, value", [(0, 0), (7, 7), (8, -8), (15, -1), (12, -4)])
def test_signed_codes(code, value):
    assert qm.signed(code) == value


def test_signed_code_out_of_range_fails():
    with pytest.raises(qm.MeasureError, match="does not fit"):
        qm.signed(16)


def test_sensor_line_and_offsets_of_a_compressed_reading():
    errors = np.array([3.0, 1.8, 1.2, 0.9])
    line0 = qm.sensor_line(errors, 0.8 * errors + 0.16)
    line1 = qm.sensor_line(errors, -0.75 * errors - 0.3)
    assert line0 == pytest.approx((0.8, 0.16))
    assert line1 == pytest.approx((-0.75, -0.3))
    offsets = qm.line_offsets(line0, line1)
    assert offsets == pytest.approx((0.2, 0.4))
    # the reading with swap 0 crosses zero at -0.2 degrees, where the model reads error + offset = 0
    assert 0.8 * (-offsets[0]) + 0.16 == pytest.approx(0.0)


def test_sensor_line_needs_a_spread_of_good_pairs():
    with pytest.raises(qm.MeasureError, match="spread"):
        qm.sensor_line([1.0, 1.2, 1.1], [0.8, 1.0, 0.9])
    with pytest.raises(qm.MeasureError, match="two or more"):
        qm.sensor_line([1.0], [0.8])
    with pytest.raises(qm.MeasureError, match="not a number"):
        qm.sensor_line([1.0, 3.0], [0.8, float("nan")])


def test_line_offsets_refuse_a_reading_of_the_wrong_sense():
    with pytest.raises(qm.MeasureError, match="swap 0"):
        qm.line_offsets((-0.8, 0.0), (-0.8, 0.0))
    with pytest.raises(qm.MeasureError, match="swap 1"):
        qm.line_offsets((0.8, 0.0), (0.8, 0.0))


def state(trim, swap, sel):
    return (trim & 0xF) | swap << 4 | sel << 5


def test_live_search_steps_from_the_logic_outputs():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import trim_live

    codes = [(0, 0, 0), (0, 0, 3), (0, 0, 0), (4, 0, 0), (2, 0, 0), (3, 0, 0),
             (0, 1, 0), (-4, 1, 0), (-2, 1, 0), (-1, 1, 0), (1, 0, 1)]
    runs = [(k * 1e-9, (k + 1) * 1e-9, state(*code)) for k, code in enumerate(codes)]
    found = trim_live.steps(runs)
    assert found["first0"] == pytest.approx((2e-9, 3e-9))
    assert found["first1"] == pytest.approx((6e-9, 7e-9))
    assert (found["t0"], found["t1"], found["code"]) == (3, -1, 1)
    assert [swap for _, _, swap in found["steps"]] == [0, 0, 0, 0, 1, 1, 1, 1]
    with pytest.raises(trim_live.quad.BenchError, match="acquire"):
        trim_live.steps([run for run in runs if run[2] != state(0, 0, 3)])
    with pytest.raises(trim_live.quad.BenchError, match="no code"):
        trim_live.steps(runs[:-1])


def comparator_waves(levels_deg, bits):
    """clk8 rising at cycles 4, 12, 20, with dec and the filtered pair stepped just after each edge."""
    edges = [4 * PERIOD, 12 * PERIOD, 20 * PERIOD]
    clk8 = np.zeros_like(TIME)
    for edge in edges:
        clk8 += np.interp(TIME, [edge - EDGE, edge, edge + 4 * PERIOD, edge + 4 * PERIOD + EDGE],
                          [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)
    dec = np.full_like(TIME, 0.0)
    difference = np.zeros_like(TIME)
    for edge, level, bit in zip(edges, levels_deg, bits):
        after = TIME > edge + 0.5 * PERIOD
        dec[after] = bit * VDD
        difference[TIME > edge - 2 * PERIOD] = level * VDD / 90
    high = VDD / 2 + difference / 2
    return clk8, dec, high, VDD - high


def test_filtered_decisions_read_the_comparator_input_at_each_edge():
    clk8, dec, high, low = comparator_waves([0.6, -0.1, -0.9], [1, 1, 0])
    edges, bits, readings = qm.filtered_decisions(TIME, clk8, dec, high, low, VDD, 0, 25 * PERIOD)
    assert list(bits) == [1, 1, 0]
    assert readings == pytest.approx([0.6, -0.1, -0.9], abs=1e-6)
    assert edges[1] == pytest.approx(12 * PERIOD - EDGE / 2, abs=1e-12)
    # the pair exchanged reads the negative
    _, _, readings = qm.filtered_decisions(TIME, clk8, dec, low, high, VDD, 0, 25 * PERIOD)
    assert readings == pytest.approx([-0.6, 0.1, 0.9], abs=1e-6)


def test_filtered_decisions_of_garbled_filters_fail():
    clk8, dec, high, low = comparator_waves([0.6, -0.1, -0.9], [1, 1, 0])
    garbled = high.copy()
    garbled[50] = np.nan
    with pytest.raises(qm.MeasureError, match="not a number"):
        qm.filtered_decisions(TIME, clk8, dec, garbled, low, VDD, 0, 25 * PERIOD)
    with pytest.raises(qm.MeasureError, match="missing"):
        qm.filtered_decisions(TIME, clk8, dec, high, None, VDD, 0, 25 * PERIOD)


def test_decision_check_counts_only_beyond_the_resolution():
    readings = [0.5, -0.1, 0.15, 0.8, -0.6]
    assert qm.decision_check([1, 0, 0, 0, 1], readings, 1, 0.2) == (3, 1)
    assert qm.decision_check([1, 0, 0, 0, 1], readings, 0, 0.2) == (3, 2)
    assert qm.decision_check([1, 0, 0, 0, 1], readings, 1, 0.0) == (5, 3)
    assert qm.decision_check([1, 1], [0.1, -0.15], 0, 0.2) == (0, 0)


@pytest.mark.parametrize("bits, readings, expected, message", [
    ([1, 2], [0.5, 0.5], 1, "not all 0 or 1"),
    ([1, 0], [0.5], 1, "differ in shape"),
    ([1, 0], [0.5, float("nan")], 1, "not a number"),
    ([1, 0], [0.5, 0.5], None, "expected bit"),
])
def test_decision_check_of_garbled_input_fails(bits, readings, expected, message):
    with pytest.raises(qm.MeasureError, match=message):
        qm.decision_check(bits, readings, expected, 0.2)


@pytest.mark.parametrize("slopes", [(0.62, -0.91), (0.91, -0.62)])
def test_offsets_sit_at_each_state_zero_crossing_whatever_the_slopes(slopes):
    # readings at trim 0 and at a code 1.2 degrees lower, crossing zero at -0.4 and +0.3 degree
    errors = np.array([1.7, 0.5])
    line0 = qm.sensor_line(errors, slopes[0] * (errors + 0.4), span=0.5)
    line1 = qm.sensor_line(errors, slopes[1] * (errors - 0.3), span=0.5)
    assert qm.line_offsets(line0, line1) == pytest.approx((0.4, -0.3))
    # the unit-slope offsets of the trim 0 readings are off by (1 - 1 / k) of the reading
    unit = qm.sensor_offsets(slopes[0] * 2.1, slopes[1] * 1.4, 1.7, 1.7)
    assert unit[0] == pytest.approx(0.4 + (slopes[0] - 1) * 2.1)
    assert unit[1] == pytest.approx(-(slopes[1] * 1.4) - 1.7)


# spread edges: every edge differs, and the interval with the larger mean has the smaller worst edge
def steady(cycle):
    return 1.2 + 0.01 * (cycle % 7)


def spiky(cycle):
    return -1.75 if cycle == 15 else 0.03 * ((cycle * 5) % 7 - 3)


@pytest.mark.parametrize("steady_at, spiky_at", [(("lane1", "q"), ("lane2", "qb")),
                                                 (("lane2", "qb"), ("lane1", "q"))])
def test_worst_error_is_the_worst_single_edge(steady_at, spiky_at):
    waves = lanes()
    for (lane, name), moves in ((steady_at, steady), (spiky_at, spiky)):
        delay = 90.0 if name == "q" else 270.0
        waves[f"{lane}_{name}"] = clock(delay, moves=moves)
    worst, means = measure(waves)
    assert worst == pytest.approx(1.75, abs=0.01)
    steady_name = f"{steady_at[0]}_{'q_after_i' if steady_at[1] == 'q' else 'qb_after_ib'}"
    spiky_name = f"{spiky_at[0]}_{'q_after_i' if spiky_at[1] == 'q' else 'qb_after_ib'}"
    assert means[steady_name] > 1.2
    assert abs(means[spiky_name]) < 0.15
    found = qm.intervals(TIME, waves, VDD, PERIOD, 5 * PERIOD, 28 * PERIOD, 20)
    assert qm.worst_edge(found[spiky_name]) == pytest.approx(-1.75, abs=0.01)
    assert qm.worst_edge(found[steady_name]) == pytest.approx(1.26, abs=0.01)


def wobble(cycle):
    return 0.5 + 0.004 * ((cycle * 3) % 5 - 2)


@pytest.mark.parametrize("low_name, high_name", [("lane0_i", "lane3_qb"), ("lane3_qb", "lane0_i")])
def test_duty_extremes_come_from_single_cycles(low_name, high_name):
    waves = lanes()
    for name, extreme in ((low_name, 0.468), (high_name, 0.529)):
        delay = {"i": 0.0, "ib": 180.0, "q": 90.0, "qb": 270.0}[name.split("_")[1]]
        waves[name] = clock(delay, lambda cycle, extreme=extreme: extreme if cycle == 17 else wobble(cycle))
    for name in ("lane1_q", "lane2_ib"):
        delay = 90.0 if name.endswith("q") else 180.0
        waves[name] = clock(delay, wobble)
    low, high, each = qm.duty_range(TIME, waves, VDD, 5 * PERIOD, 28 * PERIOD, 20)
    assert low == pytest.approx(46.8, abs=0.05)
    assert high == pytest.approx(52.9, abs=0.05)
    assert 49.5 < each[low_name] < 50.0
    assert 50.0 < each[high_name] < 50.5
    # every other cycle still differs from its neighbours, within 0.8%
    assert 49.0 < min(each.values()) and max(each.values()) < 51.0


def test_a_window_missing_one_q_edge_fails():
    waves = lanes()
    waves["lane2_q"] = clock(90.0, skip=(14,))
    # the window holds 23 edges, so a count of 22 alone would pass it
    with pytest.raises(qm.MeasureError, match="lane2_q_after_i: a delayed edge is missing"):
        measure(waves, cycles=22)
    with pytest.raises(qm.MeasureError, match="lane2_q"):
        qm.duty_range(TIME, waves, VDD, 5 * PERIOD, 28 * PERIOD, 20)


def test_a_missing_edge_at_the_window_end_is_not_counted_as_missing():
    waves = lanes()
    waves["lane1_qb"] = clock(270.0, skip=(28,))
    worst, _ = measure(waves)
    assert worst == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("means, expected", [
    ([0.90, 0.95, 0.9502, 0.9501], True),
    ([0.90, 0.9502, 0.9501, 0.95], True),
    ([0.90, 0.9502, 0.9501, 0.9510], False),
    ([0.9510, 0.9502, 0.9501, 0.90], False),
    ([0.95, 0.9501], False),
])
def test_flat_by_count_needs_every_recent_change_inside(means, expected):
    assert qm.flat_by_count(means, 0.5e-3, 2) is expected


def test_flat_by_count_of_garbled_input_fails():
    with pytest.raises(qm.MeasureError, match="not a number"):
        qm.flat_by_count([0.9, float("nan"), 0.9], 1e-3, 1)
    with pytest.raises(qm.MeasureError, match="positive"):
        qm.flat_by_count([0.9, 0.9], 0.0, 1)


@pytest.mark.parametrize("final, start", [(0.83, 0.86), (0.86, 0.83)])
def test_settling_level_of_an_exponential_approach(final, start):
    blocks = final + (start - final) * np.exp(-np.arange(5) * 8 / 110)
    assert qm.settling_level(blocks) == pytest.approx(final, abs=1e-6)


def test_settling_level_refuses_blocks_that_run_away_or_stand_still():
    with pytest.raises(qm.MeasureError, match="approach"):
        qm.settling_level([0.80, 0.81, 0.83, 0.87])
    with pytest.raises(qm.MeasureError, match="do not move"):
        qm.settling_level([0.8, 0.8, 0.8])
    with pytest.raises(qm.MeasureError, match="three"):
        qm.settling_level([0.8, 0.81])


@pytest.mark.parametrize("before, after, code, expected", [(0.4, -0.8, 3, -0.4), (-0.8, 0.4, -3, -0.4),
                                                           (0.2, 1.0, 2, 0.4)])
def test_degrees_per_lsb_from_one_step(before, after, code, expected):
    assert qm.deg_per_lsb(before, after, code) == pytest.approx(expected)


def test_degrees_per_lsb_without_a_step_fails():
    with pytest.raises(qm.MeasureError, match="other than 0"):
        qm.deg_per_lsb(0.4, 0.4, 0)
    with pytest.raises(qm.MeasureError, match="not a number"):
        qm.deg_per_lsb(float("nan"), 0.4, 1)


@pytest.mark.parametrize("errors, expected", [([0.2, -0.9, 0.5], -0.9), ([-0.5, 0.9, 0.2], 0.9)])
def test_worst_edge_keeps_its_sign(errors, expected):
    assert qm.worst_edge(errors) == expected


def test_duty_window_may_reach_the_last_whole_cycle():
    low, high, _ = qm.duty_range(TIME, lanes(duties={"lane2_q": 0.49}), VDD, 20 * PERIOD, 30 * PERIOD, 9)
    assert low == pytest.approx(49.0, abs=0.05)
    assert high == pytest.approx(50.0, abs=0.05)
