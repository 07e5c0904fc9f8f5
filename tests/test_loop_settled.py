import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

from simq import core_deck, line_measure, provenance  # noqa: E402


def problems(key, path=core_deck.SETTLED, root=ROOT):
    """What keeps one case's settled values from standing for the present tree; empty when current."""
    try:
        entry = json.loads(Path(path).read_text())["settled"][key]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        return [f"{key}: no settled values ({type(exc).__name__}: {exc})"]
    corner, rate = key.split("_")
    found = []
    try:
        loop.settled_start(corner, float(rate) * 1e6, line_measure.EXTRACTED, path)
    except (loop.BenchError, KeyError, FileNotFoundError) as exc:
        found.append(f"{key}: {exc}")
    if entry.get("band") != core_deck.preset(corner, float(rate) * 1e6)["band"]:
        found.append(f"{key}: settled on band {entry.get('band')}, the presets choose another")
    record = entry.get("netlists")
    if not isinstance(record, dict) or sorted(record) != loop.settle_sources(entry.get("view")):
        found.append(f"{key}: the record does not name every file that the settled run simulates")
    try:
        found += [f"{key}: {line}" for line in provenance.differences(record, root)]
    except provenance.ProvenanceError as exc:
        found.append(f"{key}: {exc}")
    return found


@pytest.mark.parametrize("key", loop.CASES)
def test_settled_values_were_made_on_the_present_tree(key):
    found = problems(key)
    assert not found, "\n".join(found + ["make loop_settled makes them again"])


def entry(root):
    names = loop.settle_sources(line_measure.EXTRACTED)
    for name in names:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_bytes((ROOT / name).read_bytes())
    band = core_deck.preset("ff", 500e6)["band"]
    return {"view": line_measure.EXTRACTED, "band": band, "values": {name: 0.9 for name in loop.loop_measure.SLOW},
            "netlists": provenance.record(names, root)}


def written(root, found):
    path = root / "loop_settled.json"
    path.write_text(json.dumps({"settled": {"ff_500": found}}))
    return path


def test_current_values_pass_and_a_changed_deck_is_named(tmp_path):
    path = written(tmp_path, entry(tmp_path))
    assert problems("ff_500", path, tmp_path) == []
    with open(tmp_path / "benches" / "loop.sp", "a") as handle:
        handle.write("* edited\n")
    assert problems("ff_500", path, tmp_path) == ["ff_500: benches/loop.sp: changed since the input was made"]


def test_a_missing_case_record_or_band_fails(tmp_path):
    found = entry(tmp_path)
    assert "no settled values" in problems("tt_500", written(tmp_path, found), tmp_path)[0]
    del found["netlists"]["benches/loop.sp"]
    assert "every file" in problems("ff_500", written(tmp_path, found), tmp_path)[0]
    found = entry(tmp_path)
    found["netlists"] = {}
    assert any("no recorded source digests" in line for line in problems("ff_500", written(tmp_path, found), tmp_path))
    found = entry(tmp_path)
    found["band"] = found["band"] - 1
    assert "band" in problems("ff_500", written(tmp_path, found), tmp_path)[0]
