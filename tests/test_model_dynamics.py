import copy
import math

import pytest

from simq import model
from test_model import CURRENT, FIN, GAIN, HOLD, LOCK, LOOP_GAIN, PERIOD, error_deg, ideal_fit

STEP = PERIOD / 2
PHASES = [40.0, 60.0, 80.0, 90.0, 100.0, 120.0, 140.0]


def with_lag(fit, tau, rise_share, fall_share, bands=(3, 4)):
    fit = copy.deepcopy(fit)
    points = [0.5, 1.3]
    fit["line_lag"] = {"bands": list(bands), "vctrl_v": points,
                       "tau_s": [[tau] * 2 for _ in bands],
                       "rise_share": [[rise_share] * 2 for _ in bands],
                       "fall_share": [[fall_share] * 2 for _ in bands]}
    return fit


def with_switched(fit, gain=1.0, balance=90.0, tau=1e-12, up=CURRENT, down=CURRENT, dump_gain=0.0):
    """Settled switched current of gain times the static slope about a balance phase.

    The dump node settles at 1 mV a degree from 90 degrees.
    """
    fit = copy.deepcopy(fit)
    slope = (up + down) / 180
    fit["switched"] = {"band": 4, "fin_hz": [FIN], "vctrl_v": [0.9], "phase_deg": PHASES,
                       "current_a": [[[gain * slope * (phase - balance) for phase in PHASES]]],
                       "dump_offset_v": [[[1e-3 * (phase - 90) for phase in PHASES]]],
                       "dump_gain_a_per_v": [[dump_gain]],
                       "tau_s": [[tau]], "static_up_a": [[up]], "static_down_a": [[down]]}
    return fit


def responses(fit, start_deg, cycles):
    start = LOCK - start_deg / 360 * PERIOD / GAIN
    loop = model.Loop(fit, FIN, vctrl=start)
    errors = [error_deg(loop)]
    for _ in range(cycles):
        loop.run(2, band=4, **HOLD)
        errors.append(error_deg(loop))
    return errors


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_delay_follows_a_first_order_lag_after_a_step(tau):
    loop = model.Loop(with_lag(ideal_fit(), tau, 0.8, 0.2), FIN, vctrl=0.8)
    loop.vctrl = 0.85
    settled = loop.delays(4, 0.85)
    assert loop.delays()[0] - settled[0] == pytest.approx(0.8 * GAIN * 0.05, rel=1e-6)
    for n in range(1, 21):
        loop.run(1, band=4, pd=1)
        remaining = math.exp(-n * STEP / tau)
        rise, fall = loop.delays()
        assert rise - settled[0] == pytest.approx(0.8 * GAIN * 0.05 * remaining, rel=1e-6)
        assert fall - settled[1] == pytest.approx(0.2 * GAIN * 0.05 * remaining, rel=1e-6)


def test_lag_of_twice_the_time_constant_is_told_apart():
    fast = model.Loop(with_lag(ideal_fit(), 2e-9, 1.0, 1.0), FIN, vctrl=0.8)
    slow = model.Loop(with_lag(ideal_fit(), 4e-9, 1.0, 1.0), FIN, vctrl=0.8)
    for loop in (fast, slow):
        loop.vctrl = 0.85
        loop.run(4, band=4, pd=1)
    assert slow.delay - fast.delay > 0.2 * GAIN * 0.05


def test_settled_delay_at_a_given_vctrl_ignores_the_lag():
    loop = model.Loop(with_lag(ideal_fit(), 4e-9, 1.0, 1.0), FIN, vctrl=0.8)
    loop.vctrl = 0.85
    assert loop.delays(4, 0.85) == pytest.approx(model.Loop(ideal_fit(), FIN, vctrl=0.85).delays())


def test_lag_slows_the_step_response_but_not_the_lock():
    plain = responses(ideal_fit(), 30.0, 200)
    lagged = responses(with_lag(ideal_fit(), 8e-9, 1.0, 1.0), 30.0, 200)
    assert lagged[3] > plain[3] + 1.0
    assert abs(lagged[-1]) < 0.05


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_switched_gain_scales_the_loop_gain(gain):
    errors = responses(with_switched(ideal_fit(), gain), 30.0, 30)
    for n, error in enumerate(errors):
        assert error == pytest.approx(30.0 * (1 - gain * LOOP_GAIN) ** n, abs=0.3 * gain)
    assert max(abs(e - 30.0 * (1 - LOOP_GAIN) ** n) for n, e in enumerate(errors)) > 3.0


def test_switched_balance_replaces_the_detector_offset():
    fit = with_switched(ideal_fit(offset_deg=1.5), balance=92.0)
    loop = model.Loop(fit, FIN, vctrl=0.8)
    loop.run(800, band=4, **HOLD)
    assert loop.phase_deg == pytest.approx(92.0, abs=0.01)
    assert model.lock_vctrl(fit, FIN, 4) == pytest.approx(LOCK - 2.0 / 360 * PERIOD / GAIN, abs=1e-4)


def test_deviation_falls_to_zero_at_the_ends():
    loop = model.Loop(with_switched(ideal_fit(), 0.5), FIN, vctrl=0.9)
    assert loop.switched_deviation(90.0) == pytest.approx(0.0, abs=1e-9)
    assert loop.switched_deviation(140.0) == pytest.approx(-25.0, rel=1e-9)
    assert loop.switched_deviation(160.0) == pytest.approx(-12.5, rel=1e-9)
    assert loop.switched_deviation(180.0) == pytest.approx(0.0, abs=1e-9)
    assert loop.switched_deviation(20.0) == pytest.approx(12.5, rel=1e-9)


def test_dump_memory_adds_its_gain_times_its_distance_from_settled():
    tau, dump_gain = 3e-9, 0.2 * 2 * CURRENT
    loop = model.Loop(with_switched(ideal_fit(), 0.5, tau=tau, dump_gain=dump_gain), FIN, vctrl=0.9)
    lag = 120.0 / 360 * PERIOD
    width = min(lag, PERIOD - lag)
    static = CURRENT * width - CURRENT * (STEP - width)
    phase = 180.0 * width / STEP
    target = loop.dump_offset(phase)
    assert target == pytest.approx(1e-3 * (phase - 90))
    assert loop.dump_gain() == pytest.approx(180 * 0.2, rel=1e-9)
    charge, memory = loop.pump_charge(lag, STEP, 4, 0.9, memory=0.0)
    decay = math.exp(-STEP / tau)
    assert memory == pytest.approx(target * (1 - decay), rel=1e-9)
    mean = target * (1 - tau / STEP * (1 - decay))
    expected = 0.5 * static + 2 * CURRENT / 180 * 180 * 0.2 * (mean - target) * STEP
    assert charge == pytest.approx(expected, rel=1e-9)
    settled, memory = loop.pump_charge(lag, STEP, 4, 0.9)
    assert memory is None
    assert settled == pytest.approx(0.5 * static, rel=1e-9)
    held, _ = loop.pump_charge(lag, STEP, 4, 0.9, memory=target)
    assert held == pytest.approx(settled, rel=1e-9)


def test_dump_offset_is_held_beyond_the_measured_phases():
    loop = model.Loop(with_switched(ideal_fit()), FIN, vctrl=0.9)
    assert loop.dump_offset(10.0) == pytest.approx(-0.05)
    assert loop.dump_offset(170.0) == pytest.approx(0.05)


def test_slow_dump_slows_the_step_response():
    quick = responses(with_switched(ideal_fit(), tau=1e-12, dump_gain=2 * 2 * CURRENT), 30.0, 40)
    slow = responses(with_switched(ideal_fit(), tau=20e-9, dump_gain=2 * 2 * CURRENT), 30.0, 40)
    for n, error in enumerate(quick):
        assert error == pytest.approx(30.0 * (1 - LOOP_GAIN) ** n, abs=0.3)
    # a dump that lags sees its offset behind the phase, so it takes charge away as the phase falls
    assert slow[10] > quick[10] + 1.0


def test_bandwidth_carries_the_switched_gain():
    fit = with_switched(ideal_fit(), 0.5)
    formula = model.bandwidth_ratio(fit, FIN, 4, LOCK)
    assert formula == pytest.approx(0.5 * LOOP_GAIN / (2 * math.pi), rel=1e-6)
    assert model.measured_bandwidth_ratio(fit, FIN, 4) == pytest.approx(formula, rel=1e-3)


def garbled(part, key, value, maker):
    fit = maker(ideal_fit())
    fit[part][key] = value
    return fit


def switched(fit):
    return with_switched(fit, 0.5)


def lagged(fit):
    return with_lag(fit, 3e-9, 0.8, 0.2)


@pytest.mark.parametrize("broken, item", [
    (garbled("switched", "current_a", [[[1e-6, 2e-6, 3e-6, 2e-6, 5e-6, 6e-6, 7e-6]]], switched),
     "switched.current_a.0.0.3"),
    (garbled("switched", "current_a", [[[1e-6] * 6]], switched), "switched.current_a.0.0"),
    (garbled("switched", "tau_s", [[0.0]], switched), "switched.tau_s.0.0"),
    (garbled("switched", "static_up_a", [], switched), "switched.static_up_a"),
    (garbled("switched", "band", 9, switched), "switched.band"),
    (garbled("switched", "dump_offset_v", [[[0.0] * 7, [0.0] * 7]], switched), "switched.dump_offset_v.0"),
    (garbled("switched", "dump_gain_a_per_v", [[math.inf]], switched), "switched.dump_gain_a_per_v.0.0"),
    (garbled("switched", "phase_deg", [0.0] + PHASES[1:], switched), "switched.phase_deg.0"),
    (garbled("line_lag", "rise_share", [[0.8, 120.0], [0.8, 0.8]], lagged), "line_lag.rise_share.0.1"),
    (garbled("line_lag", "tau_s", [[3e-9, math.nan], [3e-9, 3e-9]], lagged), "line_lag.tau_s.0.1"),
    (garbled("line_lag", "bands", [4, 3], lagged), "line_lag.bands.1"),
])
def test_garbled_dynamics_tables_name_the_item(broken, item):
    with pytest.raises(model.ModelError, match=item.replace(".", r"\.")):
        model.load_fit(broken)


def test_missing_dynamics_key_is_named():
    fit = switched(ideal_fit())
    del fit["switched"]["tau_s"]
    with pytest.raises(model.ModelError, match=r"switched\.tau_s is missing"):
        model.load_fit(fit)
    fit = lagged(ideal_fit())
    del fit["line_lag"]["fall_share"]
    with pytest.raises(model.ModelError, match=r"line_lag\.fall_share is missing"):
        model.load_fit(fit)


def test_pump_memory_starts_as_in_lock():
    fit = with_switched(ideal_fit(), tau=1e-6)
    loop = model.Loop(fit, FIN, vctrl=LOCK - 30.0 / 360 * PERIOD / GAIN)
    assert loop.pump_memory == pytest.approx(0.0, abs=1e-12)
    loop.run(1, band=4, **HOLD)
    assert 0 < loop.pump_memory < 1e-4
    assert model.Loop(ideal_fit(), FIN, vctrl=LOCK).pump_memory is None
