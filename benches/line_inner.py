#!/usr/bin/env python3
"""Inner overlap of simq_delay_line's bands: every band settled at the inner taps."""

import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from simq import ngshared, spice  # noqa: E402
from simq import line_measure as measure  # noqa: E402
import line  # noqa: E402


def figures(table):
    """Inner overlap and the worst rise and fall difference at the taps, from a settled table of the two taps."""
    points = table["vctrl"]
    if [round(v, 6) for v in points] != list(line.INNER):
        raise measure.MeasureError(f"the inner table holds {points}, not the taps {list(line.INNER)}")
    inner = [measure.band_interval(points, delay, *line.INNER) for delay in table["delay"]]
    found = {"inner_overlap_pct": measure.overlap_pct(inner)}
    worst = measure.rise_fall_at_lock(points, table["rise"], table["fall"], line.INNER, line.LOCK_RATES,
                                      table["period"])
    found["tap_rise_fall_pct"] = 100.0 * abs(worst["share"])
    return found


def main():
    corner, vdd, temp, folder, includes = line.setup("line_inner", __doc__)
    started = clock.perf_counter()
    models = "\n".join(f".include {path}" for path in includes)
    try:
        source = measure.netlist_source(includes[-1])
        table = line.settled_table(models, vdd, line.BANDS, line.INNER, folder,
                                   log=lambda text: print(f"line_inner: {text}", file=sys.stderr, flush=True))
        found = figures(table)
    except (measure.MeasureError, spice.SimulationError, ngshared.NgspiceError) as exc:
        print(f"line_inner: {exc}", file=sys.stderr)
        return 1
    line.write_table(folder, "line_inner", source, corner, vdd, temp, table, found, clock.perf_counter() - started)
    found["settled_cycles"] = sum(map(sum, table["run"]))
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
