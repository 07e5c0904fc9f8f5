#!/usr/bin/env python3
"""Input buffer sweeps of vdcc and input duty at one or more corners."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, spice  # noqa: E402
from simq import measure as measure_figures  # noqa: E402

BENCH = ROOT / "benches" / "inbuf.sp"
NETLIST = ROOT / "spice" / "simq_inbuf.spice"
BUILD = ROOT / "build" / "inbuf"
SETTLE_CYCLES = 4
CYCLES = 8
STEPS_PER_CYCLE = 50
RIPPLE = 0.02
RIPPLE_FREQUENCY = 533e6
JITTER_STEPS_PER_CYCLE = 200


def sweep_points(vdd):
    points = [round(0.1 * k, 2) for k in range(int(vdd / 0.1) + 1)]
    if points[-1] < vdd:
        points.append(vdd)
    return points


def deck(corner, frequency, duty, controls):
    vdd = kit.CORNERS[corner]["vdd"]
    period = 1 / frequency
    text = BENCH.read_text()
    body, _ = text.split(".control", 1)
    body = spice.bench_includes(body.replace("../spice/simq_inbuf.spice", str(NETLIST)), ROOT)
    body = re.sub(r"^\.param fin=.*$", f".param fin={frequency:g} duty={duty:g} vcontrol={controls[0]:g}",
                  body, count=1, flags=re.M)
    title, rest = body.split("\n", 1)
    step = period / STEPS_PER_CYCLE
    stop = (1 + SETTLE_CYCLES + CYCLES + 1) * period
    lines = [".control", "set wr_singlescale"]
    for k, value in enumerate(controls):
        lines += [f"alter vcontrol dc = {value:g}",
                  f"tran {step:g} {stop:g} 0 {step:g}",
                  f"wrdata wave{k} v(ck_in) v(i) v(ib) i(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join([title, kit.header(corner), rest] + lines) + "\n", vdd


def measure(path, vdd, frequency):
    rows = spice.read_wrdata(path)
    times, clock, true, comp, current = ([r[k] for r in rows] for k in range(5))
    start = (1 + SETTLE_CYCLES) / frequency
    stop = start + CYCLES / frequency
    return measure_figures.buffer_figures(times, clock, true, comp, current, vdd, start, stop)


def run_case(corner, frequency, duty, controls):
    text, vdd = deck(corner, frequency, duty, controls)
    folder = BUILD / f"{corner}_{frequency / 1e6:g}_{100 * duty:g}"
    spice.run(text, folder, "inbuf")
    results = []
    for k in range(len(controls)):
        try:
            results.append(measure(folder / f"wave{k}", vdd, frequency))
        except measure_figures.MeasureError as exc:
            # a missing edge is a result here, because i stops toggling near the ends of vdcc
            results.append({"failure": str(exc)})
    return vdd, results


def stuck_points(controls, results):
    """The vdcc values of the sweep at which i stops toggling."""
    return [v for v, r in zip(controls, results) if "failure" in r]


def vdcc_for(controls, results, target=50.0):
    """vdcc at which i reaches the target duty, by linear interpolation of the sweep."""
    pairs = [(v, r["duty_true_pct"]) for v, r in zip(controls, results) if "failure" not in r]
    for (v0, d0), (v1, d1) in zip(pairs, pairs[1:]):
        if (d0 - target) * (d1 - target) <= 0 and d1 != d0:
            return v0 + (v1 - v0) * (target - d0) / (d1 - d0)
    raise RuntimeError(f"duty of i stays between {min(d for _, d in pairs):.1f} and "
                       f"{max(d for _, d in pairs):.1f}% over the sweep, never {target:g}%")


def ripple_deck(corner, frequency, duty, control, mode, phases, cycles, reference="vss"):
    """Deck with 20 mV of 533 MHz ripple on vdd and vss, in phase or in anti-phase, one run per start phase."""
    vdd = kit.CORNERS[corner]["vdd"]
    period = 1 / frequency
    text = BENCH.read_text()
    body, _ = text.split(".control", 1)
    body = spice.bench_includes(body.replace("../spice/simq_inbuf.spice", str(NETLIST)), ROOT)
    body = re.sub(r"^\.param fin=.*$", f".param fin={frequency:g} duty={duty:g} vcontrol={control:g} phase=0",
                  body, count=1, flags=re.M)
    sign = 1 if mode == "in_phase" else -1
    body = body.replace("Vdd vdd 0 {vdd}", f"Vdd vdd 0 sin({{vdd}} {RIPPLE:g} {RIPPLE_FREQUENCY:g} 0 0 {{phase}})")
    body = body.replace("Vss vss 0 0", f"Vss vss 0 sin(0 {sign * RIPPLE:g} {RIPPLE_FREQUENCY:g} 0 0 {{phase}})")
    # vdcc rides on the ground ripple with an integrator returned to vss, or on the mid-supply
    # ripple with one split between vdd and vss
    if reference == "mid" and sign < 0:
        body = body.replace("Vcontrol vdcc 0 {vcontrol}",
                            f"Vcontrol vdcc vss sin({{vcontrol}} {RIPPLE:g} {RIPPLE_FREQUENCY:g} 0 0 {{phase}})")
    else:
        body = body.replace("Vcontrol vdcc 0", "Vcontrol vdcc vss")
    title, rest = body.split("\n", 1)
    step = period / JITTER_STEPS_PER_CYCLE
    stop = (1 + SETTLE_CYCLES + cycles + 1) * period
    lines = [".control", "set wr_singlescale"]
    for k, phase in enumerate(phases):
        lines += [f"alterparam phase = {phase:g}", "reset",
                  f"tran {step:g} {stop:g} 0 {step:g}",
                  f"wrdata ripple{k} v(ck_in) v(i) v(ib)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join([title, kit.header(corner), rest] + lines) + "\n", vdd


def ripple_delays(path, vdd, frequency, cycles):
    """Delays from ck_in to each edge of i and ib over the window, by edge."""
    rows = spice.read_wrdata(path)
    times, clock, true, comp = ([r[k] for r in rows] for k in range(4))
    start = (1 + SETTLE_CYCLES) / frequency
    stop = start + cycles / frequency
    found = {}
    for name, wave in (("i", true), ("ib", comp)):
        for clock_edge in ("rise", "fall"):
            edge = clock_edge if name == "i" else ("fall" if clock_edge == "rise" else "rise")
            found[f"{name}_{edge}"] = measure_figures.edge_delays(times, clock, wave, vdd, start, stop,
                                                                  clock_edge, edge, name)
    return found


def ripple(corner, frequency, duty, control, mode, reference):
    if frequency == 800e6:
        # at 800 MHz the edges see only three ripple phases, so the start phase is stepped
        phases, cycles = [20 * k for k in range(6)], 8
    else:
        phases, cycles = [0], 36
    text, vdd = ripple_deck(corner, frequency, duty, control, mode, phases, cycles, reference)
    folder = BUILD / f"ripple_{corner}_{frequency / 1e6:g}_{mode}_{reference}"
    spice.run(text, folder, "ripple")
    merged = {}
    for k in range(len(phases)):
        for key, found in ripple_delays(folder / f"ripple{k}", vdd, frequency, cycles).items():
            merged.setdefault(key, []).extend(found)
    return {key: 1e12 * (max(found) - min(found)) for key, found in merged.items()}


def main():
    global NETLIST, BUILD
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--fin", nargs="+", type=float, default=[500e6, 800e6])
    parser.add_argument("--duty", nargs="+", type=float, default=[0.40, 0.45, 0.50, 0.60])
    parser.add_argument("--ripple", type=float, metavar="VDCC",
                        help="instead of the sweep, run the supply ripple case at this vdcc")
    parser.add_argument("--lock", action="store_true",
                        help="instead of the sweep, find the vdcc that gives i 50%% at the first duty and run the ripple case there")
    parser.add_argument("--reference", choices=("vss", "mid"), default="vss",
                        help="rail that vdcc follows under ripple")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="input buffer netlist to simulate")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the runs")
    args = parser.parse_args()

    NETLIST, BUILD = args.netlist.resolve(), args.build.resolve()

    if args.lock:
        for corner in args.corner:
            controls = sweep_points(kit.CORNERS[corner]["vdd"])
            for frequency in args.fin:
                _, results = run_case(corner, frequency, args.duty[0], controls)
                control = round(vdcc_for(controls, results), 3)
                for mode in ("in_phase", "anti_phase"):
                    spread = ripple(corner, frequency, args.duty[0], control, mode, args.reference)
                    text = "  ".join(f"{key} {value:5.2f}" for key, value in spread.items())
                    print(f"{corner} {frequency / 1e6:g} MHz {mode}, vdcc {control:g} on {args.reference}: pp ps  {text}")
        return 0

    if args.ripple is not None:
        for corner in args.corner:
            for frequency in args.fin:
                for mode in ("in_phase", "anti_phase"):
                    spread = ripple(corner, frequency, args.duty[0], args.ripple, mode, args.reference)
                    text = "  ".join(f"{key} {value:5.2f}" for key, value in spread.items())
                    print(f"{corner} {frequency / 1e6:g} MHz {mode}, vdcc {args.ripple:g} on {args.reference}: pp ps  {text}")
        return 0

    for corner in args.corner:
        vdd = kit.CORNERS[corner]["vdd"]
        controls = sweep_points(vdd)
        for frequency in args.fin:
            for duty in args.duty:
                vdd, results = run_case(corner, frequency, duty, controls)
                tag = f"{corner} {frequency / 1e6:g} MHz, input {100 * duty:g}%"
                print(f"\n{tag}")
                print(" vdcc  duty_i  duty_ib  rise_ps  fall_ps  delay_r  delay_f  skew_r  skew_f  power_mw")
                for value, r in zip(controls, results):
                    if "failure" in r:
                        print(f"{value:5.2f}  i stuck: {r['failure']}")
                        continue
                    print(f"{value:5.2f}  {r['duty_true_pct']:6.2f}  {r['duty_comp_pct']:7.2f}  {r['rise_ps']:7.1f}"
                          f"  {r['fall_ps']:7.1f}  {r['delay_rise_ps']:7.1f}  {r['delay_fall_ps']:7.1f}"
                          f"  {r['skew_rise_ps']:6.1f}  {r['skew_fall_ps']:6.1f}  {r['power_mw']:8.3f}")
                try:
                    needed = f"{vdcc_for(controls, results):.3f}"
                except RuntimeError as exc:
                    needed = f"none ({exc})"
                print(f"vdcc for 50% = {needed}")
                stuck = stuck_points(controls, results)
                print("i stuck at vdcc " + " ".join(f"{v:g}" for v in stuck) if stuck else "i toggles at every vdcc")
                for low, high in ((0.6, 0.9), (0.9, 1.2)):
                    ends = [results[controls.index(v)] for v in (low, high)]
                    if all("failure" not in r for r in ends):
                        gain = (ends[1]["duty_true_pct"] - ends[0]["duty_true_pct"]) / (high - low)
                        print(f"gain {low:g} to {high:g} V = {gain:.1f} %/V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
