import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_presets  # noqa: E402
from simq import provenance  # noqa: E402

PRESETS = json.loads(loop_presets.PRESETS.read_text())


def test_presets_match_the_netlists_in_the_tree():
    assert provenance.differences(PRESETS["netlists"]) == [], "run make presets"


def test_presets_record_every_file_they_simulate():
    assert sorted(PRESETS["netlists"]) == loop_presets.sources()
    for name in (*provenance.LINE_SOURCES, "benches/dcc.sp", "spice/simq_dcc.spice"):
        assert name in PRESETS["netlists"]


def test_every_preset_comes_from_the_extracted_line():
    assert set(PRESETS["source"]) == set(loop_presets.CORNERS)
    assert set(PRESETS["source"].values()) == {loop_presets.LINE_VIEW}
    for corner in loop_presets.CORNERS:
        for fin in loop_presets.RATES:
            entry = PRESETS["presets"][f"{corner}_{fin / 1e6:.0f}"]
            assert entry["line"] == loop_presets.LINE_VIEW
            assert 0.5 <= entry["vctrl_lock"] <= 1.2
            assert entry["band"] in range(8)


def test_a_changed_deck_is_reported(tmp_path):
    for name in PRESETS["netlists"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes((ROOT / name).read_bytes())
    assert provenance.differences(PRESETS["netlists"], root=tmp_path) == []
    changed = tmp_path / "spice" / "simq_delay_line.spice"
    changed.write_text(changed.read_text() + "* edited\n")
    assert provenance.differences(PRESETS["netlists"], root=tmp_path) == [
        "spice/simq_delay_line.spice: changed since the input was made"]
