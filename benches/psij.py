#!/usr/bin/env python3
"""Supply-induced jitter of the delay line and lane buffers, rippled transients beside the slope-based estimate."""

import argparse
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

from simq import kit, psij, spice  # noqa: E402

RIPPLE_HZ = 533e6
RIPPLE_PP = 0.04
EDGE = 60e-12
LANES = 4
START_STEP_DEG = 20.0
START_STEPS = 6
WINDOW = (0.5, 1.2)
BANDS = range(8)
SEARCH_POINTS = (0.5, 0.675, 0.85, 1.025, 1.2)
CLOCKS = ("i", "ib", "q", "qb")
OUTPUTS = tuple(f"lane_{clock}0" for clock in CLOCKS)
CHAINS = ([("i", "ib"), "lane_i0"], [("ib", "i"), "lane_ib0"],
          [("i", "ib"), ("q", "qb"), "lane_q0"], [("ib", "i"), ("qb", "q"), "lane_qb0"])
BRUTE_STEP = 2e-12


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
        return corner, vdd, fin, folder, includes
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--fin", type=float, default=8e8)
    args = parser.parse_args()
    vdd = kit.CORNERS[args.corner]["vdd"]
    folder = ROOT / "build" / "psij" / f"{args.corner}_{args.fin / 1e6:.0f}"
    folder.mkdir(parents=True, exist_ok=True)

    # one copy of the cells for every deck of the run, so an edit during the run can't mix versions
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n"
                             for cell in ("simq_delay_line", "simq_lane_buffer")))
    includes = kit.header(args.corner) + f".include {cells}\n"
    return args.corner, vdd, args.fin, folder, includes


def driver(clock, period, inverted):
    delay = period / 4 + (period / 2 if inverted else 0.0)
    width = period / 2 - EDGE
    return f"""\
vsource_{clock} source_{clock} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
rsource_{clock} source_{clock} pin_{clock} 100
csource_{clock} pin_{clock} 0 20f
xdn1_{clock} pre_{clock} pin_{clock} vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fixed driver copy
xdp1_{clock} pre_{clock} pin_{clock} vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; fixed driver copy
xdn2_{clock} {clock} pre_{clock} vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; fixed driver copy, two fingers
xdp2_{clock} {clock} pre_{clock} vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; fixed driver copy, two fingers
cw_pre_{clock} pre_{clock} vss 1f ; wire estimate, 10 um
"""


def input_copies(clock, kinds):
    sizes = {
        "lane": ("1.5", "0.435", "3.58", "3.5", "1.015", "7.58", "lane input copy"),
        "detector": ("1.68", "0.4872", "3.94", "4", "1.16", "8.58", "detector input copy"),
        "sense": ("3", "0.87", "6.58", "1.5", "0.435", "3.58", "sensor input pin copy"),
        "stage": ("2", "0.58", "4.58", "4", "1.16", "8.58", "next stage input copy"),
        "divider": ("1", "0.29", "2.58", "2", "0.58", "4.58", "divider input copy"),
    }
    lines = []
    for k, kind in enumerate(kinds):
        wn, an, pn, wp, ap, pp, reason = sizes[kind]
        node = f"copy_{clock}{k}"
        # the sensor's clock devices are long for matching
        ln = "0.3" if kind == "sense" else "0.15"
        lines += [
            f"xcn_{clock}{k} {node} {clock} vss vss sky130_fd_pr__nfet_01v8 w={wn} l={ln} ad={an} as={an} pd={pn} ps={pn} ; {reason}",
            f"xcp_{clock}{k} {node} {clock} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={ap} as={ap} pd={pp} ps={pp} ; {reason}",
            f"cw_{node} {node} vss 5f ; wire estimate, 50 um",
        ]
    return "\n".join(lines) + "\n"


def circuit(includes, period, band, vctrl, supply=None, ground=None):
    """Bench deck without analysis lines; supply and ground are (peak, start phase) or None."""
    lines = [includes]
    if supply:
        lines.append(f"vsupply vdd 0 dc {{vdd}} sin({{vdd}} {supply[0]} {RIPPLE_HZ} 0 0 {supply[1]})")
    else:
        lines.append("vsupply vdd 0 {vdd}")
    if ground:
        lines.append(f"vground vss 0 dc 0 sin(0 {ground[0]} {RIPPLE_HZ} 0 0 {ground[1]})")
    else:
        lines.append("vground vss 0 0")

    # the loop capacitor holds vctrl against vss at the ripple frequency, so its stand-in sits on vss
    lines.append(f"vcontrol vctrl vss {vctrl:.5f}")
    bits = ["vdd" if (band >> bit) & 1 else "vss" for bit in range(3)]

    lines.append(driver("i", period, False))
    lines.append(driver("ib", period, True))
    lines.append(f"xline i ib q qb d180 d180b vctrl {' '.join(bits)} vdd vss simq_delay_line")

    # loads of the four clocks
    for clock in CLOCKS:
        for k in range(LANES):
            lines.append(f"xlane_{clock}{k} {clock} lane_{clock}{k} vdd vss simq_lane_buffer")
            lines.append(f"cload_{clock}{k} lane_{clock}{k} vss 120f")
            # every lane output carries the sensor's two input pins, lane 0 the sensor and the others its dummy
            lines.append(input_copies(f"lane_{clock}{k}", ("sense", "sense")))
        lines.append(input_copies(clock, ("detector", "divider")))
        lines.append(f"cw_{clock} {clock} vss 40f ; wire estimate, 400 um")

    # stage 2 replica load
    for clock in ("d180", "d180b"):
        lines.append(input_copies(clock, ("lane",) * LANES + ("detector", "stage", "divider")))
        lines.append(f"cw_{clock} {clock} vss 10f ; wire estimate, 100 um")
    return "\n".join(lines) + "\n"


def stage_delays(includes, period, vdd, points, folder, name):
    """i to q delay, mean of rising and falling edges, for each (band, vctrl) point."""
    # q is counted from the third edge of i on, because its first edges depend on the start-up state
    level = vdd / 2
    step = period / 100
    delays = {}
    for band in sorted({b for b, _ in points}):
        indices = [k for k, point in enumerate(points) if point[0] == band]
        body = [f"psij lock search", circuit(includes, period, band, points[indices[0]][1]),
                ".options method=trap", ".control"]
        for k in indices:
            body += [f"alter vcontrol dc = {points[k][1]:.5f}",
                     f"tran {step:.4e} {5 * period:.4e} 0 {step:.4e}",
                     f"meas tran rise_{k} trig v(i) val={level} rise=3 "
                     f"targ v(q) val={level} td={2.25 * period:.4e} rise=1",
                     f"meas tran fall_{k} trig v(i) val={level} fall=3 "
                     f"targ v(q) val={level} td={2.75 * period:.4e} fall=1",
                     "destroy all"]
        body += [".endc", ".end"]
        found, _ = spice.run("\n".join(body) + "\n", folder, name=f"{name}_band{band}")
        for k in indices:
            for edge in ("rise", "fall"):
                if f"{edge}_{k}" not in found:
                    raise spice.SimulationError(f"lock search: {edge}_{k} not measured (band {band})")
            delays[k] = (found[f"rise_{k}"] + found[f"fall_{k}"]) / 2
    return [delays[k] for k in range(len(points))]


def lock_point(includes, period, vdd, folder):
    """Band and vctrl that give a stage delay of a quarter period, as the loop would lock."""
    target = period / 4
    span = {}
    for band in BANDS:
        fast, slow = stage_delays(includes, period, vdd, [(band, WINDOW[1]), (band, WINDOW[0])],
                                  folder, "bands")
        span[band] = (fast, slow)
        # slower bands can't hold the target once this one's fastest delay passes it
        if fast > target:
            break
    holding = [b for b in span if span[b][0] <= target <= span[b][1]]
    if not holding:
        raise SystemExit(f"psij: no band holds a stage delay of {target * 1e12:.0f} ps")

    # the band search settles on the band most centred on the target
    band = min(holding, key=lambda b: abs(np.log(target ** 2 / (span[b][0] * span[b][1]))))

    points = [(band, v) for v in SEARCH_POINTS]
    delays = np.array(stage_delays(includes, period, vdd, points, folder, "vctrl"))
    if not (delays.min() <= target <= delays.max()):
        raise SystemExit(f"psij: band {band} spans {delays.min() * 1e12:.0f} to "
                         f"{delays.max() * 1e12:.0f} ps, not {target * 1e12:.0f} ps")
    order = np.argsort(delays)
    vctrl = float(np.interp(target, delays[order], np.array(SEARCH_POINTS)[order]))

    # one secant step from the interpolated point
    check = stage_delays(includes, period, vdd, [(band, vctrl)], folder, "check")[0]
    nearest = int(np.argmin(np.abs(np.array(SEARCH_POINTS) - vctrl)))
    other = SEARCH_POINTS[nearest]
    if abs(other - vctrl) > 1e-4:
        slope = (check - delays[nearest]) / (vctrl - other)
        vctrl = float(np.clip(vctrl + (target - check) / slope, SEARCH_POINTS[0], SEARCH_POINTS[-1]))
        check = stage_delays(includes, period, vdd, [(band, vctrl)], folder, "final")[0]
    return band, vctrl, check


def transient(text, period, cycles, folder, name):
    stop = cycles * period
    deck = (f"psij {name}\n{text}\n.options method=trap reltol=1e-4\n.control\nset filetype=binary\n"
            f"tran {BRUTE_STEP:.3e} {stop:.6e} 0 {BRUTE_STEP:.3e}\nwrite {name}.raw\n.endc\n.end\n")
    spice.run(deck, folder, name=name)
    return psij.read_raw(Path(folder) / f"{name}.raw")


def edge_spread(clean, noisy, node, level, after):
    clean_times, _ = psij.crossings(clean["time"], clean[f"v({node})"], level, name=node)
    noisy_times, _ = psij.crossings(noisy["time"], noisy[f"v({node})"], level, name=node)
    count = min(clean_times.size, noisy_times.size)
    if abs(clean_times.size - noisy_times.size) > 1:
        raise psij.WaveformError(f"{node}: {noisy_times.size} rippled edges against "
                                 f"{clean_times.size} noiseless")
    error = psij.edge_errors(noisy_times[:count], clean_times[:count], node)
    return error[clean_times[:count] > after]


def main():
    corner, vdd, fin, folder, includes = setting()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / fin
    peak = RIPPLE_PP / 2

    band, vctrl, delay = lock_point(includes, period, vdd, folder)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"stage_delay_ps = {delay * 1e12:.2f}")

    # rippled transients against the noiseless one
    settle = 4
    cycles = settle + (4 if fin >= 7e8 else 16)
    starts = psij.start_phases(START_STEP_DEG, START_STEPS) if fin >= 7e8 else [0.0]
    begun = time.perf_counter()
    clean = transient(circuit(includes, period, band, vctrl), period, cycles, folder, "noiseless")
    spread = {}
    for case, ground_offset in (("in_phase", 0.0), ("anti_phase", 180.0)):
        errors = {node: [] for node in OUTPUTS}
        for start in starts:
            text = circuit(includes, period, band, vctrl, (peak, start), (peak, start + ground_offset))
            noisy = transient(text, period, cycles, folder, f"{case}_{start:.0f}")
            for node in OUTPUTS:
                errors[node].append(edge_spread(clean, noisy, node, vdd / 2, settle * period))
        spread[case], _ = psij.peak_to_peak({n: np.concatenate(e) for n, e in errors.items()})
    brute_seconds = time.perf_counter() - begun

    # slope-based estimate of the same outputs
    estimate = psij.estimate_deck(circuit(includes, period, band, vctrl), CHAINS, period, RIPPLE_HZ,
                                  RIPPLE_PP, RIPPLE_PP, 0.0, folder / "estimate")
    estimated, shares = {}, {}
    for case, ground_offset in (("in_phase", 0.0), ("anti_phase", 180.0)):
        errors = {node: psij.combine(estimate.basis[node], peak, peak, ground_offset, estimate.phases)
                  for node in estimate.nodes}
        estimated[case], _ = psij.peak_to_peak(errors)
        shares[case], _ = psij.peak_to_peak(
            {node: psij.combine(estimate.basis[node] - estimate.basis[parent], peak, peak,
                                ground_offset, estimate.phases)
             for node, parent in (("q", "i"), ("lane_i0", "i"), ("lane_q0", "q"))})

    rows = []
    for case in spread:
        for node in OUTPUTS:
            rows.append(f"{case:>10}  {node:>9}  {spread[case][node] * 1e12:8.2f}  "
                        f"{estimated[case][node] * 1e12:11.2f}")
    table = "      case     output  brute_ps  estimate_ps\n" + "\n".join(rows) + "\n"
    parts = ["\nestimated spread at the clocks and the stages' own shares, ps"]
    for case in estimated:
        parts.append(f"{case:>10}  i {estimated[case]['i'] * 1e12:.2f}  q {estimated[case]['q'] * 1e12:.2f}  "
                     f"stage 1 {shares[case]['q'] * 1e12:.2f}  lane on i {shares[case]['lane_i0'] * 1e12:.2f}  "
                     f"lane on q {shares[case]['lane_q0'] * 1e12:.2f}")
    table += "\n".join(parts) + "\n"
    (folder / "psij_results.txt").write_text(
        f"{corner} {fin / 1e6:.0f} MHz, band {band}, vctrl {vctrl:.4f} V, schematic with estimated wires\n"
        + table)
    print(table, end="")
    print(f"jitter_pp_ps = {max(max(s.values()) for s in spread.values()) * 1e12:.3f}")
    print(f"jitter_est_ps = {max(max(s[n] for n in OUTPUTS) for s in estimated.values()) * 1e12:.3f}")
    print(f"estimator_s = {estimate.seconds:.1f}")
    print(f"brute_s = {brute_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
