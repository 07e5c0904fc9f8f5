import json
import shutil
from pathlib import Path

import pytest

from simq import fit, line_measure, model, provenance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")


def problems(path, root=ROOT):
    """Everything that keeps a committed fit from standing for the present tree; empty when current."""
    name = Path(path).name
    try:
        data = json.loads(Path(path).read_text())
    except OSError as exc:
        return [f"{name}: {exc.strerror}"]
    except json.JSONDecodeError as exc:
        return [f"{name}: not JSON ({exc})"]
    try:
        loaded = model.load_fit(data)
    except model.ModelError as exc:
        return [f"{name}: {exc}"]
    if "view" not in loaded:
        return [f"{name}: a hand-written table ({loaded['source']}) stands where a measured fit belongs"]
    found = []
    if loaded["view"] != line_measure.EXTRACTED:
        found.append(f"{name}: made on the {loaded['view']}, not on the line's extraction")
    expected = fit.netlist_files(loaded["parts"], loaded["view"], root)
    recorded = sorted(data["netlists"])
    if recorded != expected:
        found.append(f"{name}: records {', '.join(recorded)}, where its parts simulate {', '.join(expected)}")
    try:
        found += [f"{name}: {line}" for line in provenance.differences(data["netlists"], root)]
    except provenance.ProvenanceError as exc:
        found.append(f"{name}: {exc}")
    return found


def test_every_corner_has_a_fit():
    assert sorted(p.name for p in CASES.glob("fit_*.json")) == sorted(f"fit_{c}.json" for c in CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_fit_was_made_on_the_present_tree(corner):
    found = problems(CASES / f"fit_{corner}.json")
    assert not found, "\n".join(found + ["make fits makes the fits again"])


# the checks themselves, on a copy of the files that a fit of two parts simulates

PARTS = ("pump", "loop_capacitor")


def current_fit(root):
    view = line_measure.EXTRACTED
    names = fit.netlist_files(PARTS, view)
    for name in names:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    data = json.loads((CASES / "fit_tt.json").read_text())
    found = {key: data[key] for key in ("corner", "vdd", "temp", "run", *PARTS)}
    found.update({"source": "simulation", "view": view, "netlists": provenance.record(names, root)})
    return found


def written(tmp_path, data):
    path = tmp_path / "fit_tt.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_a_current_fit_passes(tmp_path):
    assert problems(written(tmp_path, current_fit(tmp_path)), tmp_path) == []


def test_a_changed_netlist_is_named(tmp_path):
    data = current_fit(tmp_path)
    with open(tmp_path / "spice" / "simq_charge_pump.spice", "a") as handle:
        handle.write("* edited\n")
    found = problems(written(tmp_path, data), tmp_path)
    assert found == ["fit_tt.json: spice/simq_charge_pump.spice: changed since the input was made"]


def test_a_drawn_line_source_is_named(tmp_path):
    data = current_fit(tmp_path)
    (tmp_path / "layout" / "simq_delay_line.tcl").unlink()
    found = problems(written(tmp_path, data), tmp_path)
    assert found == ["fit_tt.json: layout/simq_delay_line.tcl: missing from the tree"]


def test_a_fit_without_its_record_or_view_fails(tmp_path):
    data = current_fit(tmp_path)
    del data["netlists"]
    assert "netlists is missing" in problems(written(tmp_path, data), tmp_path)[0]
    data = current_fit(tmp_path)
    del data["view"]
    assert "view is None" in problems(written(tmp_path, data), tmp_path)[0]


def test_a_garbled_record_fails(tmp_path):
    data = current_fit(tmp_path)
    data["netlists"]["spice/simq_charge_pump.spice"] = "1234"
    assert "not a path with a sha256 digest" in problems(written(tmp_path, data), tmp_path)[0]
    assert "not JSON" in problems(written(tmp_path, '{"corner": "tt", "netlists": {'), tmp_path)[0]


def test_a_record_short_of_the_simulated_files_fails(tmp_path):
    data = current_fit(tmp_path)
    del data["netlists"]["layout/simq_delay_line.tcl"]
    found = problems(written(tmp_path, data), tmp_path)
    assert len(found) == 1 and "where its parts simulate" in found[0]


def test_a_schematic_fit_or_a_hand_written_table_does_not_stand_for_the_design(tmp_path):
    data = current_fit(tmp_path)
    data["view"] = line_measure.SCHEMATIC
    found = problems(written(tmp_path, data), tmp_path)
    assert "not on the line's extraction" in found[0]
    data = current_fit(tmp_path)
    data["source"] = "hand-written"
    assert "hand-written table" in problems(written(tmp_path, data), tmp_path)[0]


def test_each_part_records_the_decks_and_blocks_it_simulates():
    extracted = fit.netlist_files(["pump", "preset", "dcc"], line_measure.EXTRACTED)
    assert extracted == sorted(["benches/model_pump.sp", "benches/model_release.sp", "benches/model_inbuf.sp",
                                "benches/model_dcc.sp", "benches/stage_input_load.spice",
                                "spice/simq_bias.spice", "spice/simq_charge_pump.spice", "spice/simq_detector.spice",
                                "spice/simq_inbuf.spice", "spice/simq_lane_buffer.spice", "spice/simq_dcc.spice",
                                *provenance.LINE_SOURCES])
    assert fit.netlist_files(["delay"], line_measure.SCHEMATIC) == [
        "benches/line.py", "spice/simq_delay_line.spice", "spice/simq_inbuf.spice"]
    with pytest.raises(fit.FitError, match="view"):
        fit.netlist_files(["delay"], "schematic")


def test_the_view_is_read_from_the_netlist_the_fit_includes(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    line = tmp_path / "simq_delay_line.spice"
    line.write_text("* simq_delay_line, extracted by Magic\n"
                    ".subckt simq_delay_line pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss\n.ends\n")
    found = fit.measure("tt", tmp_path, parts=["sensor"], line=line)
    assert found["view"] == line_measure.EXTRACTED
    assert sorted(found["netlists"]) == ["spice/simq_sense.spice"]
    assert fit.measure("tt", tmp_path, parts=["sensor"])["view"] == line_measure.SCHEMATIC
    line.write_text("* not a line\n")
    with pytest.raises(line_measure.MeasureError, match="no simq_delay_line"):
        fit.measure("tt", tmp_path, parts=["sensor"], line=line)
    with pytest.raises(fit.FitError, match="missing"):
        fit.measure("tt", tmp_path, parts=["sensor"], line=tmp_path / "none.spice")
