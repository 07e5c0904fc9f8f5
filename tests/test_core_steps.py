"""The largest time step of the core decks: T/100 at ff, T/50 at tt and ss."""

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
