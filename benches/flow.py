#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow: slack at the slow and fast corners, violations left by routing, power."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import flow_reports  # noqa: E402

RUN_PATH = Path("sky130hd") / "simq_logic" / "base"


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def main():
    begin = time.monotonic()
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    with open(log, "w") as stream:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], stdout=stream,
                             stderr=subprocess.STDOUT, cwd=ROOT)
    if run.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow failed with exit status {run.returncode} (log in {log})", file=sys.stderr)
        return 1

    try:
        found = flow_reports.run_figures(folder / "reports" / RUN_PATH, folder / "logs" / RUN_PATH)
    except flow_reports.FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for corner in flow_reports.CORNERS:
        print(f"{corner}: setup {found[f'setup_slack_{corner}_ns']:.4f} ns, "
              f"hold {found[f'hold_slack_{corner}_ns']:.4f} ns, power {found[f'power_{corner}_mw']:.3f} mW")
    print(f"flow took {time.monotonic() - begin:.0f} s")
    print(f"logic power at the {found['logic_power_corner']} corner, clk8 at 100 MHz and pclk at 200 MHz, "
          f"every input toggling {found['input_activity']:g} times a period of its clock")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"drc_violations = {found['drc_violations']}")
    print(f"antenna_violations = {found['antenna_violations']}")
    print(f"violations = {found['violations']}")
    print(f"logic_power_mw = {found['logic_power_mw']:.4g}")
    print(f"logic_power_activity = {found['input_activity']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
