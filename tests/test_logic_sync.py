import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_sync(tmp_path, defines=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "sync_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", *[f"-D{name}" for name in defines], "-o", str(binary),
                            "-s", "sync_tb", str(ROOT / "rtl" / "simq_sync.sv"),
                            str(ROOT / "tests" / "logic" / "sync_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"changes", "mixed", "late"}, run.stdout
    return {name: int(value) for name, value in figures.items()}


def test_plain_synchroniser_moves_every_bit_together(tmp_path):
    figures = run_sync(tmp_path)
    assert figures["changes"] == 200
    assert figures["mixed"] == 0
    assert figures["late"] == 0


def test_metastability_model_tears_a_word_for_one_cycle_at_most(tmp_path):
    figures = run_sync(tmp_path, ["SIMQ_METASTABILITY"])
    # eight bits that each slip with even odds leave a mixed word after nearly every change,
    # for one cycle, and every word arrives whole within the 3 cycles
    assert 150 <= figures["mixed"] <= 200
    assert figures["late"] == 0
