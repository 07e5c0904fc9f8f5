import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

from simq import logic_sim
from simq.model import ModelError

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import eight_band_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LSB_DEG = 90 * eight_band_fit.LSB


@pytest.fixture(scope="module")
def fit():
    return eight_band_fit.fit()


def test_cold_start_locks_in_the_band_whose_delay_fits(fit, tmp_path):
    result = logic_sim.cold_start(fit, 650e6, tmp_path)
    # 230 ps * 1.16 ** 3 at 0.85 V is the nearest band below T/4 = 385 ps at the search voltage
    assert result["band"] == 3
    assert result["locked"] and not result["band_fail"] and not result["trim_fail"]
    assert 4.0 < result["lock_us"] < 8.0
    expected = 0.85 + math.log(eight_band_fit.delay_s(3, 0.85) * 4 * 650e6) / 0.4287
    assert result["landing_vctrl"] == pytest.approx(expected, abs=0.02)


def test_trim_search_finds_each_state_crossing(fit, tmp_path):
    error, offsets = 1.0, (1.5, -1.5)
    result = logic_sim.trim_search(fit, 800e6, tmp_path, band=2, vctrl=0.8, vdcc=0.9,
                                   lane0_error_deg=error, sensor_offset_deg=offsets)
    t0 = math.floor((error + offsets[0]) / LSB_DEG)
    t1 = math.floor((error + offsets[1]) / LSB_DEG)
    assert (result["t0"], result["t1"]) == (t0, t1) == (6, -2)
    assert result["trim"] == math.ceil((t0 + t1) / 2)
    assert result["band"] == 2


def restricted(fit, band):
    """One band's tables, with neither the reset band nor the preset and dcc parts."""
    small = json.loads(json.dumps(fit))
    for part in ("delay", "pump", "trim"):
        table = small[part]
        index = table["bands"].index(band)
        for key, value in table.items():
            if key != "bands" and isinstance(value, list) and len(value) == len(table["bands"]):
                table[key] = [value[index]]
        table["bands"] = [band]
    del small["preset"], small["dcc"]
    return small


@pytest.mark.parametrize("band, offsets, expected", [(2, (1.5, -1.5), (6, -2)), (1, (-1.5, 1.5), (-2, 6))])
def test_trim_search_runs_on_one_band_without_preset_or_dcc(fit, tmp_path, band, offsets, expected):
    error = 1.0
    vctrl = 0.85 + math.log(eight_band_fit.delay_s(band, 0.85) * 4 * 800e6) / 0.4287
    result = logic_sim.trim_search(restricted(fit, band), 800e6, tmp_path, band=band, vctrl=vctrl,
                                   vdcc=0.7, lane0_error_deg=error, sensor_offset_deg=offsets)
    assert (result["t0"], result["t1"]) == expected
    assert result["trim"] == math.ceil(sum(expected) / 2)
    assert result["vdcc"] == 0.7


def test_trim_search_on_a_fit_without_the_band_fails(fit, tmp_path):
    with pytest.raises(logic_sim.LogicSimError, match="simulation"):
        logic_sim.trim_search(restricted(fit, 2), 800e6, tmp_path, band=3, vctrl=0.8, vdcc=0.9)


def test_sweep_keeps_the_order_of_rates(fit, tmp_path):
    results = logic_sim.sweep(fit, [800e6, 500e6], tmp_path, decisions=1, settle_cycles=4)
    assert [r["fin"] for r in results] == [800e6, 500e6]
    assert [r["band"] for r in results] == [2, 5]
    assert all(r["locked"] for r in results)


@pytest.mark.parametrize("fin", [0, -5e8, float("nan"), 5e9, "650e6"])
def test_bad_rate_is_refused(fit, tmp_path, fin):
    with pytest.raises(ValueError, match="input rate"):
        logic_sim.cold_start(fit, fin, tmp_path)


def test_empty_or_scalar_rates_are_refused(fit, tmp_path):
    with pytest.raises(ValueError, match="empty"):
        logic_sim.sweep(fit, [], tmp_path)
    with pytest.raises(TypeError, match="list"):
        logic_sim.sweep(fit, 650e6, tmp_path)


@pytest.mark.parametrize("band", [-1, 8, 2.0, None])
def test_bad_band_is_refused(fit, tmp_path, band):
    with pytest.raises(ValueError, match="band"):
        logic_sim.trim_search(fit, 800e6, tmp_path, band=band, vctrl=0.8, vdcc=0.9)


def test_bad_voltage_is_refused(fit, tmp_path):
    with pytest.raises(ValueError, match="vctrl"):
        logic_sim.trim_search(fit, 800e6, tmp_path, band=2, vctrl=float("inf"), vdcc=0.9)
    with pytest.raises(ValueError, match="vdcc"):
        logic_sim.trim_search(fit, 800e6, tmp_path, band=2, vctrl=0.8, vdcc=-0.1)


def test_unknown_or_garbled_loop_option_is_refused(fit, tmp_path):
    with pytest.raises(TypeError, match="lane0_offset"):
        logic_sim.cold_start(fit, 650e6, tmp_path, lane0_offset=1.0)
    with pytest.raises(ValueError, match="sensor_offset_deg"):
        logic_sim.cold_start(fit, 650e6, tmp_path, sensor_offset_deg=(0.1, float("nan")))


def test_register_settings_are_checked(fit, tmp_path):
    with pytest.raises(ValueError, match="decisions"):
        logic_sim.cold_start(fit, 650e6, tmp_path, decisions=16)
    with pytest.raises(ValueError, match="timeout_us"):
        logic_sim.cold_start(fit, 650e6, tmp_path, timeout_us=0)


def test_missing_and_garbled_fits_fail(fit, tmp_path):
    with pytest.raises(ModelError, match="missing"):
        logic_sim.cold_start(tmp_path / "fit_nokit.json", 650e6, tmp_path)
    garbled = json.loads(json.dumps(fit))
    garbled["delay"]["rise_s"][3][5] = "fast"
    with pytest.raises(ModelError, match="delay"):
        logic_sim.cold_start(garbled, 650e6, tmp_path)
    path = tmp_path / "fit.json"
    path.write_text("{ not json")
    with pytest.raises(ModelError, match="not JSON"):
        logic_sim.cold_start(path, 650e6, tmp_path)


def test_a_test_module_that_fails_to_run_is_an_error(tmp_path):
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.simulate(tmp_path, "no_such_plant", {"model": logic_sim.MODEL})


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench_script", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_fails_clearly_on_a_missing_fit(tmp_path, capsys, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "fit_paths", lambda: {"tt": tmp_path / "fit_tt.json"})
    monkeypatch.setattr(bench, "run_folder", lambda: tmp_path)
    assert bench.main() == 1
    assert "missing or garbled fit" in capsys.readouterr().err


def test_bench_fails_when_the_bringup_code_does_not_build(tmp_path, capsys, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "run_folder", lambda: tmp_path)

    def broken(folder):
        raise bench.bringup.BringupError("simq.c:1: error")

    monkeypatch.setattr(bench.bringup, "build", broken)
    assert bench.main() == 1
    assert "bring-up code" in capsys.readouterr().err
