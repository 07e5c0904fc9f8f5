import copy
import json
import math

import pytest

from simq import model

VDD = 1.8
FIN = 500e6
PERIOD = 1 / FIN
GAIN = 200e-12
CURRENT = 100e-6
LOOP_GAIN = 0.05
CAPACITANCE = 4 * GAIN * CURRENT / LOOP_GAIN
LOCK = 0.9
LSB = 0.0044
POINTS = [round(0.1 * k, 2) for k in range(19)]


def ideal_fit(gain=GAIN, up=CURRENT, down=CURRENT, offset_deg=0.0, bands=(3, 4)):
    """Linear delay through T/4 at 0.9 V, flat pump currents, no release step."""
    rise = {b: [PERIOD / 4 + 40e-12 * (b - 4) + gain * (LOCK - v) for v in POINTS] for b in bands}
    return {
        "corner": "tt", "vdd": VDD, "source": "ideal", "run": "written by the test",
        "delay": {"bands": list(bands), "vctrl_v": POINTS,
                  "rise_s": [rise[b] for b in bands], "fall_s": [rise[b] for b in bands]},
        "pump": {"bands": list(bands), "vctrl_v": POINTS,
                 "up_a": [[up] * len(POINTS) for _ in bands],
                 "down_a": [[down] * len(POINTS) for _ in bands]},
        "trim": {"bands": list(bands), "codes": model.TRIM_CODES, "vctrl_v": 0.85,
                 "current_a": [[code * LSB * CURRENT for code in model.TRIM_CODES] for _ in bands],
                 "icp_a": [CURRENT for _ in bands]},
        "preset": {"search_v": 0.95, "tau_s": 2e-9, "release_step_v": -0.04},
        "loop_capacitor": {"capacitance_f": CAPACITANCE, "vctrl_v": 0.85},
        "detector": {"fin_hz": [FIN], "offset_deg": [offset_deg]},
        "dcc": {"fin_hz": [FIN], "vdcc_v": [0.5, 0.9, 1.3], "duty": [[0.40, 0.48, 0.56]],
                "duty_in": 0.45, "input_gain": [1.0], "rate_v_per_s": -12.5e6,
                "balance_duty": 0.5, "preset_v": 0.9},
        "sensor": {"nominal": True, "latch_poles_s": [8e-9, 12e-9], "xor_poles_s": [8e-9, 12e-9],
                   "vctrl_pole_s": 7.5e-9,
                   "taps": {"001": 10 / 36, "010": 24 / 36, "011": 13 / 36, "100": 21 / 36}},
    }


HOLD = dict(trim=0, swap=0, preset=0, dcc_en=0, sel=0, pd=0)


def error_deg(loop):
    return loop.phase_deg - 90.0


def step_response(fit, start_deg, cycles):
    start = LOCK - start_deg / 360 * PERIOD / GAIN
    loop = model.Loop(fit, FIN, vctrl=start)
    errors = [error_deg(loop)]
    for _ in range(cycles):
        loop.run(2, band=4, **HOLD)
        errors.append(error_deg(loop))
    return errors


def test_first_order_step_follows_closed_form():
    errors = step_response(ideal_fit(), 30.0, 40)
    assert errors[0] == pytest.approx(30.0, abs=1e-6)
    for n, error in enumerate(errors):
        assert error == pytest.approx(30.0 * (1 - LOOP_GAIN) ** n, abs=0.3)


@pytest.mark.parametrize("wrong", [2 * LOOP_GAIN, LOOP_GAIN / 2, -LOOP_GAIN])
def test_tolerance_separates_a_doubled_pump_and_a_swapped_sign(wrong):
    errors = step_response(ideal_fit(), 30.0, 40)
    assert max(abs(e - 30.0 * (1 - wrong) ** n) for n, e in enumerate(errors)) > 10 * 0.3


def test_doubled_pump_doubles_the_loop_gain():
    errors = step_response(ideal_fit(up=2 * CURRENT, down=2 * CURRENT), 30.0, 20)
    for n, error in enumerate(errors):
        assert error == pytest.approx(30.0 * (1 - 2 * LOOP_GAIN) ** n, abs=0.6)


def test_delay_rising_with_vctrl_is_refused():
    with pytest.raises(model.ModelError, match="delay rises with vctrl"):
        model.load_fit(ideal_fit(gain=-GAIN))


def test_bandwidth_formula_and_step_agree():
    fit = ideal_fit()
    formula = model.bandwidth_ratio(fit, FIN, 4, LOCK)
    assert formula == pytest.approx(2 / math.pi * GAIN * CURRENT / CAPACITANCE, rel=1e-9)
    assert formula == pytest.approx(LOOP_GAIN / (2 * math.pi), rel=1e-9)
    measured = model.measured_bandwidth_ratio(fit, FIN, 4)
    assert measured == pytest.approx(formula, rel=1e-4)


def test_bandwidth_follows_pump_current():
    single = model.bandwidth_ratio(ideal_fit(), FIN, 4, LOCK)
    double = model.bandwidth_ratio(ideal_fit(up=2 * CURRENT, down=2 * CURRENT), FIN, 4, LOCK)
    assert double == pytest.approx(2 * single, rel=1e-9)
    measured = model.measured_bandwidth_ratio(ideal_fit(up=2 * CURRENT, down=2 * CURRENT), FIN, 4)
    assert measured == pytest.approx(double, rel=1e-3)


@pytest.mark.parametrize("phase, duty", [(45, 0.25), (90, 0.5), (135, 0.75), (300, 1 / 3)])
def test_xor_duty(phase, duty):
    lag = phase / 360 * PERIOD
    assert model.xor_duty(0.0, PERIOD / 2, lag, lag + PERIOD / 2, PERIOD) == pytest.approx(duty, abs=1e-12)


@pytest.mark.parametrize("phase, dec", [(45, 0), (85, 0), (95, 1), (135, 1), (300, 0)])
def test_band_search_code_reads_xor(phase, dec):
    fit = ideal_fit()
    lag = phase / 360 * PERIOD
    flat = [[lag + 40e-12 * (b - 4)] * len(POINTS) for b in (3, 4)]
    fit["delay"]["rise_s"] = fit["delay"]["fall_s"] = flat
    loop = model.Loop(fit, FIN, vctrl=0.9)
    assert loop.phase_deg == pytest.approx(phase, abs=1e-6)
    assert loop.decide(0b101) == dec


def test_latch_reads_both_intervals_and_swap_is_exact_negative():
    a, b, c = 3e-12, -5e-12, 7e-12
    period = 1.25e-9
    i, q, ib, qb = 0.0, period / 4 + a, period / 2 + b, 3 * period / 4 + c
    plain = model.latch_duty([i, ib], [q, qb], period)
    swapped = model.latch_duty([q, qb], [ib, i + period], period)
    assert plain == pytest.approx(0.5 + (a + c - b) / period, abs=1e-12)
    assert swapped == pytest.approx(0.5 - (a + c - b) / period, abs=1e-12)
    assert plain + swapped == pytest.approx(1.0, abs=1e-12)
    # the other order of the unequal offsets
    q, qb = period / 4 + c, 3 * period / 4 + a
    assert model.latch_duty([i, ib], [q, qb], period) == pytest.approx(0.5 + (a + c - b) / period, abs=1e-12)


def test_latch_points_the_wrong_way_past_half_a_period():
    period = 1.25e-9
    delay = 0.6 * period
    assert model.latch_duty([0, period / 2], [delay, period / 2 + delay], period) == pytest.approx(
        (2 * delay - period) / period, abs=1e-12)


@pytest.mark.parametrize("phase", [88.9, 89.5, 90.5, 91.1])
def test_sensor_offsets_are_referred_to_q(phase):
    offsets = (0.8, -0.8)
    vctrl = LOCK - (phase - 90) / 360 * PERIOD / GAIN
    for swap in (0, 1):
        loop = model.Loop(ideal_fit(), FIN, vctrl=vctrl, sensor_offset_deg=offsets)
        # pd holds vctrl, so the filters settle on one phase
        loop.run(400, band=4, trim=0, swap=swap, preset=0, dcc_en=0, sel=0, pd=1)
        read = loop.decide(0)
        if swap:
            read = 1 - read
        assert read == int(phase + offsets[swap] > 90)


@pytest.mark.parametrize("code", [5, -5, 7, -8])
def test_trim_moves_lock_by_its_share_of_the_pump(code):
    fit = ideal_fit()
    untrimmed = model.lock_vctrl(fit, FIN, 4)
    trimmed = model.lock_vctrl(fit, FIN, 4, trim=code)
    loop = model.Loop(fit, FIN, vctrl=untrimmed)
    shift = (loop.delays(4, trimmed)[0] - loop.delays(4, untrimmed)[0]) * 360 / PERIOD
    assert shift == pytest.approx(-90 * code * LSB, rel=1e-3)
    loop.run(600, band=4, trim=code, swap=0, preset=0, dcc_en=0, sel=0, pd=0)
    assert loop.phase_deg - 90 == pytest.approx(-90 * code * LSB, abs=0.01)


@pytest.mark.parametrize("code", [1, -1, 5, -8])
def test_trim_step_reads_the_lock_shift_a_code(code):
    assert model.trim_step_deg(ideal_fit(), FIN, 4, code) == pytest.approx(-90 * LSB, rel=1e-3)
    doubled = ideal_fit()
    doubled["trim"]["current_a"] = [[2 * value for value in row] for row in doubled["trim"]["current_a"]]
    assert model.trim_step_deg(doubled, FIN, 4, code) == pytest.approx(-180 * LSB, rel=1e-3)


def test_trim_step_needs_a_code_step_and_a_lock():
    with pytest.raises(model.ModelError, match="other than 0"):
        model.trim_step_deg(ideal_fit(), FIN, 4, 0)
    with pytest.raises(model.ModelError, match="other than 0"):
        model.trim_step_deg(ideal_fit(), FIN, 4, 1.0)
    # half of T/4 more delay everywhere leaves no lock in the table
    late = ideal_fit()
    late["delay"]["rise_s"] = [[value + PERIOD / 8 for value in row] for row in late["delay"]["rise_s"]]
    late["delay"]["fall_s"] = late["delay"]["rise_s"]
    with pytest.raises(model.ModelError, match="does not lock"):
        model.trim_step_deg(late, FIN, 4, 2)


def test_detector_offset_moves_lock():
    loop = model.Loop(ideal_fit(offset_deg=1.5), FIN, vctrl=0.8)
    loop.run(800, band=4, **HOLD)
    assert loop.phase_deg == pytest.approx(91.5, abs=0.01)


def test_pump_mismatch_moves_lock():
    loop = model.Loop(ideal_fit(up=1.02 * CURRENT, down=0.98 * CURRENT), FIN, vctrl=0.8)
    loop.run(800, band=4, **HOLD)
    # the xor duty settles at I_dn / (I_up + I_dn)
    assert loop.phase_deg == pytest.approx(180 * 0.98 / 2.0, abs=0.01)


def test_preset_holds_search_voltage_and_release_steps():
    loop = model.Loop(ideal_fit(), FIN, vctrl=0.5)
    loop.run(200, band=4, trim=3, swap=0, preset=1, dcc_en=0, sel=0, pd=0)
    assert loop.vctrl == pytest.approx(0.95, abs=1e-6)
    held = loop.vctrl
    loop.half_period(band=4, trim=0, swap=0, preset=0, dcc_en=0, sel=0, pd=1)
    assert loop.vctrl - held == pytest.approx(-0.04, abs=1e-9)
    loop.half_period(band=4, trim=0, swap=0, preset=0, dcc_en=0, sel=0, pd=1)
    assert loop.vctrl - held == pytest.approx(-0.04, abs=1e-9)


def test_dcc_settles_at_balance_and_presets_while_disabled():
    loop = model.Loop(ideal_fit(), FIN, vctrl=LOCK)
    assert loop.vdcc == 0.9
    assert loop.duty == pytest.approx(0.48)
    loop.run(4000, band=4, trim=0, swap=0, preset=0, dcc_en=1, sel=0, pd=0)
    assert loop.duty == pytest.approx(0.5, abs=1e-4)
    assert loop.vdcc == pytest.approx(1.0, abs=2e-3)
    loop.run(1, band=4, **HOLD)
    assert loop.vdcc == 0.9


@pytest.mark.parametrize("sel, below, above", [(0b001, 0.45, 0.55), (0b011, 0.6, 0.7),
                                                (0b100, 1.0, 1.1), (0b010, 1.15, 1.25)])
def test_window_codes_compare_filtered_vctrl(sel, below, above):
    for vctrl, expected in ((below, 0), (above, 1)):
        loop = model.Loop(ideal_fit(), FIN, vctrl=vctrl)
        assert loop.clk8_cycle(band=4, trim=0, swap=0, preset=0, dcc_en=0, sel=sel, pd=1) == expected


def test_partial_fit_works_for_its_parts_and_names_the_rest():
    fit = ideal_fit()
    for part in ("dcc", "trim", "preset"):
        del fit[part]
    loop = model.Loop(fit, FIN, vctrl=0.8)
    loop.run(20, band=4, **HOLD)
    with pytest.raises(model.ModelError, match="dcc"):
        loop.half_period(band=4, trim=0, swap=0, preset=0, dcc_en=1, sel=0, pd=0)
    with pytest.raises(model.ModelError, match="trim"):
        loop.half_period(band=4, trim=2, swap=0, preset=0, dcc_en=0, sel=0, pd=0)
    with pytest.raises(model.ModelError, match="preset"):
        loop.half_period(band=4, trim=0, swap=0, preset=1, dcc_en=0, sel=0, pd=0)
    with pytest.raises(model.ModelError, match="no band 6"):
        loop.half_period(band=6, trim=0, swap=0, preset=0, dcc_en=0, sel=0, pd=0)
    narrow = ideal_fit()
    for part in ("delay", "pump"):
        narrow[part]["vctrl_v"] = POINTS[6:12]
        for key in ("rise_s", "fall_s", "up_a", "down_a"):
            if key in narrow[part]:
                narrow[part][key] = [row[6:12] for row in narrow[part][key]]
    model.Loop(narrow, FIN, vctrl=0.8)
    with pytest.raises(model.ModelError, match="delay.rise_s of band 4 covers 0.6 to 1.1 V"):
        model.Loop(narrow, FIN, vctrl=0.3)


def without(fit, part, key):
    broken = copy.deepcopy(fit)
    del broken[part][key]
    return broken


def changed(fit, part, key, value):
    broken = copy.deepcopy(fit)
    broken[part][key] = value
    return broken


def dipped_trim(dip_lsb):
    """The ideal trim table with code -1's current above code 0's by dip_lsb steps, as measured from code 0."""
    fit = ideal_fit()
    for row in fit["trim"]["current_a"]:
        row[7] = dip_lsb * LSB * CURRENT
    return fit


def test_trim_table_takes_a_dead_code_and_refuses_a_falling_step():
    loop = model.Loop(dipped_trim(0.04), FIN, vctrl=0.9)
    assert loop.trim_current(-2, 4) < 0 < loop.trim_current(-1, 4) < loop.trim_current(1, 4)
    with pytest.raises(model.ModelError, match=r"trim\.current_a\.0\.8: trim current falls"):
        model.load_fit(dipped_trim(0.6))


@pytest.mark.parametrize("broken, item", [
    (without(ideal_fit(), "pump", "down_a"), "pump.down_a"),
    (without(ideal_fit(), "delay", "vctrl_v"), "delay.vctrl_v"),
    (without(ideal_fit(), "dcc", "rate_v_per_s"), "dcc.rate_v_per_s"),
    ({k: v for k, v in ideal_fit().items() if k != "vdd"}, "vdd"),
    (changed(ideal_fit(), "delay", "rise_s", [[1e-10] * 5, [2e-10] * 5]), "delay.rise_s.0"),
    (changed(ideal_fit(), "pump", "up_a", [[1e-4] * 19, [1e-4] * 18 + ["x"]]), "pump.up_a.1.18"),
    (changed(ideal_fit(), "pump", "down_a", [[1e-4] * 19, [1e-4] * 18 + [math.nan]]), "pump.down_a.1.18"),
    (changed(ideal_fit(), "delay", "vctrl_v", POINTS[:5] + [0.3] + POINTS[6:]), "delay.vctrl_v.5"),
    (changed(ideal_fit(), "trim", "codes", list(range(16))), "trim.codes"),
    (changed(ideal_fit(), "trim", "current_a", [list(reversed(r)) for r in ideal_fit()["trim"]["current_a"]]),
     "trim.current_a"),
    (changed(ideal_fit(), "delay", "bands", [4, 3]), "delay.bands.1"),
    (changed(ideal_fit(), "loop_capacitor", "capacitance_f", -1e-12), "loop_capacitor.capacitance_f"),
    (changed(ideal_fit(), "dcc", "duty", [[0.56, 0.48, 0.40]]), "dcc.duty"),
    (changed(ideal_fit(), "sensor", "taps", {"001": 0.3}), "sensor.taps.010"),
])
def test_garbled_or_missing_tables_name_the_item(broken, item):
    with pytest.raises(model.ModelError, match=item.replace(".", r"\.")):
        model.load_fit(broken)


def test_fit_files(tmp_path):
    path = tmp_path / "fit.json"
    with pytest.raises(model.ModelError, match="missing"):
        model.load_fit(path)
    path.write_text("{not json")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_fit(path)
    path.write_text(json.dumps(ideal_fit()))
    fit = model.load_fit(path)
    assert fit["parts"] == [part for part in model.PARTS if part in ideal_fit()]
    with pytest.raises(model.ModelError, match="none of the parts"):
        model.load_fit({"corner": "tt", "vdd": 1.8, "source": "ideal", "run": "test"})


def test_bad_controls_are_refused():
    loop = model.Loop(ideal_fit(), FIN, vctrl=0.9)
    with pytest.raises(ValueError, match="trim"):
        loop.half_period(band=4, trim=8, swap=0, preset=0, dcc_en=0, sel=0, pd=0)
    with pytest.raises(ValueError, match="swap"):
        loop.half_period(band=4, trim=0, swap=2, preset=0, dcc_en=0, sel=0, pd=0)


def test_clk8_cycle_is_sixteen_half_periods():
    loop = model.Loop(ideal_fit(), FIN, vctrl=0.9)
    loop.clk8_cycle(band=4, **HOLD)
    assert loop.halves == 16
    assert loop.time == pytest.approx(8 * PERIOD)
