#!/usr/bin/env python3
"""Logic testbench: the reset test in Icarus, then the cases closed around the fitted loop model."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import bringup, logic_sim  # noqa: E402
from simq.model import ModelError, load_fit  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def fit_paths():
    return {corner: ROOT / "tests" / "cases" / f"fit_{corner}.json" for corner in CORNERS}


def run_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def print_case(case):
    figures = ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                        for name, value in case["figures"].items())
    print(f"{case['name']}: {figures}" if figures else case["name"])
    for check in case["checks"]:
        mark = "pass" if check["passed"] else "miss"
        detail = f" ({check['detail']})" if check["detail"] else ""
        print(f"  {mark}  {check['check']}{detail}")
    if case["crash"]:
        print("  crash")
        print("\n".join("    " + line for line in case["crash"].rstrip().splitlines()))


def main():
    begin = time.monotonic()
    folder = run_folder()
    paths = fit_paths()
    try:
        for path in paths.values():
            load_fit(path)
    except ModelError as error:
        print(f"missing or garbled fit: {error}", file=sys.stderr)
        return 1

    try:
        library = bringup.build(folder / "sw")
    except bringup.BringupError as error:
        print(f"bring-up code: {error}", file=sys.stderr)
        return 1

    try:
        reset = logic_sim.reset_test(folder / "reset")
        result = logic_sim.simulate(folder / "bench", "logic_cases",
                                    {"model": logic_sim.MODEL, "fits": {c: str(p) for c, p in paths.items()},
                                     "bringup": str(library)},
                                    metastability=True)
    except logic_sim.LogicSimError as error:
        print(f"logic simulation failed: {error}", file=sys.stderr)
        return 1

    print(f"reset test: {reset['reset_checks']} safe-value checks, {reset['reset_mismatches']} mismatches")
    cases = result["cases"]
    for case in cases:
        print_case(case)
    misses = sum(not check["passed"] for case in cases for check in case["checks"])
    crashes = [case["name"] for case in cases if case["crash"]]
    checks = sum(len(case["checks"]) for case in cases)
    print(f"{len(cases)} cases, {checks} checks, {misses} misses, {len(crashes)} crashes "
          f"in {time.monotonic() - begin:.0f} s")
    print(f"failures = {misses + len(crashes) + reset['reset_mismatches']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    if crashes or not result.get("complete"):
        print("cases crashed: " + ", ".join(crashes) if crashes else "the bench stopped before its last case",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
