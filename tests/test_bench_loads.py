import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOAD = ROOT / "benches" / "stage_input_load.spice"
DECKS = ("inbuf.sp", "dcc.sp", "powerup.sp", "model_inbuf.sp")


def sizes(line):
    """Model and size parameters of one transistor line."""
    words = line.split(";")[0].lower().split()
    model = next(word for word in words if word.startswith("sky130_fd_pr__"))
    return model, dict(word.split("=") for word in words if "=" in word)


def gate_devices(text, subcircuit, gate):
    body = re.search(rf"^\.subckt {subcircuit}\s.*?^\.ends", text, flags=re.M | re.S).group(0)
    return sorted(sizes(line) for line in body.splitlines()
                  if line[:1].lower() == "x" and line.split()[2] == gate and "fet_" in line)


def test_stage_load_is_the_line_stage_input():
    stage = gate_devices((ROOT / "spice" / "simq_delay_line.spice").read_text(), "simq_delay_line_stage", "in")
    copy = gate_devices(LOAD.read_text(), "stage_input_load", "in")
    assert len(copy) == 2
    assert copy == stage


@pytest.mark.parametrize("name", DECKS)
def test_deck_loads_pre_and_preb_with_the_shared_stage(name):
    text = (ROOT / "benches" / name).read_text()
    assert ".include ../benches/stage_input_load.spice" in text.splitlines()
    loaded = [line.split()[1] for line in text.splitlines()
              if line[:1].lower() == "x" and line.split()[-1] == "stage_input_load"]
    assert sorted(loaded) == ["pre", "preb"]
    assert "stage input switch copy" not in text
