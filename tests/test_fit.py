import math

import numpy as np
import pytest

from simq import fit, model
from simq.phase import WaveformError

PERIOD = 2e-9


def clock(time, period=PERIOD, delay=0.0, duty=0.5, edge=50e-12, vdd=1.8):
    """Trapezoid clock with rising edges centred at delay + k * period."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return vdd * (rise - fall)


def grid(stop, step=PERIOD / 100):
    return np.arange(0.0, stop + step / 2, step)


def test_edge_samples_read_the_value_at_each_rising_edge():
    time = grid(10 * PERIOD)
    ramp = 1e8 * time
    edges, values = fit.edge_samples(time, clock(time, delay=0.3e-9), ramp, 0.9, 1e-9)
    assert edges[0] == pytest.approx(2.3e-9, abs=1e-13)
    assert np.allclose(values, 1e8 * edges, atol=1e-6)
    with pytest.raises(WaveformError):
        fit.edge_samples(time, np.zeros_like(time), ramp, 0.9)


def test_line_fit_and_bad_points():
    assert fit.line_fit([0, 1, 2], [1, 3, 5]) == pytest.approx((2.0, 1.0))
    for xs, ys in (([1], [1]), ([1, 1], [0, 2]), ([0, 1], [0, math.nan])):
        with pytest.raises(fit.FitError):
            fit.line_fit(xs, ys)


@pytest.mark.parametrize("leak", [0.0, 0.5e-6, -0.5e-6])
def test_capacitance_from_charge_in_and_out(leak):
    capacitance = 1.5e-12
    time = grid(26 * PERIOD, PERIOD / 200)
    current = np.where((time > 4 * PERIOD) & (time <= 14 * PERIOD), 10e-6, 0.0)
    current = np.where((time > 14 * PERIOD) & (time <= 24 * PERIOD), -10e-6, current)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    vctrl = 0.85 + (charge + leak * time) / capacitance
    edges = 0.25 * PERIOD + PERIOD * np.arange(26)
    assert fit.capacitance(time, vctrl, current, edges, 3, 10) == pytest.approx(capacitance, rel=1e-3)
    # a factor of two in the charge shows as a factor of two in the capacitance
    assert fit.capacitance(time, vctrl, 2 * current, edges, 3, 10) == pytest.approx(2 * capacitance, rel=1e-3)
    with pytest.raises(fit.FitError, match="follow the charge"):
        fit.capacitance(time, vctrl, -current, edges, 3, 10)
    with pytest.raises(fit.FitError, match="two windows"):
        fit.capacitance(time, vctrl, current, edges, 10, 10)


def test_window_mean_keeps_the_straddled_interval():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    assert fit.window_mean(time, value, 1.5, 2.5) == pytest.approx(7.5)
    assert fit.window_mean(time, value, 0.0, 4.0) == pytest.approx(2.5)
    with pytest.raises(fit.FitError):
        fit.window_mean(time, value, -1.0, 2.0)


@pytest.mark.parametrize("balance", [88.7, 91.2])
def test_balance_phase(balance):
    phases = [86.0, 94.0]
    currents = [1.2e-6 * (p - balance) for p in phases]
    assert fit.balance_phase(phases, currents) == pytest.approx(balance)
    with pytest.raises(fit.FitError, match="falls"):
        fit.balance_phase(phases, [-c for c in currents])


@pytest.mark.parametrize("step", [-0.041, 0.012])
def test_release_step_takes_out_the_drift(step):
    period = PERIOD
    release = 26 * period
    edges = period * np.arange(1, 42)
    drift = -4.5e5
    values = np.where(edges <= release, 0.92, 0.92 + step + drift * (edges - release))
    # the step settles over two cycles, which the fit skips
    values = np.where((edges > release) & (edges < release + 2 * period), 0.92 + step / 2, values)
    found, slope = fit.release_step(edges, values, release, period)
    assert found == pytest.approx(step, abs=1e-9)
    assert slope == pytest.approx(drift, rel=1e-6)
    with pytest.raises(fit.FitError, match="before"):
        fit.release_step(edges, values, 0.0, period)
    with pytest.raises(fit.FitError, match="after"):
        fit.release_step(edges[:30], values[:30], release, period)


@pytest.mark.parametrize("start", [0.80, 1.05])
def test_settling_finds_the_final_value_and_time_constant(start):
    edges = PERIOD * np.arange(1, 27)
    tau = 23e-9
    values = 0.92 + (start - 0.92) * np.exp(-(edges - edges[0]) / tau)
    final, found = fit.settling(edges, values, edges[-1])
    assert final == pytest.approx(0.92, abs=1e-3)
    assert found == pytest.approx(tau, rel=0.03)
    with pytest.raises(fit.FitError, match="too little"):
        fit.settling(edges, np.full_like(edges, 0.92), edges[-1])


def test_integrator_rate_and_balance():
    duties = [0.41, 0.61]
    slopes = [-1e7 * (d - 0.51) for d in duties]
    rate, balance = fit.integrator_rate(duties, slopes)
    assert rate == pytest.approx(-1e7)
    assert balance == pytest.approx(0.51)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.integrator_rate(duties, [-s for s in slopes])


@pytest.mark.parametrize("duty", [0.42, 0.55])
def test_mean_duty(duty):
    time = grid(8 * PERIOD, PERIOD / 400)
    assert fit._mean_duty(time, clock(time, duty=duty), 0.9, PERIOD, 7.5 * PERIOD, "clock") == pytest.approx(
        duty, abs=2e-3)
    with pytest.raises(fit.FitError, match="rising edges"):
        fit._mean_duty(time, np.zeros_like(time), 0.9, 0.0, time[-1], "clock")


def test_delay_points():
    points = fit.delay_points(1.71)
    assert points[0] == 0.0 and points[-1] == 1.71
    assert all(b > a for a, b in zip(points, points[1:]))
    assert fit.delay_points(1.8, (0.62, 0.95)) == [0.62, 0.7, 0.8, 0.9, 0.95]
    for bad in ((0.9, 0.6), (-0.1, 0.5), (0.5, 1.9)):
        with pytest.raises(fit.FitError):
            fit.delay_points(1.8, bad)


def test_deck_text_sets_parameters_and_control(tmp_path):
    where = fit.Setting("tt", 1.8, 27, tmp_path, "* models\n")
    text = fit.deck_text("detector", where, {"vforce": 0.7}, control=["run"])
    assert text.splitlines()[0].startswith("SIMQ loop model")
    assert ".include ../spice/" not in text
    assert "vforce=0.7" in text
    assert text.rstrip().endswith(".end") and text.count(".control") == 1
    with pytest.raises(fit.FitError, match="parameter nothing"):
        fit.deck_text("detector", where, {"nothing": 1.0})
    with pytest.raises(fit.FitError, match="missing"):
        fit.deck_text("absent", where)


def test_transients_write_one_file_a_case():
    lines = fit.transients([{"name": "a", "params": {"fin": 5e8}, "step": 1e-11, "stop": 2e-8},
                            {"name": "b", "alters": ["alter vx dc = 1"], "step": 1e-11, "stop": 2e-8}], "v(i)")
    assert "alterparam fin = 500000000" in lines and lines.count("reset") == 1
    assert "wrdata a.txt v(i)" in lines and "wrdata b.txt v(i)" in lines


def test_measure_refuses_unknown_parts_and_bands():
    with pytest.raises(fit.FitError, match="unknown parts"):
        fit.measure("tt", parts=["delay", "pll"])
    with pytest.raises(fit.FitError, match="bands"):
        fit.measure("tt", parts=["delay"], bands=[8])
    with pytest.raises(fit.FitError, match="unknown corner"):
        fit.measure("nokit", parts=["sensor"])


def test_sensor_only_fit_is_nominal_and_loads(tmp_path):
    found = fit.measure("tt", tmp_path, parts=["sensor"])
    assert found["sensor"]["nominal"] and "nominal" in found["note"]
    assert model.load_fit(found)["parts"] == ["sensor"]


@pytest.mark.spice
def test_pump_on_one_band_and_range(tmp_path):
    where = fit.setting("tt", tmp_path)
    table = fit.measure_pump(where, [4], 0.6, 1.1)
    # the sweep runs on the vdd / PUMP_STEPS grid and covers the range asked for
    assert table["vctrl_v"][0] <= 0.6 + 1e-9 and table["vctrl_v"][-1] >= 1.1 - 1e-9
    assert table["vctrl_v"][-1] - table["vctrl_v"][0] < 0.5 + 2 * 1.8 / fit.PUMP_STEPS
    up, down = table["up_a"][0], table["down_a"][0]
    assert all(50e-6 < i < 300e-6 for i in up + down)
    assert max(abs(a - b) / (a + b) * 2 for a, b in zip(up, down)) < 0.05
