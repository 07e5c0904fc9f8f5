#!/usr/bin/env python3
"""Supply-induced jitter at the sixteen lane outputs, from a clean ck_in through the input buffer, line and lanes."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

# one core a run, because BLAS threads on small solves stall a shared machine
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, line_measure, psij, spice  # noqa: E402
from simq.path_deck import (EDGE, LANES, RIPPLE_HZ, DeckError, circuit, clock_pulse,  # noqa: E402,F401
                             core_lines, ground_ripple, stand_ins)

CORE = ROOT / "spice" / "simq_core.spice"
PRESETS = ROOT / "benches" / "loop_presets.json"
LEAVES = ("simq_inbuf", "simq_delay_line", "simq_detector", "simq_sense", "simq_lane_buffer", "simq_div8")

RIPPLE_PP = 0.04
CASES = (("in_phase", 0.0), ("anti_phase", 180.0))
OPTIONS = "method=trap klu"
STEPS_PER_CYCLE = 200
ESTIMATE_SETTLE = 2
ESTIMATE_STEP = 2e-12
STEP_DEG = 20.0
STEPS = 6
SETTLE = 3
WINDOW = (0.5, 1.2)
SEARCH_SPAN = 0.04
SEARCH_STEPS = 8
LOCK_TOLERANCE = 0.005

# signal path of each clock through the cells, for the per-node shares
PATHS = {
    "i": ["ck_in", "xinbuf.adj", "xinbuf.edge", "xinbuf.edgeb", "xinbuf.true", "preb", "i"],
    # comp is driven from edge as well as from true and can cross first, so ib's path runs through edge
    "ib": ["ck_in", "xinbuf.adj", "xinbuf.edge", "xinbuf.comp", "pre", "ib"],
}
# the line starts from the pre-driver outputs, so q follows the complement chain up to pre
PATHS["q"] = PATHS["ib"][:-1] + ["xline.xstage1.na", "xline.xstage1.sa", "xline.xstage1.xdrivertrue.mid", "q"]
PATHS["qb"] = PATHS["i"][:-1] + ["xline.xstage1.nb", "xline.xstage1.sb", "xline.xstage1.xdrivercomplement.mid", "qb"]
BOUNDARIES = ("ck_in", "pre", "preb", "i", "ib", "q", "qb")
# Magic's extraction flattens the line, so its inner nets keep their path with underscores
FLATTENED = "xline."


BenchError = DeckError


def setting():
    if "SIGNOFF_DIR" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FIN"):
            if not os.environ.get(key):
                raise SystemExit(f"psij: {key} is not set")
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ[key]).is_file():
                raise SystemExit(f"psij: {key} does not name a file")
        corner, vdd, _ = kit.corner_from_env()
        fin = float(os.environ["SIGNOFF_FIN"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        includes = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
        return corner, vdd, fin, folder, includes, Path(os.environ["SIGNOFF_NETLIST"])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--fin", type=float, default=8e8)
    args = parser.parse_args()
    vdd = kit.CORNERS[args.corner]["vdd"]
    folder = ROOT / "build" / "psij" / f"{args.corner}_{args.fin / 1e6:.0f}"
    folder.mkdir(parents=True, exist_ok=True)

    # one copy of the cells for every deck of the run, so an edit during the run can't mix versions
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n" for cell in LEAVES))
    includes = kit.header(args.corner) + f".include {cells}\n"
    return args.corner, vdd, args.fin, folder, includes, cells


def quarter_delay(data, level, after):
    """Mean of q's rise after i's rise and q's fall after i's fall, over i's edges past `after`."""
    delays = []
    for polarity in ("rising", "falling"):
        trigger, _ = psij.crossings(data["time"], data["v(i)"], level, polarity, name="i")
        target, _ = psij.crossings(data["time"], data["v(q)"], level, polarity, name="q")
        trigger = trigger[trigger > after]
        index = np.searchsorted(target, trigger)
        trigger, index = trigger[index < target.size], index[index < target.size]
        if trigger.size == 0:
            raise psij.WaveformError(f"no {polarity} edge of q after one of i past {after:.3e} s")
        delays.append(np.mean(target[index] - trigger))
    return float(np.mean(delays))


def secant(points, target):
    """vctrl where the delay meets target, from the two points nearest it."""
    ordered = sorted(points, key=lambda point: abs(point[1] - target))
    (v0, d0), (v1, d1) = ordered[:2]
    if d0 == d1:
        raise BenchError(f"delay does not move between vctrl {v0:.4f} and {v1:.4f} V")
    return v0 + (target - d0) * (v1 - v0) / (d1 - d0)


def lock_point(run, period, vdd, band, vctrl):
    """Band, vctrl, delay and noiseless run at which q sits a quarter period after i.

    `run(band, vctrl, name)` gives a noiseless transient. The search starts from the preset
    and moves one band when the lock falls outside the window, as the band search would.
    """
    target = period / 4
    points, tried = [], []
    for step in range(SEARCH_STEPS):
        data = run(band, vctrl, f"lock_{step}")
        delay = quarter_delay(data, vdd / 2, SETTLE * period)
        if abs(delay - target) <= LOCK_TOLERANCE * period:
            return band, vctrl, delay, data
        points.append((vctrl, delay))

        # a long delay wants more current, so a higher vctrl
        if len(points) == 1:
            following = vctrl + (SEARCH_SPAN if delay > target else -SEARCH_SPAN)
        else:
            following = secant(points, target)
        if WINDOW[0] <= following <= WINDOW[1]:
            vctrl = following
            continue

        # the window's end is run once before the band is given up
        end = min(max(following, WINDOW[0]), WINDOW[1])
        if vctrl != end:
            vctrl = end
            continue
        tried.append(f"band {band} gives {delay * 1e12:.1f} ps at {end:.2f} V")
        if len(tried) > 2:
            break
        band += -1 if following > WINDOW[1] else 1
        if band not in range(8):
            break
        points, vctrl = [], sum(WINDOW) / 2
    raise BenchError(f"no lock inside {WINDOW[0]} to {WINDOW[1]} V after {step + 1} runs "
                     f"({'; '.join(tried) or 'no band tried'}) against {target * 1e12:.1f} ps")


def transient(text, period, cycles, folder, name, voltages):
    """Vectors of a transient and its log, which holds the circuit's flattened listing."""
    step = period / STEPS_PER_CYCLE
    saves = " ".join(f"v({net})" for net in voltages)
    deck = (f"psij {name}\n{text}.save {saves}\n.options {OPTIONS}\n.control\nset filetype=binary\n"
            f"listing e\ntran {step:.3e} {cycles * period:.6e} 0 {step:.3e}\nwrite {name}.raw\n.endc\n.end\n")
    _, log = spice.run(deck, folder, name=name)
    return psij.read_raw(Path(folder) / f"{name}.raw"), log


def rippled(text, period, cycles, folder, runs, voltages, peak, duty, vdd):
    """Rippled transients of one circuit in one ngspice run, as {name: vectors}.

    `runs` maps each name to its ground ripple phase and clock shift. The sources are altered
    between transients, which saves parsing and expanding the netlist again for every run.
    """
    if not runs:
        raise BenchError("no rippled runs asked for")
    step = period / STEPS_PER_CYCLE
    saves = " ".join(f"v({net})" for net in voltages)
    control = []
    for name, (offset, shift) in runs.items():
        control += [f"alter @vground[sin] = [ {ground_ripple(peak, offset)} ]",
                    f"alter @vclock[pulse] = [ {clock_pulse(period, duty, shift, vdd)} ]",
                    f"tran {step:.3e} {cycles * period:.6e} 0 {step:.3e}",
                    f"write {name}.raw",
                    "destroy all"]
    deck = (f"psij rippled\n{text}.save {saves}\n.options {OPTIONS}\n.control\nset filetype=binary\n"
            + "\n".join(control) + "\n.endc\n.end\n")
    spice.run(deck, folder, name="rippled")
    return {name: psij.read_raw(Path(folder) / f"{name}.raw") for name in runs}


def rising_errors(clean, noisy, net, level, after, least=1, shift=0.0):
    """Rippled minus noiseless times of a net's rising edges past `after`, at least `least` of them.

    The rippled run's clock starts `shift` later than the noiseless one's.
    """
    clean_times, _ = psij.crossings(clean["time"], clean[f"v({net})"], level, "rising", name=net)
    noisy_times, _ = psij.crossings(noisy["time"], noisy[f"v({net})"], level, "rising", name=net)
    if abs(clean_times.size - noisy_times.size) > 1:
        raise psij.WaveformError(f"{net}: {noisy_times.size} rippled rising edges against "
                                 f"{clean_times.size} noiseless")
    count = min(clean_times.size, noisy_times.size)
    keep = clean_times[:count] > after
    if keep.sum() < least:
        raise psij.WaveformError(f"{net}: {keep.sum()} rising edges after settling, fewer than {least}")
    return psij.edge_errors(noisy_times[:count][keep], clean_times[:count][keep] + shift, net)


def worst(spreads):
    """Case and net of the largest spread in {case: {net: spread}}."""
    if not spreads or not all(spreads.values()):
        raise BenchError("no spreads to compare")
    return max(((case, net) for case in spreads for net in spreads[case]),
               key=lambda key: spreads[key[0]][key[1]])


def signed_shares(increments):
    """Each node's part of the path's spread, signed, so that the parts add up to it.

    `increments` maps the nodes of one path, in order, to their own timing errors against
    the ripple phase. A node's part is its error at the phase of the path's latest edge
    less its error at the phase of the earliest.
    """
    if not increments:
        raise BenchError("no increments")
    rows = [np.asarray(value, dtype=float) for value in increments.values()]
    if len({row.shape for row in rows}) != 1 or not all(np.all(np.isfinite(row)) for row in rows):
        raise BenchError("increments of unequal length or not finite")
    total = np.sum(rows, axis=0)
    late, early = int(np.argmax(total)), int(np.argmin(total))
    return {node: float(row[late] - row[early]) for node, row in zip(increments, rows)}


def stages(path):
    """Block of each node of a path: up to i, ib, pre or preb the input buffer, up to q or qb the line."""
    ends = [max((k for k, node in enumerate(path) if node in clocks), default=-1)
            for clocks in (("i", "ib", "pre", "preb"), ("q", "qb"))]
    if ends[0] < 0:
        raise BenchError(f"path {' '.join(path)} passes none of i, ib, pre and preb")
    return {node: "inbuf" if k <= ends[0] else "line" if k <= ends[1] else "lane"
            for k, node in enumerate(path)}


def path_of(net, inner=True, extracted=False):
    """Nodes from ck_in to a lane output; without the cells' inner nodes when `inner` is false."""
    _, clock = net.split("_")
    path = PATHS[clock] + [f"x{net}.stage1", net]
    if extracted:
        path = [FLATTENED + node[len(FLATTENED):].replace(".", "_") if node.startswith(FLATTENED) else node
                for node in path]
    return path if inner else [node for node in path if node in BOUNDARIES or node == net]


def main():
    corner, vdd, fin, folder, includes, netlist = setting()
    extracted = line_measure.netlist_source(netlist) == line_measure.EXTRACTED
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / fin
    peak = RIPPLE_PP / 2
    begun = time.perf_counter()

    presets = json.loads(PRESETS.read_text())
    key = f"{corner}_{fin / 1e6:.0f}"
    if key not in presets["presets"]:
        raise BenchError(f"{PRESETS.name} has no preset {key}")
    preset = presets["presets"][key]
    duty = presets["dcc_input_duty"]
    vdcc = preset["vdcc_settled"]
    core = core_lines(CORE.read_text())

    # at 800 MHz the edges see three ripple phases, so the start phase is stepped instead
    fast = fin >= 7e8
    measured = 3 if fast else 16
    cycles = SETTLE + measured + 1
    starts = psij.start_phases(STEP_DEG, STEPS) if fast else [0.0]

    def text_for(band, vctrl, ripple=None, shift=0.0):
        return circuit(includes, core, period, duty, band, vctrl, vdcc, ripple, shift)

    # the estimator takes its flattened circuit from the last noiseless run, which is the lock
    listing = []

    def noiseless(band, vctrl, name, length=cycles):
        data, log = transient(text_for(band, vctrl), period, length, folder, name, ["i", "q"] + LANES)
        listing[:] = [log]
        return data

    # at 500 MHz the tries after the preset's are short and the noiseless run follows them; the
    # preset's own try runs full length, because the presets mostly lock at once
    def search_run(band, vctrl, name):
        return noiseless(band, vctrl, name, cycles if fast or name == "lock_0" else SETTLE + 2)

    band, vctrl, delay, clean = lock_point(search_run, period, vdd, preset["band"], preset["vctrl_lock"])
    if clean["time"][-1] < (cycles - 0.5) * period:
        clean = noiseless(band, vctrl, "noiseless")
        delay = quarter_delay(clean, vdd / 2, SETTLE * period)
    search_seconds = time.perf_counter() - begun
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"vdcc_v = {vdcc:.4f}")
    print(f"stage_delay_ps = {delay * 1e12:.2f}")
    print(f"lock_error_ps = {(delay - period / 4) * 1e12:.2f}")

    # rippled transients against the noiseless one
    runs = {f"{case}_{start:.0f}": (offset, start / 360 / RIPPLE_HZ) for case, offset in CASES
            for start in starts}
    noisy = rippled(text_for(band, vctrl, (peak, CASES[0][1])), period, cycles, folder, runs, LANES, peak,
                    duty, vdd)
    spread = {}
    for case, _ in CASES:
        errors = {net: [] for net in LANES}
        for start in starts:
            name = f"{case}_{start:.0f}"
            for net in LANES:
                errors[net].append(rising_errors(clean, noisy[name], net, vdd / 2, SETTLE * period, measured,
                                                 runs[name][1]))
        spread[case], _ = psij.peak_to_peak({net: np.concatenate(e) for net, e in errors.items()})
    brute_seconds = time.perf_counter() - begun - search_seconds
    worst_case, worst_net = worst(spread)

    # slope-based estimate along every path
    def estimate_along(inner):
        return psij.estimate_deck(text_for(band, vctrl), [path_of(net, inner, extracted) for net in LANES], period,
                                  RIPPLE_HZ, RIPPLE_PP, RIPPLE_PP, 0.0, folder / "estimate",
                                  chapter=False, settle_periods=ESTIMATE_SETTLE, max_step=ESTIMATE_STEP,
                                  options=OPTIONS, listing=listing[0])

    inner = True
    try:
        estimate = estimate_along(inner)
    except spice.SimulationError as error:
        # a cell whose inner nodes were renamed still gets its block's share
        if "nodes not in the circuit" not in str(error):
            raise
        print(f"note: {error}; the shares cover the blocks alone")
        inner = False
        estimate = estimate_along(inner)
    rising = {}
    for net in LANES:
        rising[net] = estimate.slopes[net] > 0
        if rising[net].sum() != 1:
            raise BenchError(f"{net}: {rising[net].sum()} rising edges followed in one period")

    def own(case, net):
        """Each node's own error on the net's path against the ripple phase."""
        offset = dict(CASES)[case]
        path = path_of(net, inner, extracted)
        errors = [psij.combine(estimate.basis[node][rising[net]][0], peak, peak, offset, estimate.phases)
                  for node in path]
        return {node: errors[k] - (errors[k - 1] if k else 0.0) for k, node in enumerate(path)}

    estimated = {case: {net: float(np.ptp(sum(own(case, net).values()))) for net in LANES}
                 for case, _ in CASES}
    estimate_case, estimate_net = worst(estimated)

    # shares along the transient's worst path
    path = path_of(worst_net, inner, extracted)
    parts = own(worst_case, worst_net)
    stage_of = stages(path)
    stage_share = {stage: float(np.ptp(sum(parts[node] for node in path if stage_of[node] == stage)))
                   for stage in ("inbuf", "line", "lane")}
    signed = signed_shares(parts)

    lines = [f"{corner} {fin / 1e6:.0f} MHz, band {band}, vctrl {vctrl:.4f} V, vdcc {vdcc:.4f} V, "
             f"{duty * 100:.0f}% input, delay line {'extracted' if extracted else 'from its schematic'}, "
             "other cells from their schematics",
             "      case      output  transient_ps  estimate_ps"]
    for case, _ in CASES:
        for net in LANES:
            lines.append(f"{case:>10}  {net:>10}  {spread[case][net] * 1e12:12.2f}  "
                         f"{estimated[case][net] * 1e12:11.2f}")
    lines += ["", f"{worst_case} {worst_net}: each node's own error, peak-to-peak over the ripple phase, "
              "and its signed part of the output's spread, ps",
              f"{'node':>36}  stage      own   signed"]
    for node in path:
        lines.append(f"{node:>36}  {stage_of[node]:>5}  {np.ptp(parts[node]) * 1e12:7.2f}  "
                     f"{signed[node] * 1e12:+7.2f}")
    table = "\n".join(lines) + "\n"
    (folder / "psij_results.txt").write_text(table)
    print(table, end="")

    print(f"jitter_pp_ps = {spread[worst_case][worst_net] * 1e12:.3f}")
    print(f"worst: {worst_case} {worst_net}")
    print(f"jitter_est_ps = {estimated[estimate_case][estimate_net] * 1e12:.3f}")
    print(f"estimate worst: {estimate_case} {estimate_net}")
    print(f"jitter_est_at_worst_ps = {estimated[worst_case][worst_net] * 1e12:.3f}")
    for stage, value in stage_share.items():
        print(f"share_{stage}_ps = {value * 1e12:.3f}")
    for node in path:
        print(f"signed_{node.replace('.', '_')}_ps = {signed[node] * 1e12:.3f}")
    print(f"search_s = {search_seconds:.1f}")
    print(f"brute_s = {brute_seconds:.1f}")
    print(f"estimator_s = {estimate.seconds:.1f}")
    print(f"psij_s = {time.perf_counter() - begun:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, psij.WaveformError, spice.SimulationError) as error:
        print(f"psij: {error}", file=sys.stderr)
        sys.exit(1)
