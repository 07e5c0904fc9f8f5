"""Run benches/dcc.sp over corners, input rates and input duties, and print its figures."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import duty, kit, spice  # noqa: E402

BENCH = ROOT / "benches" / "dcc.sp"
SETTLE_BAND = 0.002
FIT_HIGH = 0.02
FIT_LOW = 0.001
BLOCK_CYCLES = 8
FINAL_WINDOW = 100e-9
ENABLE_TIME = 40e-9
TSTOP = 1.2e-6

# duty step from a preset vdcc, judged against the 1 us of the cold-start duty wait
STEP_DUTY = (0.45, 0.55)
STEP_TIME = 300e-9
STEP_ALLOWANCE = 1.0e-6
STEP_ENABLE = 1e-12


def supply(corner, condition=None):
    """The corner's supply, or the one that condition gives in its place."""
    vdd = (condition or {}).get("vdd")
    return kit.CORNERS[corner]["vdd"] if vdd is None else vdd


def deck(corner, fin, share, tstop, share_after=None, step_time=None, vdcc_start=None,
         enable=ENABLE_TIME, condition=None):
    """benches/dcc.sp at one case; condition may replace the corner's vdd, temp and passives."""
    vdd = supply(corner, condition)
    share_after = share if share_after is None else share_after
    # the first source gives this many pulses before the second takes over
    step_cycles = 100000 if step_time is None else int(round(step_time * fin)) - 1
    vdcc_start = vdd / 2 if vdcc_start is None else vdcc_start
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = spice.bench_includes(body, ROOT)
    lines = (f".param fin={fin:g} duty={share:g} tenable={enable:g} tstop={tstop:g}",
             f".param duty_after={share_after:g} step_cycles={step_cycles} vdcc_start={vdcc_start:.5g}")
    for pattern, line in zip((r"^\.param fin=.*$", r"^\.param duty_after=.*$"), lines):
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{BENCH}: parameter line {pattern} not found")
    return f"{title}\n{kit.header(corner, **(condition or {}))}{body}"


def measure(folder, corner, fin, origin=ENABLE_TIME, fit=True, condition=None):
    rows = np.array(spice.read_wrdata(folder / "dcc.wave"))
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise spice.SimulationError(f"{folder}/dcc.wave: expected 5 columns, found {rows.shape[-1]}")
    # wrdata can print neighbouring time points alike near breakpoints, so only the last of them is kept
    rows = rows[np.append(np.diff(rows[:, 0]) > 0, True)]
    time, sp, sn, vdcc = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    vdd = supply(corner, condition)
    stop = time[-1]
    tail = stop - FINAL_WINDOW
    starts, shares = duty.cycle_duty(time, sp, vdd / 2, "sp")
    final_sp = duty.mean_duty(time, sp, vdd / 2, tail, stop, "sp")
    final_sn = duty.mean_duty(time, sn, vdd / 2, tail, stop, "sn")
    # single cycles scatter by about 0.2% with the time step, so settling is judged on 8-cycle means
    after = starts >= origin
    starts, shares = duty.block_mean(starts[after], shares[after], BLOCK_CYCLES)
    settle = duty.settling_time(starts, shares, final_sp, SETTLE_BAND, origin)
    figures = {
        "sp_duty_pct": 100 * final_sp,
        "sn_duty_pct": 100 * final_sn,
        "settle_ns": 1e9 * settle,
        "vdcc_v": float(np.mean(vdcc[time >= tail])),
    }
    if fit:
        tau = duty.time_constant(starts, shares, final_sp, FIT_HIGH, FIT_LOW)
        bandwidth = 1 / (2 * np.pi * tau)
        figures["bw_mhz"] = bandwidth / 1e6
        figures["bw_ratio"] = bandwidth / fin
    return figures


def run_case(corner, fin, share, folder, tstop=TSTOP, share_after=None, step_time=None,
             vdcc_start=None, condition=None):
    """Figures of one run: settling from enable, or from the duty step where step_time is given."""
    vdd = supply(corner, condition)
    folder = Path(folder)
    if step_time is None:
        text = deck(corner, fin, share, tstop, condition=condition)
        origin = ENABLE_TIME
        # a 50% input starts too close to its final duty for a fit, so its bandwidth is not read
        fit = abs(share - 0.5) >= 0.05
    else:
        text = deck(corner, fin, share, tstop, share_after, step_time, vdcc_start, STEP_ENABLE, condition)
        origin = step_time
        fit = True
    found, _ = spice.run(text, folder, "dcc")
    for name in ("dcc_current", "inbuf_current"):
        if name not in found:
            raise spice.SimulationError(f"{folder}: {name} not measured")
    figures = measure(folder, corner, fin, origin, fit, condition)
    figures["dcc_power_uw"] = -1e6 * vdd * found["dcc_current"]
    figures["inbuf_dcc_power_uw"] = -1e6 * vdd * (found["dcc_current"] + found["inbuf_current"])
    return figures


def preset_vdcc(corner, fin):
    """Settled vdcc of the loop presets, where the duty step starts."""
    key = f"{corner}_{fin / 1e6:.0f}"
    table = json.loads((ROOT / "benches" / "loop_presets.json").read_text())
    if "vdcc_settled" not in table["presets"].get(key, {}):
        raise KeyError(f"loop_presets.json has no vdcc_settled for {key}; run make presets")
    return table["presets"][key]["vdcc_settled"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=[kit.corner_from_env()[0]])
    parser.add_argument("--fin", nargs="+", type=float, default=[500e6, 800e6])
    parser.add_argument("--duty", nargs="*", type=float, default=[0.4, 0.5, 0.6])
    parser.add_argument("--step", action="store_true",
                        help="add the duty step from 45 to 55%% at the preset vdcc")
    parser.add_argument("--tstop", type=float, default=TSTOP)
    kit.condition_options(parser)
    args = parser.parse_args()
    condition = {key: value for key, value in (("vdd", args.vdd), ("temp", args.temp), ("passives", args.passives))
                 if value is not None}

    failures = []
    for corner in args.corner:
        label = kit.condition_label(corner, args.vdd, args.temp, args.passives)
        print(f"# corner {label}", flush=True)
        for fin in args.fin:
            cases = [(f"f{fin / 1e6:.0f}_d{100 * share:.0f}", dict(share=share, tstop=args.tstop))
                     for share in args.duty]
            if args.step:
                before, after = STEP_DUTY
                cases.append((f"f{fin / 1e6:.0f}_s{100 * before:.0f}to{100 * after:.0f}",
                              dict(share=before, share_after=after, step_time=STEP_TIME,
                                   tstop=STEP_TIME + STEP_ALLOWANCE, vdcc_start=preset_vdcc(corner, fin))))
            for case, options in cases:
                folder = ROOT / "build" / "dcc" / f"{label}_{case}"
                try:
                    figures = run_case(corner, fin, folder=folder, condition=condition, **options)
                except (spice.SimulationError, duty.WaveformError) as exc:
                    failures.append(f"{corner} {case}: {exc}")
                    print(f"# {corner} {case} failed: {exc}", flush=True)
                    continue
                for name, value in figures.items():
                    print(f"dcc_{case}_{name} = {value:.4g}", flush=True)
    if failures:
        sys.exit("dcc bench failed:\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
