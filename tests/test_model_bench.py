import importlib.util
from pathlib import Path

import pytest

from simq import model
from test_model import FIN, LOCK, ideal_fit

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def result(fin, band, landing, locked=True, trim=0):
    return {"fin": fin, "band": band, "landing_vctrl": landing, "locked": locked, "trim": trim}


def test_rates_cover_the_input_range_in_fine_steps(bench):
    assert bench.RATES[0] == 500e6 and bench.RATES[-1] == pytest.approx(800e6)
    assert max(b - a for a, b in zip(bench.RATES, bench.RATES[1:])) <= 10e6 + 1


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_picks_the_lowest_and_highest_bandwidth_in_either_order(bench, order):
    fit = ideal_fit(bands=(3, 4))
    # band 3 is 40 ps faster, so it locks lower in vctrl with the same gain; a lower pump
    # current on band 3 makes its bandwidth the lowest
    fit["pump"]["up_a"][0] = [0.5 * i for i in fit["pump"]["up_a"][0]]
    fit["pump"]["down_a"][0] = [0.5 * i for i in fit["pump"]["down_a"][0]]
    rows = [result(FIN, 4, LOCK), result(FIN, 3, model.lock_vctrl(fit, FIN, 3))][::order]
    figures, found, unlocked = bench.sweep_figures(fit, rows)
    full = model.bandwidth_ratio(fit, FIN, 4, LOCK)
    assert figures["bw_ratio_max"] == pytest.approx(full, rel=1e-9)
    assert figures["bw_ratio_min"] == pytest.approx(full / 2, rel=1e-3)
    assert figures["bw_step_disagreement_pct"] < 1.0
    assert figures["landing_vctrl_max"] == pytest.approx(LOCK)
    assert figures["landing_vctrl_min"] == pytest.approx(LOCK - 40e-12 / 200e-12, abs=1e-3)
    assert figures["rates_unlocked"] == 0 and not unlocked


def test_landing_margins_use_supply_ratio_taps(bench):
    fit = ideal_fit()
    figures, _, _ = bench.sweep_figures(fit, [result(FIN, 4, LOCK)])
    assert figures["landing_inner_margin_mv"] == pytest.approx(1e3 * min(LOCK - 13 / 36 * 1.8,
                                                                         21 / 36 * 1.8 - LOCK))
    assert figures["landing_window_margin_mv"] == pytest.approx(1e3 * min(LOCK - 10 / 36 * 1.8,
                                                                          24 / 36 * 1.8 - LOCK))


def test_unlocked_rates_are_counted_and_none_locked_fails(bench):
    fit = ideal_fit()
    figures, _, unlocked = bench.sweep_figures(fit, [result(FIN, 4, LOCK), result(FIN, 4, 0.3, locked=False)])
    assert figures["rates_unlocked"] == 1 and unlocked == [FIN]
    with pytest.raises(model.ModelError, match="no input rate locked"):
        bench.sweep_figures(fit, [result(FIN, 4, 0.3, locked=False)])


def test_ringing_rates_are_counted_and_left_out_of_the_step_check(bench, monkeypatch):
    fit = ideal_fit()
    rows = [result(FIN, 4, LOCK), result(FIN, 4, LOCK)]
    calls = []

    def measured(*args, **kwargs):
        calls.append(args)
        if len(calls) == 1:
            raise model.RingingError("the step response at band 4 crosses zero")
        return model.bandwidth_ratio(fit, FIN, 4, LOCK) * 1.1

    monkeypatch.setattr(model, "measured_bandwidth_ratio", measured)
    figures, _, _ = bench.sweep_figures(fit, rows)
    assert figures["bw_step_ringing_rates"] == 1
    assert figures["bw_step_disagreement_pct"] == pytest.approx(10.0, rel=1e-6)
    calls.clear()
    monkeypatch.setattr(model, "measured_bandwidth_ratio",
                        lambda *a, **k: (_ for _ in ()).throw(model.RingingError("crosses zero")))
    figures, _, _ = bench.sweep_figures(fit, rows)
    assert figures["bw_step_ringing_rates"] == 2 and "bw_step_disagreement_pct" not in figures
    monkeypatch.setattr(model, "measured_bandwidth_ratio",
                        lambda *a, **k: (_ for _ in ()).throw(model.ModelError("band 4 does not lock")))
    with pytest.raises(model.ModelError, match="does not lock"):
        bench.sweep_figures(fit, rows)
