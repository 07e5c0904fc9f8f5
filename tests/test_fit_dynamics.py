import math

import numpy as np
import pytest

from simq import fit

PERIOD = 1.25e-9


def step_edges(step_time, tau, shares, changes, count=40, start=300e-12):
    """Delays a cycle before and after a step, each edge moving by its change with a lagging share."""
    edges = {}
    for edge, share, change in zip(("rise", "fall"), shares, changes):
        times = PERIOD * np.arange(1, count) + (0.0 if edge == "rise" else PERIOD / 2)
        after = np.clip(times - step_time, 0.0, None)
        delays = np.where(times >= step_time,
                          start + change - change * share * np.exp(-after / tau), start)
        edges[edge] = (times, delays)
    return edges


@pytest.mark.parametrize("tau, shares", [(3e-9, (0.9, 0.1)), (6e-9, (1.2, -0.3))])
def test_lag_fit_finds_the_time_constant_and_shares(tau, shares):
    step_time = 10.25 * PERIOD
    found = fit.lag_fit(step_time, step_edges(step_time, tau, shares, (-10e-12, -12e-12)))
    assert found["tau_s"] == pytest.approx(tau, rel=0.03)
    assert found["rise_share"] == pytest.approx(shares[0], abs=0.02)
    assert found["fall_share"] == pytest.approx(shares[1], abs=0.02)
    assert found["rise_change_s"] == pytest.approx(-10e-12, rel=0.01)


def test_lag_fit_tells_a_doubled_time_constant():
    step_time = 10.25 * PERIOD
    single = fit.lag_fit(step_time, step_edges(step_time, 3e-9, (1, 0), (-1e-11, -1e-11)))["tau_s"]
    double = fit.lag_fit(step_time, step_edges(step_time, 6e-9, (1, 0), (-1e-11, -1e-11)))["tau_s"]
    assert double / single == pytest.approx(2.0, rel=0.05)


def test_lag_over_before_the_first_edge_gives_no_share():
    step_time = 10.25 * PERIOD
    edges = step_edges(step_time, 3e-9, (0.0, 0.0), (-1e-11, -1.2e-11))
    times, delays = edges["rise"]
    # numerical noise of 0.05 ps on the first edge after the step, and no lag at all
    delays = delays.copy()
    delays[np.argmax(times >= step_time)] += 0.05e-12
    edges["rise"] = (times, delays)
    found = fit.lag_fit(step_time, edges)
    assert found["rise_share"] == 0.0 and found["fall_share"] == 0.0
    assert found["rise_change_s"] == pytest.approx(-1e-11, rel=0.01)


# the line's rise and fall delays (ps) a 2 ns cycle before and after a 20 mV step of vctrl at
# 20.5 ns, ff, band 7 and 0.71 V, from the lag run of the loop bench's model fit on the extracted line
LAG_FF_RISE = [552.63, 541.39, 537.13, 537.56, 540.24, 539.58, 538.37, 536.56, 540.17, 537.46,
               530.76, 530.38, 530.65, 532.66, 531.02, 532.15, 530.94, 530.2, 533.94, 533.86,
               533.82, 532.52, 531.34, 534.19, 530.42, 531.1, 530.19, 532.17, 532.78, 532.34,
               531.86, 531.85, 530.88, 530.75, 530.72, 531.38, 530.63, 533.06, 533.69]
LAG_FF_FALL = [536.59, 543.43, 540.94, 542.1, 544.37, 544.54, 540.78, 542.62, 540.13, 540.39,
               534.79, 537.74, 536.75, 534.82, 532.46, 536.67, 536.21, 537.45, 536.9, 536.7,
               536.98, 532.69, 536.53, 535.87, 536.42, 536.66, 535.83, 534.01, 536.25, 534.77,
               533.44, 534.07, 532.4, 532.74, 533.93, 535.9, 535.6, 537.31, 536.02]


def test_noisy_edges_of_a_lag_too_short_to_see_give_no_share():
    step_time = 20.5e-9
    edges = {"rise": (2.138e-9 + 2e-9 * np.arange(39), 1e-12 * np.array(LAG_FF_RISE)),
             "fall": (3.1355e-9 + 2e-9 * np.arange(39), 1e-12 * np.array(LAG_FF_FALL))}
    found = fit.lag_fit(step_time, edges)
    assert found["tau_s"] < 0.2e-9
    assert found["rise_share"] == 0.0 and found["fall_share"] == 0.0
    assert found["rise_change_s"] == pytest.approx(-6.5e-12, abs=0.3e-12)
    assert found["fall_change_s"] == pytest.approx(-5.9e-12, abs=0.3e-12)


def test_edge_straddling_the_step_is_left_out():
    step_time = 10.1 * PERIOD
    edges = step_edges(step_time, 3e-9, (1.0, 0.0), (-1e-11, -1e-11))
    times, delays = edges["rise"]
    # the edge at 10 periods starts before the step and ends after it, half moved
    delays = delays.copy()
    delays[times == 10 * PERIOD] -= 5e-12
    edges["rise"] = (times, delays)
    assert fit.lag_fit(step_time, edges)["rise_share"] == pytest.approx(1.0, abs=0.02)


def test_lag_fit_refuses_short_flat_or_garbled_runs():
    step_time = 10.25 * PERIOD
    good = step_edges(step_time, 3e-9, (1, 0), (-1e-11, -1e-11))
    with pytest.raises(fit.FitError, match="six after"):
        fit.lag_fit(step_time, {edge: (t[:13], d[:13]) for edge, (t, d) in good.items()})
    with pytest.raises(fit.FitError, match="too little"):
        fit.lag_fit(step_time, step_edges(step_time, 3e-9, (1, 0), (-1e-11, 0.0)))
    broken = dict(good)
    broken["fall"] = (good["fall"][0], np.where(good["fall"][0] > 20 * PERIOD, math.nan, good["fall"][1]))
    with pytest.raises(fit.FitError, match="not finite"):
        fit.lag_fit(step_time, broken)
    with pytest.raises(fit.FitError, match="still moving"):
        fit.lag_fit(step_time, step_edges(step_time, 1e-6, (1, 1), (-1e-11, -1e-11)))


def test_relaxation_fit_shares_one_time_constant():
    times = (np.arange(6) + 0.5) * PERIOD
    tau = 2 * PERIOD
    series = [(times, 5.0 + 3.0 * np.exp(-times / tau)), (times, -2.0 - 1.0 * np.exp(-times / tau))]
    found_tau, found = fit.relaxation_fit(series)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found[0] == pytest.approx((5.0, 3.0), rel=0.01)
    assert found[1] == pytest.approx((-2.0, -1.0), rel=0.01)
    with pytest.raises(fit.FitError, match="at least 4"):
        fit.relaxation_fit([(times[:3], times[:3])])
    with pytest.raises(fit.FitError, match="no series"):
        fit.relaxation_fit([])


def test_phase_schedule_and_stepped_sources():
    schedule, starts = fit.phase_schedule((80.0, 90.0, 100.0), 4, 2)
    assert schedule == [80.0] * 4 + [90.0] * 2 + [100.0] * 2
    assert starts == [0, 4, 6]
    lines = fit.stepped_sources(schedule, PERIOD, 1.8, 60e-12)
    body = lines["Vsq"].split("pwl(", 1)[1].replace("\n+", " ").rstrip(")")
    numbers = [float(x) for x in body.split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert all(b >= a for a, b in zip(times, times[1:]))
    rises = [times[k] for k in range(1, len(times)) if levels[k - 1] == 0 and levels[k] == 1.8]
    assert len(rises) == len(schedule)
    for n, (rise, phase) in enumerate(zip(rises, schedule)):
        assert rise - 60e-12 == pytest.approx(PERIOD * (n + 1) + phase / 360 * PERIOD, abs=1e-15)
    assert lines["Vsqb"].startswith("Vsqb sqb 0 pwl(0.000000000e+00 1.8")


@pytest.mark.parametrize("gain", [50e-6, 100e-6])
def test_switched_table_reads_the_dump_state(gain):
    schedule, starts = fit.phase_schedule((90.0, 120.0, 100.0), 8, 8)
    tau = 1.5 * PERIOD
    settled_offset = {90.0: -0.05, 120.0: -0.45, 100.0: -0.27}
    settled_current = {90.0: -5e-6, 120.0: 150e-6, 100.0: 20e-6}
    offsets, currents, offset = [], [], -0.05
    for n, phase in enumerate(schedule):
        # the cycle's mean offset, then the current it gives
        target = settled_offset[phase]
        if n in starts[1:]:
            start_offset = offset
            k = 0
        if n >= starts[1]:
            offset = target + (start_offset - target) * math.exp(-(k + 0.5) * PERIOD / tau)
            k += 1
        offsets.append(offset)
        currents.append(settled_current[phase] + gain * (offset - target))
    settled, found_offsets, found_gain, found_tau = fit.switched_table(schedule, starts, currents, offsets,
                                                                       PERIOD)
    assert settled == pytest.approx([-5e-6, 150e-6, 20e-6], abs=0.05e-6)
    assert found_offsets == pytest.approx([-0.05, -0.45, -0.27], abs=1e-3)
    assert found_gain == pytest.approx(gain, rel=0.01)
    assert found_tau == pytest.approx(tau, rel=0.03)
    with pytest.raises(fit.FitError, match="cycles"):
        fit.switched_table(schedule, starts, currents[:-1], offsets, PERIOD)


@pytest.mark.parametrize("balance", [88.0, 93.0])
def test_detector_offset_from_a_switched_table(balance):
    phases = [80.0, 85.0, 90.0, 95.0, 100.0]
    table = {"band": 4, "fin_hz": [500e6, 800e6], "vctrl_v": [0.85], "phase_deg": phases,
             "current_a": [[[0.0] * 5], [[2e-6 * (p - balance) for p in phases]]],
             "static_up_a": [[100e-6], [102e-6]], "static_down_a": [[100e-6], [98e-6]]}
    found = fit.detector_from_switched(table)
    static = 180 * 98 / 200 - 90
    assert found["static_share_deg"] == pytest.approx(static)
    assert found["offset_deg"][0] == pytest.approx(balance - 90 - static, abs=1e-9)
    assert found["fin_hz"] == [800e6]
