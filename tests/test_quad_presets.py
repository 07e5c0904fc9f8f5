import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import quad_settled  # noqa: E402
from simq import kit, provenance  # noqa: E402

TABLE = json.loads(quad_settled.PRESETS.read_text())

# the nominal core at ff did not go flat in swap 0 within 240 cycles, because its filtered
# reading dithers by 0.09 degree a block, so ff has no settled levels yet
CORNERS = ["tt", "ss", pytest.param("ff", marks=pytest.mark.xfail(
    strict=True, raises=KeyError, reason="no settled levels at ff (quad_settling)"))]


@pytest.mark.parametrize("corner", CORNERS)
def test_presets_were_made_from_the_present_tree(corner):
    entry = TABLE["corners"][corner]
    assert provenance.differences(entry["sources"]) == []
    expected = set(quad_settled.deck_files()) | set(provenance.LINE_SOURCES) | {"benches/loop_presets.json"}
    assert set(entry["sources"]) == expected


# at ss the nominal core's filtered reading in swap 1 sat 0.060 degree from the latch's mean
HELD = ["tt", pytest.param("ss", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason="filter DC difference 0.060 degree at ss, swap 1")), CORNERS[2]]


@pytest.mark.parametrize("corner", HELD)
def test_presets_hold_every_slow_node_in_both_swap_states(corner):
    entry = TABLE["corners"][corner]
    vdd = kit.CORNERS[corner]["vdd"]
    assert entry["view"] == "extracted line, capacitance only"
    assert entry["start_swap"] == 1
    for swap in ("swap0", "swap1"):
        for part in ("starts", "means"):
            levels = entry[part][swap]
            assert set(levels) == set(quad_settled.STARTS)
            assert all(0.1 * vdd < value < 0.9 * vdd for value in levels.values())
        # a settled passive filter's output equals its input's mean
        assert abs(entry["dc_equality_deg"][swap]) <= quad_settled.FILTER_RESIDUAL_DEG


def test_stale_or_missing_presets_fail(tmp_path):
    table = json.loads(json.dumps(TABLE))
    corner = next(iter(table["corners"]))
    name = sorted(table["corners"][corner]["sources"])[0]
    table["corners"][corner]["sources"][name] = "0" * 64
    path = tmp_path / "quad_presets.json"
    path.write_text(json.dumps(table))
    with pytest.raises(quad_settled.BenchError, match="stale"):
        quad_settled.presets(corner, path)
    del table["corners"][corner]
    path.write_text(json.dumps(table))
    with pytest.raises(KeyError, match=corner):
        quad_settled.presets(corner, path)
    with pytest.raises(FileNotFoundError):
        quad_settled.presets(corner, tmp_path / "absent.json")
