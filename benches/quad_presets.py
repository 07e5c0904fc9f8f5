#!/usr/bin/env python3
"""Settled levels of the nominal core's slow nodes at 800 MHz and trim 0 in both swap states, for the quad bench.

Writes benches/quad_presets.json, which records the run and the source files it simulated.
"""

import argparse
import datetime
import json
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import quad_settled  # noqa: E402
from simq import core_deck, kit, ngshared, provenance  # noqa: E402
from simq import quad_measure as qm  # noqa: E402

# flat when three successive block means change by less than these
FLAT = {"vctrl": 0.3e-3, "dump": 0.5e-3, "vdcc": 0.1e-3, "dummy": 0.2e-3, "filtered_deg": 0.05}
COUNT = 3
# cycles of free running after a node was last set, five time constants of the filter's slow pole
FREE = 96
CAP = {1: 480, 0: 240}
FILTER_SET_AT = 32
VDCC_PROBE_BLOCKS = 6
SETTLED_BLOCKS = 2

# the core's settled vdcc less the DCC bench's (seed 1 by hand), for a corner with no entry yet
VDCC_CORE_SHIFT_V = {"tt": -0.025, "ss": -0.020, "ff": -0.023}
LEVEL_KEYS = quad_settled.STARTS


def first_starts(corner, old, vdd):
    if corner in old:
        entry = old[corner]
        return entry["band"], dict(entry["starts"][f"swap{entry['start_swap']}"])
    setting = core_deck.preset(corner, quad_settled.FIN)
    vdcc = setting["vdcc_settled"] + VDCC_CORE_SHIFT_V[corner]
    starts = {"vctrl": setting["vctrl_lock"], "dump": setting["vctrl_lock"], "vdcc": vdcc, "dummy": vdcc}
    starts.update({name: vdd / 2 for name in ("flq1", "flq", "flqb1", "flqb")})
    return setting["band"], starts


def flat(tracker, since):
    return all(qm.flat_by_count(tracker.series(key, since), tolerance, COUNT)
               for key, tolerance in FLAT.items())


def settled(tracker):
    blocks = tracker.blocks[-SETTLED_BLOCKS:]
    return {key: float(np.mean([block[key] for block in blocks])) for key in blocks[0]}


def state_run(corner, core, tracker, swap, since):
    """Blocks until every slow node and the filtered reading are flat, FREE cycles after since."""
    begun = core.cycles
    attempts = 0
    while True:
        tracker.run(quad_settled.BLOCK)
        last = tracker.blocks[-1]
        print(f"{corner}: cycle {core.cycles}, vctrl {last['vctrl']:.4f}, dump {last['dump']:.4f}, vdcc {last['vdcc']:.5f}, "
              f"latch {last['latch_deg']:+.3f}, filtered {last['filtered_deg']:+.3f} degree", file=sys.stderr, flush=True)
        free = core.cycles - tracker.marks[-1][0]
        if free >= FREE and flat(tracker, tracker.marks[-1][1]):
            return core.cycles - begun
        if core.cycles - begun >= CAP[swap]:
            changes = {key: float(np.diff(tracker.series(key))[-1]) for key in FLAT}
            raise quad_settled.NotSettled(f"swap {swap}: not flat within {CAP[swap]} cycles, last changes {changes}")
        blocks = len(tracker.blocks) - since
        if blocks >= VDCC_PROBE_BLOCKS * (attempts + 1) and attempts < 3 and not qm.flat_by_count(
                tracker.series("vdcc", since + 1), quad_settled.VDCC_FLAT_V, quad_settled.FLAT_COUNT):
            attempts += 1
            last = tracker.blocks[-1]
            try:
                level = qm.settling_level(tracker.series("vdcc", tracker.marks[-1][1] + 1))
            except qm.MeasureError as error:
                print(f"{corner}: swap {swap}, vdcc left as it is: {error}", file=sys.stderr, flush=True)
                continue
            if abs(level - last["vdcc"]) > quad_settled.VDCC_FORCE_MAX_V:
                print(f"{corner}: swap {swap}, vdcc left at {last['vdcc']:.4f} V, its estimate {level:.4f} V "
                      f"lies too far", file=sys.stderr, flush=True)
                continue
            offset = last["dummy"] - last["vdcc"]
            core.force("vforce_dcc", {"vforce_vdcc": level, "vforce_dummy": level + offset})
            tracker.marks.append((core.cycles, len(tracker.blocks)))
            print(f"{corner}: swap {swap}, vdcc set from {last['vdcc']:.4f} to {level:.4f} V at cycle "
                  f"{core.cycles}", file=sys.stderr, flush=True)


def generate(corner, old, folder):
    vdd = kit.CORNERS[corner]["vdd"]
    period = 1.0 / quad_settled.FIN
    band, starts = first_starts(corner, old, vdd)
    started = clock.time()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "quad_presets_run.sp"
    deck.write_text(quad_settled.run_deck(corner, band, starts, 1, 1, (CAP[1] + CAP[0] + 32) * period, mismatch=False))

    with ngshared.Session(folder) as session:
        session.source(deck)
        session.save([f"v({name})" for name in qm.OUTPUTS] + [f"v({net})" for net in quad_settled.PROBES.values()])
        core = quad_settled.Core(session, vdd, period)
        tracker = quad_settled.Tracker(core)
        tracker.marks = [(0, 0)]

        # swap 1, held for the first cycles, then the filters set once to the latch's means
        core.advance(quad_settled.HOLD)
        core.release()
        tracker.run(FILTER_SET_AT)
        last = tracker.blocks[-1]
        core.force("vforce_filters", {f"vforce_{node}": last[key] for node, key in
                                      (("flq1", "latch"), ("flq", "latch"), ("flqb1", "latch_b"), ("flqb", "latch_b"))})
        tracker.marks.append((core.cycles, len(tracker.blocks)))
        swap1_cycles = quad_settled.HOLD + FILTER_SET_AT + 1 + state_run(corner, core, tracker, 1, 0)
        swap1 = settled(tracker)

        # swap 0, free from the swap onwards
        core.set_level("vswap", 0)
        since = len(tracker.blocks)
        tracker.marks.append((core.cycles, since))
        swap0_cycles = state_run(corner, core, tracker, 0, since)
        swap0 = settled(tracker)
        after = tracker.blocks[since:]
        points = len(tracker.waves["time"]) / core.cycles
        cycles = core.cycles
        seconds = core.seconds

    step = swap0["latch_deg"] - swap1["latch_deg"]
    latch_residual = [100.0 * (block["latch_deg"] - swap0["latch_deg"]) / step for block in after]
    filtered_residual = [100.0 * (block["filtered_deg"] - swap0["filtered_deg"]) / step for block in after]
    outside = [k for k, value in enumerate(filtered_residual) if abs(value) > 5.0]
    filter_blocks = outside[-1] + 1 if outside else 0
    outside = [k for k, value in enumerate(latch_residual) if abs(value) > 5.0]
    latch_blocks = outside[-1] + 1 if outside else 0
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    entry = {
        "run": (f"benches/quad_presets.py --corner {corner}, nominal die without mismatch, trim 0, swap 1 for "
                f"{swap1_cycles} cycles then swap 0 for {swap0_cycles}, finished {when}, "
                f"{points:.1f} accepted points a cycle, {seconds:.0f} s of transient"),
        "view": "extracted line, capacitance only",
        "band": band,
        "start_swap": 1,
        "starts": {f"swap{swap}": {key: round(values[f"{key}_at_cycle"], 5) for key in LEVEL_KEYS}
                   for swap, values in ((1, swap1), (0, swap0))},
        "means": {f"swap{swap}": {key: round(values[key], 5) for key in LEVEL_KEYS}
                  for swap, values in ((1, swap1), (0, swap0))},
        "readings_deg": {f"swap{swap}": {key: round(values[key], 4) for key in ("latch_deg", "filtered_deg", "error_deg")}
                         for swap, values in ((1, swap1), (0, swap0))},
        "dc_equality_deg": {f"swap{swap}": round(values["filtered_deg"] - values["latch_deg"], 4)
                            for swap, values in ((1, swap1), (0, swap0))},
        "swap_step": {
            "step_deg": round(step, 4),
            "block_cycles": quad_settled.BLOCK,
            "latch_residual_pct": [round(value, 2) for value in latch_residual],
            "filtered_residual_pct": [round(value, 2) for value in filtered_residual],
            "latch_blocks_to_5pct": latch_blocks,
            "filter_blocks_to_5pct": filter_blocks,
        },
        "flat": {"count": COUNT, "block_cycles": quad_settled.BLOCK, "free_cycles": FREE,
                 "tolerances": {key: value for key, value in FLAT.items()}},
        "sources": provenance.record(sources()),
    }
    print(f"{corner}: {cycles} cycles in {clock.time() - started:.0f} s", file=sys.stderr, flush=True)
    return entry


def sources():
    return quad_settled.deck_files() + list(provenance.LINE_SOURCES) + ["benches/loop_presets.json"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"], choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default=str(quad_settled.PRESETS))
    args = parser.parse_args()
    out = Path(args.out)
    table = json.loads(out.read_text()) if out.is_file() else {}
    generator = ("benches/quad_presets.py: the nominal core at 800 MHz from the loop presets' band, "
                          "run until every slow node is flat, in swap 1 and then swap 0 at trim 0")
    old = table.setdefault("corners", {})
    for corner in args.corner:
        entry = generate(corner, old, ROOT / "build" / "quad_presets" / corner)
        # another corner's run may have finished meanwhile
        table = json.loads(out.read_text()) if out.is_file() else table
        table["generator"] = generator
        table.setdefault("corners", {})[corner] = entry
        out.write_text(json.dumps(table, indent=1, sort_keys=False) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, qm.MeasureError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"quad presets failed: {error}", file=sys.stderr)
        sys.exit(1)
