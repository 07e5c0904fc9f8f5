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


def figures(table):
    """Fast-stage figures in ps from the settled table of band 0 at VCTRL."""
    if table.get("bands") != [0] or [round(v, 6) for v in table.get("vctrl", [])] != [VCTRL]:
        raise measure.MeasureError(f"the fast-stage table must hold band 0 at {VCTRL} V alone")
    try:
        rise, fall, second = (table[key][0][0] for key in ("rise", "fall", "second"))
    except (KeyError, IndexError, TypeError) as exc:
        raise measure.MeasureError(f"the fast-stage table is incomplete: {exc}") from exc
    for name, value in (("rise", rise), ("fall", fall), ("second", second)):
        if not (isinstance(value, float) and 0.0 < value < PERIOD / 2):
            raise measure.MeasureError(f"fast stage {name} delay {value!r} is missing or out of range")
    return {
        "fast_stage_ps": 0.5 * (rise + fall) * 1e12,
        "fast_rise_ps": rise * 1e12,
        "fast_fall_ps": fall * 1e12,
        "fast_second_ps": second * 1e12,
    }


def main():
    _, vdd, _, folder, includes = line.setup("line_fast", __doc__, ROOT / "spice" / "simq_delay_line.spice")
    models = "\n".join(f".include {path}" for path in includes)
    try:
        table = line.settled_table(models, vdd, [0], [VCTRL], folder, period=PERIOD)
        found = figures(table)
    except (measure.MeasureError, spice.SimulationError) as exc:
        print(f"line_fast: {exc}", file=sys.stderr)
        return 1
    found["fast_settled_cycles"] = table["cycles"][0][0]
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
