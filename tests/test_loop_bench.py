import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402


def test_span_covers_the_release_below_the_start_and_an_overshoot_past_the_lock():
    assert loop.model_span(0.68, 0.877, 0.875, 1.8) == pytest.approx((0.63, 0.977))
    assert loop.model_span(1.075, 0.760, 0.766, 1.89) == pytest.approx((0.66, 1.075))


def test_span_stays_inside_the_supply():
    assert loop.model_span(0.03, 1.75, 1.76, 1.8) == pytest.approx((0.0, 1.8))
    assert loop.model_span(1.78, 0.05, 0.06, 1.8) == pytest.approx((0.0, 1.78))


def test_start_between_lock_and_final_takes_the_lock_margin_both_ways():
    assert loop.model_span(0.8, 0.7, 0.9, 1.8) == pytest.approx((0.6, 1.0))
    assert loop.model_span(0.8, 0.9, 0.7, 1.8) == pytest.approx((0.6, 1.0))


# the bench's main run on a written waveform in place of ngspice

import json  # noqa: E402

from simq import core_deck, fit, line_measure, provenance, spice  # noqa: E402
from test_loop_measure import table  # noqa: E402
from test_model import ideal_fit  # noqa: E402

EXTRACTION = "* simq_delay_line, extracted by Magic\n.subckt simq_delay_line pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss\n.ends\n"
SETTLED_VALUES = {**{name: 0.9 for name in loop.loop_measure.SLOW}, "vctrl": 0.88, "dump_start": 0.93}


def settled_file(tmp_path, values=SETTLED_VALUES, view=line_measure.EXTRACTED):
    path = tmp_path / "loop_settled.json"
    path.write_text(json.dumps({"settled": {"tt_800": {"view": view, "values": values}}}))
    return path


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The loop bench at tt and 800 MHz by hand, with ngspice writing a settled 90-cycle run."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_FIN", "800e6")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    extraction = tmp_path / "simq_delay_line.spice"
    extraction.write_text(EXTRACTION)
    monkeypatch.setattr(core_deck, "LINE_EXTRACTED", extraction)
    monkeypatch.setattr(loop, "SETTLED", settled_file(tmp_path))
    decks = []

    def run(deck, folder, name="bench", timeout=1800, allow=()):
        decks.append(deck)
        rows = table()
        (Path(folder) / "loop.wave").write_text("\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))
        return {"loop_settled": 1, "loop_cycles_run": 90, "supply_current": -0.01}, ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_a_model_part_that_raises_fails_the_run_after_the_transistor_figures(bench, monkeypatch, capsys):
    def crash(*args, **kwargs):
        raise ZeroDivisionError("planted crash")

    monkeypatch.setattr(loop, "model_response", crash)
    assert loop.command_line([]) == 1
    out, err = capsys.readouterr()
    assert "lock_error_deg = " in out and "cycles_run = 90" in out
    assert "step_error_pct" not in out
    assert "model part" in err and "planted crash" in err
    assert str(core_deck.LINE_EXTRACTED) in bench[0]
    assert "v(xcore.xsense.flq)=0.9000" in bench[0]
    # dump keeps its settled 50 mV above vctrl's start
    start = core_deck.preset("tt", 800e6)["vctrl_start"]
    assert f".param dump_start={start + 0.05:.4f} dummy_start=0.9000" in bench[0]
    assert "vdcc_start=0.9000" in bench[0]


def test_a_garbled_fit_file_fails_the_run(bench, monkeypatch, capsys):
    fitted = ideal_fit()
    fitted.update(source="simulation", view=line_measure.EXTRACTED,
                  netlists=provenance.record(["benches/loop.sp"]))
    monkeypatch.setattr(fit, "measure", lambda *args, **kwargs: dict(fitted))
    monkeypatch.setattr(fit, "write", lambda found, path, note=None: Path(path).write_text('{"corner": "tt", "pump": {'))
    assert loop.command_line([]) == 1
    out, err = capsys.readouterr()
    assert "lock_error_deg = " in out and "step_error_pct" not in out
    assert "not JSON" in err


def test_a_fit_without_its_netlists_fails_the_run(bench, monkeypatch, capsys):
    fitted = ideal_fit()
    fitted.update(source="simulation", view=line_measure.EXTRACTED)
    monkeypatch.setattr(fit, "measure", lambda *args, **kwargs: dict(fitted))
    assert loop.command_line([]) == 1
    assert "netlists is missing" in capsys.readouterr().err


def test_a_model_fitted_on_another_view_fails_the_run(bench, monkeypatch, capsys):
    fitted = ideal_fit()
    fitted.update(source="simulation", view=line_measure.SCHEMATIC,
                  netlists=provenance.record(["benches/loop.sp"]))
    monkeypatch.setattr(fit, "measure", lambda *args, **kwargs: dict(fitted))
    assert loop.command_line([]) == 1
    assert "fitted on the schematic" in capsys.readouterr().err


def test_by_hand_without_the_extraction_fails_plainly(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(core_deck, "LINE_EXTRACTED", tmp_path / "missing.spice")
    assert loop.command_line([]) == 1
    assert "make extract" in capsys.readouterr().err
    assert bench == []


def test_a_line_view_other_than_the_presets_fails(bench, monkeypatch, capsys):
    monkeypatch.setattr(core_deck, "preset_view", lambda corner: line_measure.SCHEMATIC)
    assert loop.command_line([]) == 1
    assert "presets were made on the schematic" in capsys.readouterr().err
    assert bench == []


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "writes it"),
    (lambda path: path.write_text("{"), "not JSON"),
    (lambda path: path.write_text(json.dumps({"settled": {}})), "no settled values for tt_800"),
    (lambda path: settled_file(path.parent, view=line_measure.SCHEMATIC), "settled on the schematic"),
    (lambda path: settled_file(path.parent, {**SETTLED_VALUES, "vdcc": "high"}), "value in volts"),
    (lambda path: settled_file(path.parent, {k: v for k, v in SETTLED_VALUES.items() if k != "dump_start"}),
     "value in volts"),
])
def test_missing_or_garbled_settled_values_fail(bench, tmp_path, capsys, change, message):
    change(tmp_path / "loop_settled.json")
    assert loop.command_line([]) == 1
    assert message in capsys.readouterr().err
    assert bench == []


def test_settled_run_records_every_netlist_of_the_core():
    names = loop.settle_sources(line_measure.EXTRACTED)
    assert set(provenance.LINE_SOURCES) <= set(names)
    assert {"benches/loop.sp", "spice/simq_core.spice"} <= set(names)
    assert "benches/loop_presets.json" not in names
    assert all(f"spice/{leaf}.spice" in names for leaf in core_deck.LEAVES)
    assert "layout/simq_delay_line.tcl" not in loop.settle_sources(line_measure.SCHEMATIC)


def test_the_deck_stops_on_a_tighter_flatness_than_the_reading(bench, capsys):
    loop.command_line([])
    assert f"flat_mv={loop.FLAT_MV - loop.DECK_FLAT_MARGIN_MV:g} " in bench[0]
    assert 0 < loop.DECK_FLAT_MARGIN_MV < loop.FLAT_MV
