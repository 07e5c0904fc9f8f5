"""The largest time step of the core decks: T/100 at ff, T/50 at tt and ss."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import quad  # noqa: E402
from simq import core_deck  # noqa: E402

SETTING = {"band": 4, "vctrl_lock": 0.9, "vdcc_settled": 0.85}


@pytest.mark.parametrize("corner, steps", [("tt", 50), ("ss", 50), ("ff", 100)])
def test_steps_a_cycle_by_corner(corner, steps):
    assert core_deck.steps_per_cycle(corner) == steps


@pytest.mark.parametrize("corner, steps", [("tt", 50), ("ff", 100)])
def test_loop_deck_sets_its_step_parameter(corner, steps):
    deck = core_deck.loop_deck(corner, 800e6, 4, 0.9, 0.85, line=core_deck.LINE_SCHEMATIC)
    assert re.findall(r"^\.param steps=(\S+)$", deck, flags=re.M) == [str(steps)]
    assert "let step = period/steps" in deck
    assert ".csparam steps={steps}" in deck


@pytest.mark.parametrize("corner, steps", [("ss", 50), ("ff", 100)])
def test_quad_deck_sets_its_step_parameter(corner, steps, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = quad.run_deck(corner, SETTING, 1, 1e-7)
    found = re.findall(r"^\.param band0=.* steps=(\S+)$", deck, flags=re.M)
    assert found == [str(steps)]
    assert ".tran {period/steps} {tstop} 0 {period/steps}" in deck


def test_loop_deck_without_its_step_line_fails(tmp_path, monkeypatch):
    text = core_deck.BENCH.read_text().replace(".param steps=50\n", "")
    bench = tmp_path / "loop.sp"
    bench.write_text(text)
    monkeypatch.setattr(core_deck, "BENCH", bench)
    with pytest.raises(RuntimeError, match="parameter line of steps not found"):
        core_deck.loop_deck("ff", 800e6, 4, 0.9, 0.85, line=core_deck.LINE_SCHEMATIC)


def without_signoff_inputs(monkeypatch):
    """Neither signoff input set, and both put back as they were after the test, set or not."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "")
        monkeypatch.delenv(name)


def test_hand_inputs_give_the_fit_and_deck_the_sample_and_the_extraction(tmp_path, monkeypatch):
    extracted = tmp_path / "simq_delay_line.spice"
    extracted.write_text("* extraction\n")
    monkeypatch.setattr(core_deck, "LINE_EXTRACTED", extracted)
    without_signoff_inputs(monkeypatch)
    core_deck.hand_inputs("ss", 3, tmp_path)
    header = (tmp_path / "header.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in header and "parameters_fet_ss" in header
    cells = (tmp_path / "cells.spice").read_text()
    # the cells' own text, as in signoff's netlist, with the extraction in place of the schematic
    assert "* extraction\n" in cells
    assert ".subckt simq_delay_line" not in cells.lower()
    for leaf in core_deck.LEAVES:
        if leaf != "simq_delay_line":
            assert f".subckt {leaf}" in cells.lower()
    # the fit's models and the quad deck now take the same two files
    assert core_deck.model_lines("ss") == f".include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cells.spice'}\n"
    deck = quad.run_deck("ss", SETTING, 3, 1e-7)
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert not re.search(r"^\.include .*simq_delay_line\.spice$", deck, flags=re.M)


def test_hand_inputs_without_the_extraction_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(core_deck, "LINE_EXTRACTED", tmp_path / "missing.spice")
    without_signoff_inputs(monkeypatch)
    with pytest.raises(FileNotFoundError, match="make extract"):
        core_deck.hand_inputs("tt", 1, tmp_path)
    assert "SIGNOFF_HEADER" not in os.environ
