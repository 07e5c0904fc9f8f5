import concurrent.futures
import copy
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


def test_cold_start_figures_name_each_end_of_the_range(bench):
    results = [result(500e6, 4, LOCK), result(650e6, 2, LOCK), result(800e6, 6, 0.3, locked=False)]
    assert bench.cold_start_figures(results) == {"cold_start_locked_500_mhz": 1, "cold_start_locked_800_mhz": 0}
    assert bench.cold_start_figures(results[::-1]) == {"cold_start_locked_500_mhz": 1, "cold_start_locked_800_mhz": 0}
    results[0]["locked"], results[2]["locked"] = False, True
    assert bench.cold_start_figures(results) == {"cold_start_locked_500_mhz": 0, "cold_start_locked_800_mhz": 1}


def test_cold_start_figures_fail_without_an_end_rate(bench):
    with pytest.raises(model.ModelError, match="800 MHz"):
        bench.cold_start_figures([result(500e6, 4, LOCK)])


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


def test_search_follows_the_decisions_from_band_4(bench):
    # slower bands lag more; band 4 is too slow, 2 is fast and 3 is fast
    tried, ended = bench.search_bands(lambda band: 57.0 + 10.0 * band)
    assert tried == {2, 3, 4} and ended == {3}
    # a swapped sign sends the search the other way
    tried, ended = bench.search_bands(lambda band: 127.0 - 10.0 * band)
    assert tried == {4, 6, 7} and ended == {7}


def test_search_can_end_on_a_band_it_never_tried(bench):
    tried, ended = bench.search_bands(lambda band: 120.0)
    assert ended == {0} and tried == {0, 1, 2, 4}


def test_search_follows_a_decision_near_90_degrees_both_ways(bench):
    tried, ended = bench.search_bands(lambda band: {4: 89.0}.get(band, 60.0 + 10.0 * band), margin=2.0)
    assert tried == {2, 3, 4, 5, 6} and ended == {2, 3, 4}
    tried, ended = bench.search_bands(lambda band: {4: 87.0}.get(band, 60.0 + 10.0 * band), margin=2.0)
    assert 2 not in tried


def test_search_leaves_a_branch_at_a_band_not_measured(bench):
    tried, ended = bench.search_bands(lambda band: 80.0 if band == 4 else None)
    assert tried == {4, 6} and ended == set()


INNER = (0.65, 1.05)


def test_guard_moves_up_below_the_inner_window_and_stops_inside(bench):
    locks = {4: 0.60, 5: 0.80}
    assert bench.guard_bands(locks.get, 4, INNER) == {4, 5}
    locks = {4: 1.10, 3: 0.80}
    assert bench.guard_bands(locks.get, 4, INNER) == {3, 4}


def test_guard_never_moves_back_and_moves_at_most_twice(bench):
    locks = {4: 0.60, 5: 1.10}
    assert bench.guard_bands(locks.get, 4, INNER) == {4, 5}
    locks = {2: 0.60, 3: 0.60, 4: 0.60, 5: 0.60}
    assert bench.guard_bands(locks.get, 2, INNER) == {2, 3, 4}


def test_guard_near_a_tap_and_without_a_lock_follows_both_moves(bench):
    locks = {4: 0.66, 5: 0.80}
    assert bench.guard_bands(locks.get, 4, INNER, margin=0.02) == {4, 5}
    assert bench.guard_bands(locks.get, 4, INNER, margin=0.005) == {4}
    locks = {4: None, 3: 0.8, 5: 0.8}
    assert bench.guard_bands(lambda band: locks[band], 4, INNER) == {3, 4, 5}


def test_guard_stops_at_a_band_not_measured(bench):
    def lock(band):
        if band != 4:
            raise KeyError(band)
        return 0.5
    assert bench.guard_bands(lock, 4, INNER) == {4, 5}


def test_visited_bands_follow_band_4s_decision(bench):
    fit = ideal_fit(bands=(3, 4))
    # band 4 holds T/4 at 0.9 V, so at a search voltage of 1.1 V it reads 7 degrees fast and the
    # search tries band 6 next; 80 ps more delay makes it 7 degrees slow, and the search tries 2
    fit["preset"]["search_v"] = 1.1
    assert bench.visited_bands(fit, [FIN]) == {4, 6}
    slow = copy.deepcopy(fit)
    for key in ("rise_s", "fall_s"):
        slow["delay"][key] = [[value + 80e-12 for value in row] for row in slow["delay"][key]]
    assert bench.visited_bands(slow, [FIN]) == {2, 4}


def test_next_bands_follow_the_search_bit_by_bit(bench):
    assert bench.next_bands(4) == {2, 6}
    assert bench.next_bands(6) == {5, 7}
    assert bench.next_bands(2) == {1, 3}
    assert all(bench.next_bands(band) == set() for band in (0, 1, 3, 5, 7))
    # every band the search can try from band 4 is reached, and none twice
    reached, front = {4}, {4}
    while front:
        front = set().union(*(bench.next_bands(band) for band in front))
        assert not front & reached
        reached |= front
    assert reached == set(range(1, 8))


def part_fit(parts, seconds, netlists, **keys):
    fit = {"corner": "tt", "vdd": 1.8, "temp": 27.0, "view": "extracted line, capacitance only",
           "seconds": dict(zip(parts, seconds)), "netlists": netlists, **keys}
    fit.update({part: {"part": part} for part in parts})
    return fit


def test_merged_takes_each_part_once_in_order_and_every_netlist(bench):
    main = part_fit(("trim", "preset", "dcc", "sensor"), (3.0, 26.0, 24.0, 0.0),
                    {"b.sp": "2" * 64, "a.sp": "1" * 64}, note="nominal sensor")
    other = part_fit(("switched", "detector"), (70.0, 0.0), {"c.sp": "3" * 64, "a.sp": "1" * 64})
    both = bench.merged(main, other)
    assert list(both["seconds"]) == ["trim", "preset", "switched", "detector", "dcc", "sensor"]
    assert both["seconds"]["switched"] == 70.0 and both["seconds"]["dcc"] == 24.0
    assert both["switched"] == {"part": "switched"} and both["trim"] == {"part": "trim"}
    assert list(both["netlists"]) == ["a.sp", "b.sp", "c.sp"] and both["note"] == "nominal sensor"


@pytest.mark.parametrize("key, value", [("corner", "ss"), ("vdd", 1.71), ("view", "schematic")])
def test_merged_refuses_fits_of_other_corners_or_views(bench, key, value):
    main = part_fit(("trim",), (3.0,), {"a.sp": "1" * 64})
    other = part_fit(("switched",), (70.0,), {"c.sp": "3" * 64}, **{key: value})
    with pytest.raises(bench.block_fit.FitError, match=key):
        bench.merged(main, other)
    with pytest.raises(bench.block_fit.FitError, match=key):
        bench.merged(other, main)


def band_table(band, points=(0.0, 0.9, 1.8)):
    delay = {"bands": [band], "vctrl_v": list(points), "rise_s": [[1e-10 * (band + 1)] * len(points)],
             "fall_s": [[1e-10 * (band + 1)] * len(points)]}
    pump = {"bands": [band], "vctrl_v": list(points), "up_a": [[1e-4] * len(points)],
            "down_a": [[1e-4] * len(points)]}
    return delay, pump


def test_band_tables_measure_each_band_once_and_merge_in_order(bench, monkeypatch, tmp_path):
    measured = []

    def delay(place, bands, points):
        measured.append(bands[0])
        return band_table(bands[0], points)[0]

    monkeypatch.setattr(bench.block_fit, "measure_delay", delay)
    monkeypatch.setattr(bench.block_fit, "measure_pump", lambda place, bands: band_table(bands[0])[1])
    monkeypatch.setattr(bench.block_fit, "delay_points", lambda vdd: [0.0, 0.9, 1.8])
    where = bench.block_fit.Setting("tt", 1.8, 27.0, tmp_path, "")
    tables = {}
    bench.band_tables(where, [6, 4], tables)
    found_delay, found_pump = bench.band_tables(where, [4, 5], tables)
    assert measured == [4, 6, 5]
    assert found_delay["bands"] == [4, 5, 6] and found_pump["bands"] == [4, 5, 6]
    assert [row[0] for row in found_delay["rise_s"]] == pytest.approx([5e-10, 6e-10, 7e-10])


def fake_band_measures(bench, monkeypatch, tmp_path, delay):
    """The bench's band measurements replaced by delay and a flat pump, and a setting in tmp_path."""
    monkeypatch.setattr(bench.block_fit, "measure_delay", delay)
    monkeypatch.setattr(bench.block_fit, "measure_pump", lambda place, bands: band_table(bands[0])[1])
    monkeypatch.setattr(bench.block_fit, "delay_points", lambda vdd: [0.0, 0.9, 1.8])
    return bench.block_fit.Setting("tt", 1.8, 27.0, tmp_path, "")


def test_band_tables_in_a_pool_take_a_band_already_running_and_merge_in_order(bench, monkeypatch, tmp_path):
    measured = []

    def delay(place, bands, points):
        measured.append(bands[0])
        assert place.folder == tmp_path / f"band{bands[0]}"
        return band_table(bands[0], points)[0]

    where = fake_band_measures(bench, monkeypatch, tmp_path, delay)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        # band 4 was submitted before and is not measured again; 7 and 5 run in the pool
        first = {4: pool.submit(bench.band_table, where, 4, [0.0, 0.9, 1.8])}
        tables = {}
        found_delay, found_pump = bench.band_tables(where, [7, 4, 5], tables, pool, first)
    assert sorted(measured) == [4, 5, 7] and len(measured) == 3
    assert found_delay["bands"] == [4, 5, 7] and found_pump["bands"] == [4, 5, 7]
    assert [row[0] for row in found_delay["rise_s"]] == pytest.approx([5e-10, 6e-10, 8e-10])


def test_band_tables_in_a_pool_fail_with_a_band_that_fails(bench, monkeypatch, tmp_path):
    def delay(place, bands, points):
        if bands[0] == 6:
            raise bench.block_fit.FitError("band 6 did not go flat")
        return band_table(bands[0], points)[0]

    where = fake_band_measures(bench, monkeypatch, tmp_path, delay)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(bench.block_fit.FitError, match="band 6 did not go flat"):
            bench.band_tables(where, [5, 6], {}, pool)


def test_band_tables_refuse_pump_sweeps_on_other_points(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench.block_fit, "measure_delay", lambda place, bands, points: band_table(bands[0])[0])
    monkeypatch.setattr(bench.block_fit, "measure_pump",
                        lambda place, bands: band_table(bands[0], (0.0, 0.9 + 0.1 * bands[0], 1.8))[1])
    monkeypatch.setattr(bench.block_fit, "delay_points", lambda vdd: [0.0, 0.9, 1.8])
    where = bench.block_fit.Setting("tt", 1.8, 27.0, tmp_path, "")
    with pytest.raises(bench.block_fit.FitError, match="other points"):
        bench.band_tables(where, [3, 4], {})


def test_band_tables_take_the_delay_points_that_were_measured(bench, monkeypatch, tmp_path):
    # the settled delay table runs on its own points, not on the grid it was asked for
    measured = (0.5, 0.65, 0.95, 1.05, 1.2)
    monkeypatch.setattr(bench.block_fit, "measure_delay", lambda place, bands, points: band_table(bands[0], measured)[0])
    monkeypatch.setattr(bench.block_fit, "measure_pump", lambda place, bands: band_table(bands[0])[1])
    monkeypatch.setattr(bench.block_fit, "delay_points", lambda vdd: [0.0, 0.9, 1.8])
    where = bench.block_fit.Setting("tt", 1.8, 27.0, tmp_path, "")
    found_delay, _ = bench.band_tables(where, [2, 3], {})
    assert found_delay["vctrl_v"] == list(measured)
    assert all(len(row) == len(measured) for row in found_delay["rise_s"])
    monkeypatch.setattr(bench.block_fit, "measure_delay",
                        lambda place, bands, points: band_table(bands[0], measured[bands[0] - 2:])[0])
    with pytest.raises(bench.block_fit.FitError, match="delay table of band 3 ran on other points"):
        bench.band_tables(where, [2, 3], {})


def test_sweep_measures_a_band_left_out_and_runs_again(bench, monkeypatch, tmp_path):
    calls, added = [], []

    def sweep(fit, rates, folder):
        calls.append(1)
        if len(calls) == 1:
            raise bench.logic_sim.LogicSimError("crashed: fit item delay.rise_s has no band 3 (measured: 4)")
        return ["done"]

    def tables(where, bands, known):
        added.extend(bands)
        known.update({band: None for band in bands})
        return "delay", "pump"

    monkeypatch.setattr(bench.logic_sim, "sweep", sweep)
    monkeypatch.setattr(bench, "band_tables", tables)
    monkeypatch.setattr(bench.model, "load_fit", lambda fit: fit)
    fit, results = bench.sweep({}, None, {4: None}, tmp_path)
    assert results == ["done"] and added == [3] and fit["delay"] == "delay"


@pytest.mark.parametrize("message", ["the simulation failed", "fit item delay.rise_s has no band 4"])
def test_sweep_fails_on_other_crashes_and_on_a_band_already_measured(bench, monkeypatch, tmp_path, message):
    def sweep(fit, rates, folder):
        raise bench.logic_sim.LogicSimError(message)

    monkeypatch.setattr(bench.logic_sim, "sweep", sweep)
    with pytest.raises(bench.logic_sim.LogicSimError):
        bench.sweep({}, None, {4: None}, tmp_path)
