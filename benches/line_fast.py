#!/usr/bin/env python3
"""Fastest stage delay of simq_delay_line: band 0 at the top of the vctrl window, at 800 MHz."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from simq import spice  # noqa: E402
from simq import line_measure as measure  # noqa: E402
import line  # noqa: E402

VCTRL = line.WINDOW[1]
PERIOD = 1.25e-9
CYCLES = 4
STEPS = 100
SIGNALS = ("i", "q", "qb", "d180")


def deck(includes, vdd):
    lines = ["fast stage bench"]
    lines += [f".include {path}" for path in includes]
    lines.append(line.loads())
    lines += line.driven_line(PERIOD, VCTRL)
    step = PERIOD / STEPS
    lines += [
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        f"tran {step:g} {CYCLES * PERIOD:g} 0 {step:g}",
        "wrdata fast.txt " + " ".join(f"v({name})" for name in SIGNALS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(rows, vdd):
    """Fast-stage figures in ps from wrdata rows of time and the SIGNALS, after the first two periods."""
    if not rows or any(len(row) != 1 + len(SIGNALS) for row in rows):
        raise measure.MeasureError(f"fast.txt: expected {1 + len(SIGNALS)} columns in every row")
    time = [row[0] for row in rows]
    wave = {name: [row[1 + k] for row in rows] for k, name in enumerate(SIGNALS)}
    start = 2 * PERIOD
    first = measure.stage_delay(time, wave["i"], wave["q"], vdd / 2, start, ("i", "q"))
    second = measure.stage_delay(time, wave["q"], wave["d180"], vdd / 2, start, ("q", "d180"))
    return {
        "fast_stage_ps": first["mean"] * 1e12,
        "fast_rise_ps": first["rise"] * 1e12,
        "fast_fall_ps": first["fall"] * 1e12,
        "fast_second_ps": second["mean"] * 1e12,
    }


def main():
    _, vdd, _, folder, includes = line.setup("line_fast", __doc__, ROOT / "spice" / "simq_delay_line.spice")
    try:
        spice.run(deck(includes, vdd), folder, name="line_fast")
        found = figures(spice.read_wrdata(folder / "fast.txt"), vdd)
    except (measure.MeasureError, spice.SimulationError) as exc:
        print(f"line_fast: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
