#!/usr/bin/env python3
"""Loop bandwidth, landing vctrl and cold-start time of the sampled model fitted at one corner."""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import fit as block_fit  # noqa: E402
from simq import kit, logic_sim, model, spice  # noqa: E402
from simq.phase import WaveformError  # noqa: E402
from simq.line_measure import MeasureError  # noqa: E402

RATES = [500e6 + 10e6 * k for k in range(31)]
LOCK_RATE = 500e6


def folder_for(corner):
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "model" / corner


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
        fit = block_fit.measure(None if "SIGNOFF_DIR" in os.environ else corner, folder / "fit")
        measured = time.perf_counter()
        (folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
        results = logic_sim.sweep(fit, RATES, folder / "sweep")
        figures, rows, unlocked = sweep_figures(fit, results)
        cold = logic_sim.cold_start(fit, LOCK_RATE, folder / "cold")
        figures.update(fit_figures(fit, rows))
    except (block_fit.FitError, model.ModelError, spice.SimulationError, WaveformError, MeasureError,
            logic_sim.LogicSimError, FileNotFoundError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    (folder / "sweep.json").write_text(json.dumps(rows, indent=1) + "\n")
    figures["fit_s"] = measured - started
    figures["model_s"] = time.perf_counter() - measured
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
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
