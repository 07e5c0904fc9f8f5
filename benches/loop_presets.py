#!/usr/bin/env python3
"""Write benches/loop_presets.json: band, lock vctrl, a 30 degree start and the settled vdcc for each corner and rate.

The delay table comes from the line bench run at each corner on the extracted line
(build/line/CORNER), read once the stage is flat, and the settled vdcc from the DCC bench
(benches/dcc.sp) with the 45% input of the top-level benches. The file records the netlists
it was made from.
"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import dcc  # noqa: E402
from simq import provenance  # noqa: E402

PRESETS = ROOT / "benches" / "loop_presets.json"
CORNERS = ("tt", "ss", "ff")
RATES = (500e6, 800e6)
START_ERROR_DEG = 30.0
WINDOW_MID = 0.85
INPUT_DUTY = 0.45
# one ngspice run a corner at a time
PARALLEL = 3
LINE_VIEW = "extracted line, capacitance only"
LINE_DECKS = ("spice/simq_inbuf.spice", "benches/line.py")


def deck_includes(deck):
    """The project files that a bench deck includes, relative to the root."""
    found = []
    for target in re.findall(r"^\.include\s+(\S+)", Path(deck).read_text(), flags=re.M | re.I):
        path = (Path(deck).parent / target).resolve()
        if ROOT in path.parents:
            found.append(str(path.relative_to(ROOT)))
    return found


def sources():
    """Every netlist and deck that the presets are simulated from."""
    bench = str(dcc.BENCH.relative_to(ROOT))
    return sorted({*provenance.LINE_SOURCES, *LINE_DECKS, bench, *deck_includes(dcc.BENCH)})


def vctrl_for_delay(vctrl, delay, target):
    """vctrl at which the falling delay curve meets target, or None outside its span."""
    vctrl = np.asarray(vctrl)
    delay = np.asarray(delay)
    for k in range(len(vctrl) - 1):
        high, low = delay[k], delay[k + 1]
        if min(high, low) <= target <= max(high, low) and high != low:
            return float(vctrl[k] + (target - high) * (vctrl[k + 1] - vctrl[k]) / (low - high))
    return None


def start_point(vctrl, delay, lock_target, period):
    """vctrl giving the start error, on the slow side first; else the rail that comes nearest."""
    shift = period * START_ERROR_DEG / 360.0
    for target in (lock_target + shift, lock_target - shift):
        start = vctrl_for_delay(vctrl, delay, target)
        if start is not None:
            return start, (target - lock_target) / period * 360.0, True
    ends = [(abs(delay[0] - lock_target), vctrl[0], delay[0]),
            (abs(delay[-1] - lock_target), vctrl[-1], delay[-1])]
    _, start, reached = max(ends)
    return start, (reached - lock_target) / period * 360.0, False


def choose(table, fin):
    """Band locking nearest mid-window among those that reach the full start error."""
    period = 1.0 / fin
    vctrl = table["vctrl"]
    lock_target = period / 4
    candidates = []
    for band, delay in zip(table["bands"], table["delay_s"]):
        lock = vctrl_for_delay(vctrl, delay, lock_target)
        if lock is None or not 0.5 <= lock <= 1.2:
            continue
        start, error, full = start_point(vctrl, delay, lock_target, period)
        candidates.append((not full, abs(lock - WINDOW_MID), band, lock, start, error))
    if not candidates:
        raise SystemExit(f"{table['corner']}: no band locks {fin/1e6:.0f} MHz inside the window")
    _, _, band, lock, start, error = min(candidates)
    return dict(band=band, vctrl_lock=round(lock, 4), vctrl_start=round(start, 4),
                start_error_deg=round(error, 1))


def line_table(corner):
    subprocess.run([sys.executable, str(ROOT / "benches" / "line.py"), "--corner", corner],
                   check=True, cwd=ROOT, stdout=subprocess.DEVNULL)
    return json.loads((ROOT / "build" / "line" / corner / "line_table.json").read_text())


def line_presets():
    presets, views = {}, {}
    with ThreadPoolExecutor(PARALLEL) as pool:
        tables = dict(zip(CORNERS, pool.map(line_table, CORNERS)))
    for corner in CORNERS:
        table = tables[corner]
        views[corner] = table.get("source", "schematic")
        if views[corner] != LINE_VIEW:
            raise SystemExit(f"{corner}: the line bench ran on the {views[corner]}, not the {LINE_VIEW}")
        for fin in RATES:
            presets[f"{corner}_{fin/1e6:.0f}"] = dict(choose(table, fin), line=views[corner])
    return presets, views


def settled_vdcc(corner, fin):
    """vdcc at the end of the DCC bench's run from enable, once the duty has settled."""
    folder = ROOT / "build" / "presets" / f"dcc_{corner}_{fin/1e6:.0f}"
    figures = dcc.run_case(corner, fin, INPUT_DUTY, folder)
    # a settling that ends inside the final window leaves vdcc still moving there
    latest = dcc.TSTOP - dcc.FINAL_WINDOW - dcc.ENABLE_TIME
    if figures["settle_ns"] > 1e9 * latest:
        raise SystemExit(f"{corner} {fin/1e6:.0f} MHz: duty settles at {figures['settle_ns']:.0f} ns, "
                         f"too late for the final window")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep-line", action="store_true",
                        help="keep the band and vctrl presets of the committed file, rerun only the DCC bench")
    args = parser.parse_args()

    if args.keep_line:
        old = json.loads(PRESETS.read_text())
        presets = {key: {name: entry[name] for name in ("band", "vctrl_lock", "vctrl_start",
                                                        "start_error_deg", "line") if name in entry}
                   for key, entry in old["presets"].items()}
        views = old["source"]
    else:
        presets, views = line_presets()
    cases = [(corner, fin) for corner in CORNERS for fin in RATES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        settled = list(pool.map(lambda case: settled_vdcc(*case), cases))
    for (corner, fin), figures in zip(cases, settled):
        entry = presets[f"{corner}_{fin/1e6:.0f}"]
        entry["vdcc_settled"] = round(figures["vdcc_v"], 4)
        entry["duty_settle_ns"] = round(figures["settle_ns"], 1)
        print(f"{corner} {fin/1e6:.0f} MHz: vdcc {figures['vdcc_v']:.4f} V, "
              f"sp {figures['sp_duty_pct']:.2f}%, settled in {figures['settle_ns']:.0f} ns", flush=True)
    out = {
        "generator": "benches/loop_presets.py (make presets): band and vctrl from the line bench's settled "
                     "delay tables on the extracted line, vdcc_settled from the DCC bench with a 45% input, "
                     "at tt, ss and ff",
        "source": views,
        "netlists": provenance.record(sources()),
        "dcc_input_duty": INPUT_DUTY,
        "presets": presets,
    }
    PRESETS.write_text(json.dumps(out, indent=1) + "\n")
    print(json.dumps(presets, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
