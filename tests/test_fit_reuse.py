import json
import shutil
from pathlib import Path

import pytest

from simq import fit, kit, line_measure, provenance

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("pump", "loop_capacitor", "dcc")
LINE = ("* simq_delay_line, extracted by Magic\n"
        ".subckt simq_delay_line pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss\n.ends\n")


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A copy of the files that three parts simulate, a committed tt fit of them and an extracted line."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    names = fit.netlist_files(PARTS, line_measure.EXTRACTED)
    for name in names:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    data = json.loads((ROOT / "tests" / "cases" / "fit_tt.json").read_text())
    kept = {key: data[key] for key in ("corner", "vdd", "temp", "source", "run", *PARTS)}
    kept.update(view=line_measure.EXTRACTED, netlists=provenance.record(names, tmp_path))
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "fit_tt.json").write_text(json.dumps(kept))
    line = tmp_path / "line.spice"
    line.write_text(LINE)
    return tmp_path, line


def test_a_current_fit_gives_every_part(tree):
    root, line = tree
    data, current, stale = fit.committed("tt", PARTS, line, root)
    assert current == list(PARTS) and stale == []
    assert data["loop_capacitor"]["capacitance_f"] > 0


def test_a_changed_block_leaves_only_the_parts_that_simulate_it(tree):
    root, line = tree
    with open(root / "spice" / "simq_charge_pump.spice", "a") as handle:
        handle.write("* edited\n")
    _, current, stale = fit.committed("tt", PARTS, line, root)
    assert current == ["dcc"]
    assert [entry.split(":")[0] for entry in stale] == ["pump", "loop_capacitor"]
    assert all("simq_charge_pump.spice: changed" in entry for entry in stale)

    # and the other way round
    shutil.copy(ROOT / "spice" / "simq_charge_pump.spice", root / "spice" / "simq_charge_pump.spice")
    (root / "spice" / "simq_dcc.spice").unlink()
    _, current, stale = fit.committed("tt", PARTS, line, root)
    assert current == ["pump", "loop_capacitor"]
    assert len(stale) == 1 and stale[0].startswith("dcc:") and "missing from the tree" in stale[0]


def test_a_part_the_fit_lacks_or_did_not_record_is_measured(tree):
    root, line = tree
    _, current, stale = fit.committed("tt", ("delay", "pump"), line, root)
    assert current == ["pump"] and stale == ["delay: not in fit_tt.json"]
    path = root / "tests" / "cases" / "fit_tt.json"
    data = json.loads(path.read_text())
    del data["netlists"]["spice/simq_dcc.spice"]
    path.write_text(json.dumps(data))
    _, current, stale = fit.committed("tt", PARTS, line, root)
    assert current == ["pump", "loop_capacitor"]
    assert stale == ["dcc: spice/simq_dcc.spice: not recorded"]


def test_another_corner_view_or_set_of_models_takes_nothing(tree, monkeypatch):
    root, line = tree
    path = root / "tests" / "cases" / "fit_tt.json"
    data = json.loads(path.read_text())
    path.write_text(json.dumps({**data, "temp": 125}))
    _, current, stale = fit.committed("tt", PARTS, line, root)
    assert current == [] and "made at tt, 1.8 V, 125 C" in stale[0]
    path.write_text(json.dumps(data))

    schematic = root / "schematic.spice"
    schematic.write_text(LINE.replace(", extracted by Magic", ""))
    _, current, stale = fit.committed("tt", PARTS, schematic, root)
    assert current == [] and "this run simulates the schematic" in stale[0]

    # signoff's files: the kit's models pass, one changed line does not
    header = root / "header.spice"
    header.write_text(kit.header("tt").replace(".option seed=1\n", ".option seed=1 \n"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(line))
    assert fit.committed("tt", PARTS, None, root)[1] == list(PARTS)
    header.write_text(kit.header("tt", temp=85))
    _, current, stale = fit.committed("tt", PARTS, None, root)
    assert current == [] and "not the kit's tt models" in stale[0]


def test_a_missing_or_garbled_fit_takes_nothing(tree):
    root, line = tree
    path = root / "tests" / "cases" / "fit_tt.json"
    text = path.read_text()
    path.write_text(text[:200])
    data, current, stale = fit.committed("tt", PARTS, line, root)
    assert data is None and current == [] and "fit_tt.json" in stale[0]
    path.unlink()
    data, current, stale = fit.committed("tt", PARTS, line, root)
    assert data is None and current == [] and "No such file" in stale[0]
    path.write_text(json.dumps({**json.loads(text), "netlists": {"spice/simq_dcc.spice": "1234"}}))
    data, current, stale = fit.committed("tt", PARTS, line, root)
    assert current == [] and "sha256" in stale[0]
