#!/usr/bin/env python3
"""Loop bandwidth, landing vctrl and cold-start time of the sampled model fitted at one corner."""

import argparse
import json
import math
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import fit as block_fit  # noqa: E402
from simq import kit, logic_sim, model, spice  # noqa: E402
from simq.phase import WaveformError  # noqa: E402
from simq.line_measure import MeasureError  # noqa: E402

RATES = [500e6 + 10e6 * k for k in range(31)]
LOCK_RATE = 500e6

# the line's lag shapes the step response but moves neither the landing nor the lock time
# (ff, extracted line: bw_ratio_min 0.010741 with it and 0.010740 without), so it is not measured
PARTS = ("trim", "preset", "loop_capacitor", "switched", "detector", "dcc", "sensor")
# the model's band decisions read the settled delay at the search voltage and its guard reads the
# settled vctrl, so these margins only cover interpolation between the tables' points
SEARCH_MARGIN_DEG = 2.0
GUARD_MARGIN_V = 0.02
MISSING_BAND = re.compile(r"has no band (\d)")
# worker processes of the fit: the bands' delay and pump tables, each band a deck of its own in a
# folder of its own, and the parts of ALONGSIDE; band 4's tables run beside the other parts,
# since nothing of theirs feeds them
BAND_JOBS = 4
# the longest part, and the detector read from it, run in a process of their own beside the rest
ALONGSIDE = ("switched", "detector")


def folder_for(corner):
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "model" / corner


def search_bands(phase, margin=SEARCH_MARGIN_DEG):
    """Bands that the 3-bit band search from band 4 tries, and the bands it can end on.

    phase(band) gives q's phase at the search voltage, or None for a band not measured yet, whose
    branch is then left. A decision within margin of 90 degrees is followed both ways.
    """
    tried, ended = set(), set()

    def walk(band, bit):
        tried.add(band)
        value = phase(band)
        if value is None:
            return
        outcomes = ([True] if value > 90 - margin else []) + ([False] if value < 90 + margin else [])
        for slow in outcomes:
            kept = band & ~(1 << bit) if slow else band
            if bit == 0:
                ended.add(kept)
            else:
                walk(kept | (1 << (bit - 1)), bit - 1)

    walk(model.RESET_BAND, 2)
    return tried | ended, ended


def guard_bands(lock, band, inner, margin=GUARD_MARGIN_V):
    """Bands that the guard step can reach from band, at most two moves and never back.

    lock(band) gives the settled vctrl at trim 0, None where the band holds nowhere in the tables
    (both moves are then followed), or raises KeyError for a band not measured yet.
    """
    reached = set()

    def walk(band, moves, direction):
        reached.add(band)
        if moves == 2:
            return
        try:
            vctrl = lock(band)
        except KeyError:
            return
        if direction >= 0 and band < 7 and (vctrl is None or vctrl < inner[0] + margin):
            walk(band + 1, moves + 1, 1)
        if direction <= 0 and band > 0 and (vctrl is None or vctrl > inner[1] - margin):
            walk(band - 1, moves + 1, -1)

    walk(band, 0, 0)
    return reached


def visited_bands(fit, rates):
    """Every band that the cold start can use at these rates, on the bands measured so far."""
    search = fit["preset"]["search_v"]
    measured = fit["delay"]["bands"]
    taps = fit["sensor"]["taps"]
    inner = (taps["011"] * fit["vdd"], taps["100"] * fit["vdd"])
    needed = set()
    for fin in rates:
        loop = model.Loop(fit, fin, vctrl=search)

        def phase(band):
            if band not in measured:
                return None
            return 360.0 * sum(loop.delays(band, search)) / 2 * fin

        def lock(band):
            if band not in measured:
                raise KeyError(band)
            return model.lock_vctrl(fit, fin, band)

        tried, ended = search_bands(phase)
        needed |= tried
        for band in ended:
            needed |= guard_bands(lock, band, inner)
    return needed


def next_bands(band):
    """The two bands that the 3-bit search from band 4 may try after this one; none after its last bit."""
    lowest = band & -band
    if lowest < 2:
        return set()
    return {band - lowest // 2, band + lowest // 2}


def band_table(where, band, points):
    """Delay and pump tables of one band in its own folder, and the seconds they took."""
    started = time.perf_counter()
    place = replace(where, folder=where.folder / f"band{band}")
    return (block_fit.measure_delay(place, [band], points), block_fit.measure_pump(place, [band]),
            time.perf_counter() - started)


def band_tables(where, bands, tables, pool=None, running=None):
    """Delay and pump tables of the named bands, measured once each and merged in band order.

    With a pool, the bands not measured yet run in it at once; running holds bands already
    submitted to it. Without one, they run here, one after another.
    """
    points = block_fit.delay_points(where.vdd)
    new = sorted(set(bands) - set(tables))
    running = dict(running or {})
    for band in new:
        if band not in running and pool is not None:
            running[band] = pool.submit(band_table, where, band, points)
    for band in new:
        delay, pump, seconds = running[band].result() if band in running else band_table(where, band, points)
        tables[band] = (delay, pump)
        print(f"model: delay and pump, band {band}: {seconds:.1f} s", file=sys.stderr)
    order = sorted(tables)
    delay = {"bands": order, "vctrl_v": tables[order[0]][0]["vctrl_v"], "rise_s": [], "fall_s": []}
    pump = {"bands": order, "vctrl_v": tables[order[0]][1]["vctrl_v"], "up_a": [], "down_a": []}
    for band in order:
        band_delay, band_pump = tables[band]
        if band_delay["vctrl_v"] != delay["vctrl_v"]:
            raise block_fit.FitError(f"the delay table of band {band} ran on other points")
        if band_pump["vctrl_v"] != pump["vctrl_v"]:
            raise block_fit.FitError(f"the pump sweep of band {band} ran on other points")
        for key in ("rise_s", "fall_s"):
            delay[key] += band_delay[key]
        for key in ("up_a", "down_a"):
            pump[key] += band_pump[key]
    return delay, pump


def merged(fit, other):
    """One fit of the parts of two fits measured apart at the same corner, on the same view of the line."""
    for key in ("corner", "vdd", "temp", "view"):
        if fit.get(key) != other.get(key):
            raise block_fit.FitError(f"the two fits differ in {key}: {fit.get(key)!r} and {other.get(key)!r}")
    both = dict(fit)
    seconds = {**fit["seconds"], **other["seconds"]}
    for part in PARTS:
        if part in other["seconds"]:
            both[part] = other[part]
    both["seconds"] = {part: seconds[part] for part in PARTS if part in seconds}
    both["netlists"] = dict(sorted({**fit["netlists"], **other["netlists"]}.items()))
    return both


def measure_fit(corner, folder, jobs=BAND_JOBS):
    """The model's fit, with the delay and pump measured at the bands that the cold start can use.

    Band 4, where every search starts, and the switched pump run beside the other parts, each in
    a process of its own; each later round of bands runs at once, up to jobs processes, with the
    two bands that may follow each one of them. The fit can so hold a band that no cold start
    uses, whose tables the cold start never reads.
    """
    where = block_fit.setting(corner, folder)
    points = block_fit.delay_points(where.vdd)
    tables, wanted = {}, {model.RESET_BAND}
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
        started = time.perf_counter()
        first = {model.RESET_BAND: pool.submit(band_table, where, model.RESET_BAND, points)}
        beside = pool.submit(block_fit.measure, corner, folder, parts=ALONGSIDE)
        fit = merged(block_fit.measure(corner, folder, parts=tuple(p for p in PARTS if p not in ALONGSIDE)),
                     beside.result())
        fit["delay"], fit["pump"] = band_tables(where, wanted, tables, pool, first)
        wanted = visited_bands(fit, RATES)
        while wanted - set(tables):
            # whichever way a band not measured yet decides, the search tries one of the two
            # bands after it next, so both run beside it
            ahead = set().union(*(next_bands(band) for band in wanted - set(tables)))
            fit["delay"], fit["pump"] = band_tables(where, wanted | ahead, tables, pool)
            wanted = visited_bands(fit, RATES)
        fit["seconds"]["delay_pump"] = round(time.perf_counter() - started, 1)
    bands = ", ".join(map(str, sorted(tables)))
    parts = {part: value for part, value in fit["seconds"].items() if part != "delay_pump"}
    fit["run"] = (f"simq.fit at {where.corner} ({where.vdd:g} V, {where.temp:g} C): "
                  + ", ".join(f"{part} {value:.0f} s" for part, value in parts.items())
                  + f" ({', '.join(ALONGSIDE)} beside the others), {sum(parts.values()):.0f} s in all; "
                  f"beside them and after, "
                  f"delay and pump at bands {bands} from 0 to {where.vdd:g} V, up to {jobs} bands at once, "
                  f"{fit['seconds']['delay_pump']:.0f} s from the first band's start to the last's end; "
                  f"the bands that the cold start can use at {RATES[0] / 1e6:.0f} to {RATES[-1] / 1e6:.0f} MHz "
                  f"and those that the search might have tried after them")
    model.load_fit(fit)
    return fit, where, tables


def sweep(fit, where, tables, folder):
    """The cold start at every rate; a band that the prediction left out is measured and the sweep run again."""
    while True:
        try:
            return fit, logic_sim.sweep(fit, RATES, folder / "sweep")
        except logic_sim.LogicSimError as exc:
            found = MISSING_BAND.search(str(exc))
            if not found or int(found.group(1)) in tables:
                raise
            band = int(found.group(1))
            print(f"model: the cold start reached band {band}, which the band prediction left out; "
                  f"measuring it and running again", file=sys.stderr)
            fit["delay"], fit["pump"] = band_tables(where, [band], tables)
            model.load_fit(fit)


def sweep_figures(fit, results):
    """Bandwidth at each rate's band and landing vctrl, the worst landing, and the model's own check."""
    rows, unlocked, ringing = [], [], 0
    for result in results:
        fin = result["fin"]
        if not result["locked"]:
            unlocked.append(fin)
            continue
        band, landing = result["band"], result["landing_vctrl"]
        formula = model.bandwidth_ratio(fit, fin, band, landing)
        # the line lag and the pump's dump node can make the step ring, and a ringing step has no
        # single decay to compare with the first-order formula, so such rates are counted instead
        try:
            measured = model.measured_bandwidth_ratio(fit, fin, band, trim=result["trim"])
        except model.RingingError:
            measured = None
            ringing += 1
        rows.append({"fin": fin, "band": band, "trim": result["trim"], "landing": landing,
                     "bw": formula, "bw_step": measured})
    if not rows:
        raise model.ModelError("no input rate locked, so no bandwidth can be read")
    # the taps are ratios of the supply, 0.65 and 1.05 V only at 1.8 V
    taps = fit["sensor"]["taps"]
    inner = (taps["011"] * fit["vdd"], taps["100"] * fit["vdd"])
    window = (taps["001"] * fit["vdd"], taps["010"] * fit["vdd"])
    lowest = min(rows, key=lambda row: row["bw"])
    highest = max(rows, key=lambda row: row["bw"])
    low_landing = min(rows, key=lambda row: row["landing"])
    high_landing = max(rows, key=lambda row: row["landing"])
    figures = {
        "bw_ratio_min": lowest["bw"],
        "bw_ratio_max": highest["bw"],
        "bw_ratio_min_fin_mhz": lowest["fin"] / 1e6,
        "bw_ratio_max_fin_mhz": highest["fin"] / 1e6,
        "bw_step_ringing_rates": ringing,
        "landing_vctrl_min": low_landing["landing"],
        "landing_vctrl_max": high_landing["landing"],
        "landing_inner_margin_mv": 1e3 * min(min(row["landing"] - inner[0], inner[1] - row["landing"])
                                             for row in rows),
        "landing_window_margin_mv": 1e3 * min(min(row["landing"] - window[0], window[1] - row["landing"])
                                              for row in rows),
        "rates_unlocked": len(unlocked),
    }
    decaying = [row for row in rows if row["bw_step"] is not None]
    if decaying:
        figures["bw_step_disagreement_pct"] = max(100 * abs(row["bw_step"] / row["bw"] - 1) for row in decaying)
    return figures, rows, unlocked


def cold_start_figures(results, rates=(RATES[0], RATES[-1])):
    """1 where the cold start at the range's ends locked, 0 where it did not."""
    found = {result["fin"]: result for result in results}
    figures = {}
    for fin in rates:
        if fin not in found:
            raise model.ModelError(f"the sweep has no cold start at {fin / 1e6:.0f} MHz")
        figures[f"cold_start_locked_{fin / 1e6:.0f}_mhz"] = int(bool(found[fin]["locked"]))
    return figures


def fit_figures(fit, rows):
    """The fitted figures behind the bandwidth: delay gain and pump current at each landing."""
    loop = model.Loop(fit, RATES[0], vctrl=rows[0]["landing"])
    gains, currents = [], []
    for row in rows:
        rise = loop._curve("delay", "rise_s", row["band"]).slope(row["landing"])
        fall = loop._curve("delay", "fall_s", row["band"]).slope(row["landing"])
        gains.append(-(rise + fall) / 2)
        up, down = loop.pump(row["band"], row["landing"])
        currents.append((up + down) / 2)
    dcc = fit["dcc"]
    middle = len(dcc["vdcc_v"]) // 2
    span = dcc["vdcc_v"][middle + 1] - dcc["vdcc_v"][middle - 1]
    return {
        "kdl_min_ps_per_v": 1e12 * min(gains),
        "kdl_max_ps_per_v": 1e12 * max(gains),
        "icp_min_ua": 1e6 * min(currents),
        "icp_max_ua": 1e6 * max(currents),
        "cloop_pf": 1e12 * fit["loop_capacitor"]["capacitance_f"],
        "search_v": fit["preset"]["search_v"],
        "release_step_mv": 1e3 * fit["preset"]["release_step_v"],
        "detector_offset_deg": fit["detector"]["offset_deg"][-1],
        "dcc_gain_per_v": (dcc["duty"][-1][middle + 1] - dcc["duty"][-1][middle - 1]) / span,
        "dcc_rate_v_per_us": 1e-6 * dcc["rate_v_per_s"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    args = parser.parse_args()
    corner = args.corner or kit.corner_from_env()[0]
    folder = folder_for(corner)
    folder.mkdir(parents=True, exist_ok=True)

    started = time.perf_counter()
    try:
        fit, where, tables = measure_fit(None if "SIGNOFF_DIR" in os.environ else corner, folder / "fit")
        measured = time.perf_counter()
        fit, results = sweep(fit, where, tables, folder)
        (folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
        figures, rows, unlocked = sweep_figures(fit, results)
        # the cold start at the lock rate is the sweep's own run at that rate, with the same settings
        cold = results[RATES.index(LOCK_RATE)]
        figures.update(fit_figures(fit, rows))
    except (block_fit.FitError, model.ModelError, spice.SimulationError, WaveformError, MeasureError,
            logic_sim.LogicSimError, FileNotFoundError, BrokenProcessPool) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    (folder / "sweep.json").write_text(json.dumps(rows, indent=1) + "\n")
    figures["fit_s"] = measured - started
    figures["model_s"] = time.perf_counter() - measured
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in cold_start_figures(results).items():
        print(f"{name} = {value}")
    failed = False
    if unlocked:
        print("model: no lock at " + ", ".join(f"{fin / 1e6:.0f}" for fin in unlocked) + " MHz", file=sys.stderr)
        failed = True
    if cold["locked"] and cold["lock_us"] is not None and math.isfinite(cold["lock_us"]):
        print(f"lock_us = {cold['lock_us']:.4g}")
        print(f"lock_band = {cold['band']}")
        print(f"lock_trim = {cold['trim']}")
    else:
        print(f"model: the cold start at {LOCK_RATE / 1e6:.0f} MHz did not lock", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
