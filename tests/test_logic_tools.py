import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_rtl_is_there():
    names = {Path(path).stem for path in SOURCES}
    assert {"simq_logic", "simq_ctrl", "simq_regs", "simq_sync"} <= names


def test_verilator_lint_is_clean():
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "simq_logic", *SOURCES],
                         capture_output=True, text=True)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report
    assert "%Warning" not in report and "%Error" not in report, report


def test_yosys_reads_and_synthesises_without_warnings(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    script = f"read_slang {' '.join(SOURCES)}; hierarchy -top simq_logic; synth -flatten -top simq_logic"
    run = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, env=env, cwd=tmp_path)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report[-3000:]
    # abc's scorr step prints this for every design, because the flops stay outside its netlist
    notice = "ABC: Warning: The network is combinational"
    lines = [line for line in report.splitlines() if not line.startswith(notice)]
    problems = [line for line in lines if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)
                and "0 errors, 0 warnings" not in line]
    assert not problems, "\n".join(problems)
    assert "$_DFF" in report, "no flip-flop was synthesised"
