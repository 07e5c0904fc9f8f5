import subprocess
import sys
from pathlib import Path

import pytest

from simq import spice

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.spice
def test_psij_chain_comparison_runs_and_lists_its_misses():
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "psij_chain.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    found = spice.figures(proc.stdout)
    for name in ("psij_chain_estimator_s", "psij_chain_brute_s", "psij_chain_misses"):
        assert name in found, f"{name} not printed"
    assert found["psij_chain_estimator_s"] > 0 and found["psij_chain_brute_s"] > 0
    lines = proc.stdout.splitlines()
    listed = lines[lines.index("misses:") + 1:]
    entries = [line for line in listed if line.startswith("  ")]
    assert len(entries) == max(int(found["psij_chain_misses"]), 1)
    for case in ("supply_317", "ground_317", "both_317", "supply_533", "ground_533", "both_533"):
        assert any(line.startswith(case) for line in lines), f"case {case} not reported"
    assert (ROOT / "build" / "psij_chain" / "results.json").exists()
    # the estimator reads its large raw file once and removes it; its deck and log stay
    estimate = ROOT / "build" / "psij_chain" / "both_533" / "estimate"
    assert (estimate / "noiseless.sp").exists() and not (estimate / "psij.raw").exists()
