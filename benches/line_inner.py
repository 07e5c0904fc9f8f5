#!/usr/bin/env python3
"""Inner overlap of simq_delay_line's bands: every band settled at the inner taps."""

import multiprocessing
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from simq import ngshared, spice  # noqa: E402
from simq import line_measure as measure  # noqa: E402
import line  # noqa: E402

# bands 0 to 3 and 4 to 7 run as two processes: the planted band-weight fault reruns this bench
# alone after the whole specification, with most of the machine's cores free. At ss by hand,
# eight processes of one band took 417 settled cycles, two of four 279 and one of all eight
# 256, and two read the same figures as one
CHAINS = ((0, 1, 2, 3), (4, 5, 6, 7))
TABLE_LISTS = ("rise", "fall", "second", "skew", "period", "cycles", "retimes", "run", "delay", "bands")


def chain(models, vdd, bands, folder, first):
    """The settled table of neighbouring bands in a process of its own, its first band's first
    period guessed from first, since no band before it runs in this process."""
    line.FIRST_DELAY = first
    started = clock.perf_counter()
    return line.settled_table(models, vdd, bands, line.INNER, folder), clock.perf_counter() - started


def joined(tables):
    """One settled table of the bands of several, on the same points, in the order given."""
    points = tables[0]["vctrl"]
    if any(table["vctrl"] != points for table in tables):
        raise measure.MeasureError("the runs of bands settled on other points")
    found = {key: [row for table in tables for row in table[key]] for key in TABLE_LISTS}
    found["vctrl"] = points
    return found


def settled(models, vdd, folder):
    """The inner taps' settled table of every band, the first run as one run of all eight would
    start, the second from LONGEST_PERIOD, where every band passes edges."""
    firsts = [line.FIRST_DELAY] + [line.LONGEST_PERIOD / 4] * (len(CHAINS) - 1)
    with ProcessPoolExecutor(max_workers=len(CHAINS), mp_context=multiprocessing.get_context("spawn")) as pool:
        running = [pool.submit(chain, models, vdd, bands, folder, first) for bands, first in zip(CHAINS, firsts)]
        done = [future.result() for future in running]
    for bands, (table, seconds) in zip(CHAINS, done):
        print(f"line_inner: bands {bands[0]} to {bands[-1]}: {seconds:.1f} s, "
              + ", ".join(f"band {band} {sum(run)} cycles" for band, run in zip(table["bands"], table["run"])),
              file=sys.stderr, flush=True)
    return joined([table for table, _ in done])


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
        table = settled(models, vdd, folder)
        found = figures(table)
    except (measure.MeasureError, spice.SimulationError, ngshared.NgspiceError, BrokenProcessPool) as exc:
        print(f"line_inner: {exc}", file=sys.stderr)
        return 1
    line.write_table(folder, "line_inner", source, corner, vdd, temp, table, found, clock.perf_counter() - started)
    found["settled_cycles"] = sum(map(sum, table["run"]))
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
