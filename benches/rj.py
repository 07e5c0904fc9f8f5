#!/usr/bin/env python3
"""Added random jitter at lane 0's outputs, an estimate from impulse sensitivities and .noise."""

import argparse
import concurrent.futures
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

from simq import kit, line_measure, noise_deck, path_deck, psij, rj, spice  # noqa: E402

CORE = ROOT / "spice" / "simq_core.spice"
PRESETS = ROOT / "benches" / "loop_presets.json"
LEAVES = ("simq_bias", "simq_inbuf", "simq_delay_line", "simq_detector", "simq_charge_pump", "simq_sense",
          "simq_lane_buffer", "simq_div8")

# 500 MHz is the worse rate: the line is slowest there and a white source folds 40% of
# its edge variance into the band against 25% at 800 MHz
FIN = 500e6
OPTIONS = "method=trap klu"
STEPS_PER_CYCLE = 200
PILOT_CYCLES = (12, 24)
FLAT_PERIOD = 0.05e-12
FLAT_VOLTS = 0.3e-3
TAUS = 10
CHARGE = 0.5e-15
PULSE_WIDTH = 4e-12
PULSE_EDGE = 1e-12
LINEARITY = 0.1
# a guard against a hung ngspice run; under signoff the whole run stops at signoff's own limit
# (30 minutes, times the configuration's patience of 2), and the kicked and noiseless runs of
# about 210 cycles have taken up to half an hour each on a slow machine
RUN_TIMEOUT_S = 3600
OUTPUTS = ("lane0_i", "lane0_ib", "lane0_q", "lane0_qb")
DELAYED = ("lane0_q", "lane0_qb")
SLOW_NODES = ("xinbuf.vref", "xinbuf.pbias", "xinbuf.nbias", "xinbuf.pfloor", "xinbuf.nfloor", "xline.vpc")
HIGHPASSED = ("line",)
LOOP_CORNER_RATIO = 100
PUMP_BANDWIDTH_RATIO = 20
BIAS_SWING = 30e-3

INBUF = ["xinbuf.adj", "xinbuf.edge", "xinbuf.edgeb", "xinbuf.true", "xinbuf.comp", "preb", "pre", "i", "ib"]
LINE = ["xline.xstage1.na", "xline.xstage1.nb", "xline.xstage1.sa", "xline.xstage1.sb",
        "xline.xstage1.xdrivertrue.mid", "xline.xstage1.xdrivercomplement.mid", "q", "qb"]
LANE_INNER = [f"x{output}.stage1" for output in OUTPUTS]


class BenchError(RuntimeError):
    pass


def setting():
    if "SIGNOFF_DIR" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key) or not Path(os.environ[key]).is_file():
                raise SystemExit(f"rj: {key} does not name a file")
        corner, vdd, _ = kit.corner_from_env()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        return corner, vdd, folder, header, Path(os.environ["SIGNOFF_NETLIST"])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    args = parser.parse_args()
    vdd = kit.CORNERS[args.corner]["vdd"]
    folder = ROOT / "build" / "rj" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # one copy of the cells for every deck of the run, with the line's extraction where it is built
    extracted = ROOT / "build" / "extracted" / "simq_delay_line.spice"
    cells = folder / "cells.spice"
    cells.write_text("".join(
        (extracted if cell == "simq_delay_line" and extracted.is_file() else ROOT / "spice" / f"{cell}.spice")
        .read_text() + "\n" for cell in LEAVES))
    return args.corner, vdd, folder, kit.header(args.corner), cells


def flattened(node, extracted):
    """Name of a line node in an extraction, which Magic flattens with underscores."""
    if extracted and node.startswith("xline."):
        return "xline." + node[len("xline."):].replace(".", "_")
    return node


def block_of(node):
    if node in INBUF:
        return "inbuf"
    if node.startswith("xline.") or node in ("q", "qb"):
        return "line"
    return "lanes"


def groups_and_reach(extracted):
    """Nodes kicked in the same cycles, and the outputs each node's kicks are read at.

    A line node reaches only q and qb, and a lane node only its own output, so
    the lane chains of i and ib ride with the line's nodes.
    """
    line = [flattened(node, extracted) for node in LINE]
    groups = [[node] for node in INBUF]
    groups += [[line[0], LANE_INNER[0]], [line[1], LANE_INNER[1]], [line[2], OUTPUTS[0]], [line[3], OUTPUTS[1]]]
    groups += [[node] for node in line[4:]]
    groups += [LANE_INNER[2:], list(OUTPUTS[2:])]
    reach = {node: OUTPUTS for node in INBUF}
    reach.update({node: DELAYED for node in line})
    reach.update({inner: (output,) for inner, output in zip(LANE_INNER, OUTPUTS)})
    reach.update({output: (output,) for output in OUTPUTS})
    return groups, reach


def transient(text, cycles, folder, name, saves, sources=""):
    period = 1 / FIN
    step = period / STEPS_PER_CYCLE
    deck = (f"rj {name}\n{text}{sources}{saves}\n.options {OPTIONS}\n.control\nset filetype=binary\n"
            f"tran {step:.3e} {cycles * period:.6e} 0 {step:.3e}\nwrite {name}.raw\n.endc\n.end\n")
    spice.run(deck, folder, name=name, timeout=RUN_TIMEOUT_S)
    return psij.read_raw(Path(folder) / f"{name}.raw")


def vector(data, node):
    for key in (f"v({node})", node):
        if key in data:
            return data[key]
    raise BenchError(f"node {node} is not in the transient")


def cycle_means(data, node, period, cycles):
    time_axis, value = data["time"], vector(data, node)
    means = []
    for k in range(cycles):
        inside = (time_axis >= k * period) & (time_axis <= (k + 1) * period)
        t, v = time_axis[inside], value[inside]
        means.append(float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t))) / period)
    return np.array(means)


def settled_pilot(text, folder, vdd, saves):
    """Noiseless run of all node voltages, long enough that the slow nodes and periods are flat."""
    period = 1 / FIN
    for cycles in PILOT_CYCLES:
        data = transient(text, cycles, folder, f"pilot_{cycles}", saves)
        # the last cycle is left out, since the run's final point can fall short of its end
        drift = {node: float(np.max(np.abs(np.diff(cycle_means(data, node, period, cycles - 1)[-3:]))))
                 for node in SLOW_NODES}
        spread = {}
        for output in OUTPUTS:
            edges = rj.edge_times(data["time"], vector(data, output), vdd / 2, output)
            if edges.size < 5:
                raise BenchError(f"{output}: {edges.size} rising edges in {cycles} cycles")

            # the noiseless grid leaves an even and odd pattern of about 0.1 ps on the period, so
            # flatness is read on two periods
            spread[output] = float(np.max(np.abs(edges[-3:] - edges[-5:-2] - 2 * period)))
        if max(drift.values()) <= FLAT_VOLTS and max(spread.values()) <= FLAT_PERIOD:
            return data, cycles
    raise BenchError(f"not flat after {cycles} cycles: slow nodes moved up to {max(drift.values()) * 1e3:.3f} mV "
                     f"a cycle, periods up to {max(spread.values()) * 1e12:.3f} ps off")


def kick_sources(kicks, gain):
    """A PWL control voltage and a VCCS of gain 0 or 1 into each kicked node."""
    lines = []
    for node in sorted({kick.node for kick in kicks}):
        label = noise_deck.label(node)
        points = rj.pulse_points([k for k in kicks if k.node == node], CHARGE, PULSE_WIDTH, PULSE_EDGE)
        pairs = [f"{t:.6e} {v:.6e}" for t, v in points]
        body = "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        lines.append(f"vkick_{label} kick_{label} 0 pwl(\n{body} )")
        lines.append(f"gkick_{label} vss {node} kick_{label} 0 {gain}")
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist, vdd, band, vctrl):
    """The bias and pump with vctrl held at the lock point: sourcing, sinking, and both at once.

    The noise is read with both on, since the lock moves with the difference of
    the two currents, in which the bias's own noise cancels.
    """
    lines = ["rj pump noise", header.rstrip(), f".include {netlist}", "vinput input 0 dc 0 ac 1",
             "rinput input 0 1k", f"vsupply vdd 0 {vdd}", "vpd pd 0 0"]
    for state, up, down in (("up", True, False), ("dn", False, True), ("both", True, True)):
        levels = {"up": up, "upb": not up, "dn": down, "dnb": not down}
        lines.append(f"xbias_{state} pd vbn_{state} vbnc_{state} vbp_{state} vbpc_{state} vdd 0 simq_bias")
        lines += [f"v{pin}_{state} {pin}_{state} 0 {vdd if high else 0}" for pin, high in levels.items()]
        lines += [f"vband{bit}_{state} band{bit}_{state} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
        lines += [f"vtrim{bit}_{state} trim{bit}_{state} 0 0" for bit in range(4)]
        lines += [f"vpreset_{state} preset_{state} 0 0",
                  f"vhold_{state} vctrl_{state} 0 dc {vctrl:.5f}",
                  f"hread_{state} out_{state} 0 vhold_{state} 1",
                  f"xpump_{state} up_{state} upb_{state} dn_{state} dnb_{state} vbn_{state} vbnc_{state} "
                  f"vbp_{state} vbpc_{state} band0_{state} band1_{state} band2_{state} trim0_{state} "
                  f"trim1_{state} trim2_{state} trim3_{state} preset_{state} vctrl_{state} vdd 0 simq_charge_pump"]

    # as the pump fit's deck, because its held current otherwise falls back to gmin stepping
    lines += [".options rshunt=1e9 itl1=500 itl2=500 gminsteps=0", ".control", "op",
              "let pump_up_a = i(vhold_up)", "let pump_dn_a = i(vhold_dn)", "print pump_up_a pump_dn_a",
              "noise v(out_both) vinput dec 10 1e4 1e10", "setplot noise1", "wrdata pump_both.txt onoise_spectrum"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def interpolated(data, node, at):
    return float(np.interp(at, data["time"], vector(data, node)))


def main():
    corner, vdd, folder, header, netlist = setting()
    extracted = line_measure.netlist_source(netlist) == line_measure.EXTRACTED
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / FIN
    begun = time.perf_counter()

    presets = json.loads(PRESETS.read_text())
    key = f"{corner}_{FIN / 1e6:.0f}"
    if key not in presets["presets"]:
        raise BenchError(f"{PRESETS.name} has no preset {key}")
    preset = presets["presets"][key]
    core = path_deck.core_lines(CORE.read_text())
    includes = header + f".include {netlist}\n"
    text = path_deck.circuit(includes, core, period, presets["dcc_input_duty"], preset["band"],
                             preset["vctrl_lock"], preset["vdcc_settled"])

    # stacks that drive each timing node
    groups, reach = groups_and_reach(extracted)
    nodes = [node for group in groups for node in group]
    cells = noise_deck.subcircuits(Path(netlist).read_text())
    devices = noise_deck.flatten([line for line in core if line.lower().startswith(("xinbuf", "xline", "xlane0"))],
                                 cells)
    stops = {"vdd", "vss", "vctrl", "vdcc", "band0", "band1", "band2", "ck_in", *nodes}
    stacks = {node: noise_deck.stack(devices, node, stops) for node in nodes}
    held = sorted({n for chosen, free in stacks.values() for d in chosen for n in d.nodes
                   if n not in free or n == d.gate} | set(SLOW_NODES) | set(OUTPUTS))

    # noiseless pilot, flat by count
    saves = "\n".join(".save " + " ".join(f"v({n})" for n in held[k:k + 8]) for k in range(0, len(held), 8))
    pilot, settle = settled_pilot(text, folder, vdd, saves)
    last = (settle - 2) * period
    inside = (pilot["time"] >= last) & (pilot["time"] <= last + period)

    # a gate that the stacks leave free is a bias node, which must hold still over the cycle
    for chosen, free in stacks.values():
        for bias in {d.gate for d in chosen} & set(free):
            swing = float(np.ptp(vector(pilot, bias)[inside]))
            if swing > BIAS_SWING:
                raise BenchError(f"{bias} swings {swing * 1e3:.1f} mV over a cycle, so its .noise bias point "
                                 "does not stand for the cycle")
    node_windows = {}
    for node in nodes:
        wave = vector(pilot, node)
        node_windows[node] = rj.windows(pilot["time"], wave, float(np.min(wave[inside])),
                                        float(np.max(wave[inside])), last, period, node)

    # the edge of each output that each transition drives
    edges_in_cycle = {}
    for output in OUTPUTS:
        found = rj.edge_times(pilot["time"], vector(pilot, output), vdd / 2, output) - last
        found = found[(found >= 0) & (found < period)]
        if found.size != 1:
            raise BenchError(f"{output}: {found.size} rising edges in the pilot's last cycle")
        edges_in_cycle[output] = float(found[0])

    # q and qb come from the same input edges as i and ib, a quarter period later, and the path
    # from an input buffer node to q runs past half a period at ss
    anchors = {node: {"lane0_q": "lane0_i", "lane0_qb": "lane0_ib"} for node in INBUF}
    drives = rj.targets(node_windows, edges_in_cycle, period, reach, anchors)
    pilot_seconds = time.perf_counter() - begun

    # kicks, one tau of every group a cycle, then the linearity pair
    first = settle
    kicks = rj.schedule(groups, node_windows, TAUS, first, period)
    check_node = flattened(LINE[0], extracted)
    single = next(k for k in kicks if k.node == check_node and k.polarity == "fall" and k.index == TAUS // 4)
    check_cycle = first + len(groups) * TAUS

    def cycle_of(kick):
        return int(round((kick.time - kick.tau) / period))

    # the check repeats every kick of the single kick's cycle at twice its charge
    shift = (check_cycle - cycle_of(single)) * period
    partners = [k for k in kicks if cycle_of(k) == cycle_of(single)]
    doubles = [rj.Kick(k.node, k.polarity, k.index, k.tau, k.time + shift, 2.0) for k in partners]
    double = next(k for k in doubles if k.node == check_node and k.polarity == "fall")
    kicks += doubles
    cycles = check_cycle + 2
    saves = ".save " + " ".join(f"v({output})" for output in OUTPUTS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(transient, text, cycles, folder, name, saves, kick_sources(kicks, gain))
                for name, gain in (("clean", 0), ("kicked", 1))}
        clean, kicked = runs["clean"].result(), runs["kicked"].result()
    kick_seconds = time.perf_counter() - begun - pilot_seconds

    edges = {name: {output: rj.edge_times(data["time"], vector(data, output), vdd / 2, output)
                    for output in OUTPUTS} for name, data in (("clean", clean), ("kicked", kicked))}
    at = drives[(check_node, "fall", "lane0_q")]
    ratio = rj.linearity(edges["clean"], edges["kicked"],
                         *[("lane0_q", int(np.argmin(np.abs(edges["clean"]["lane0_q"] - cycle_of(k) * period - at))))
                           for k in (single, double)])
    if abs(ratio - 2) > 2 * LINEARITY:
        raise BenchError(f"a kick of twice the charge moved lane0_q by {ratio:.3f} times as much")
    sensitivity = rj.sensitivities(kicks, edges["clean"], edges["kicked"], drives, CHARGE, period)

    # a transition that drives only an output's falling edge has no reading there
    def isf(node, output, polarity):
        found = sensitivity.get((node, output), {}).get(polarity)
        return found if found is not None and found[0].size >= 2 else None

    # bias point of each window where its largest h lies, read from the pilot's last cycle
    windows_stacks, voltages = {}, {}
    for node in nodes:
        for window in node_windows[node]:
            label = f"{node} {window.polarity}"
            best = None
            for output in reach[node]:
                found = isf(node, output, window.polarity)
                if found is None:
                    continue
                tau, h = found
                k = int(np.argmax(np.abs(h)))
                if best is None or abs(h[k]) > best[0]:
                    best = (abs(h[k]), tau[k])
            if best is None:
                continue
            chosen, free = stacks[node]
            windows_stacks[label] = (node, chosen, free)
            at = last + best[1]
            voltages[label] = {n: interpolated(pilot, n, at) for d in chosen for n in d.nodes
                               if n not in free}
    deck, files = noise_deck.deck("rj noise", header, windows_stacks, voltages)
    spice.run(deck, folder, name="noise")
    sources_psd = {label: rj.current_psd(*rj.read_noise(folder / name)) for label, name in files.items()}
    figures, _ = spice.run(pump_deck(header, netlist, vdd, preset["band"], preset["vctrl_lock"]), folder,
                           name="pump_noise")
    if not figures.get("pump_up_a", 0) > 0 or not figures.get("pump_dn_a", 0) < 0:
        raise BenchError(f"the pump does not source and sink at vctrl {preset['vctrl_lock']:.4f} V: "
                         f"{figures.get('pump_up_a')} and {figures.get('pump_dn_a')} A")
    pump_current = (figures["pump_up_a"] - figures["pump_dn_a"]) / 2
    pump_psd = rj.current_psd(*rj.read_noise(folder / "pump_both.txt"))
    noise_seconds = time.perf_counter() - begun - pilot_seconds - kick_seconds

    # integration over the band for every output
    grid = rj.band_grid()
    corner_hz = FIN / LOOP_CORNER_RATIO
    spectra, totals = {}, {}
    for output in OUTPUTS:
        sources = {}
        for node in nodes:
            if output not in reach[node]:
                continue
            for window in node_windows[node]:
                found = isf(node, output, window.polarity)
                if found is not None:
                    sources[f"{node} {window.polarity}"] = (block_of(node), *found,
                                                           *sources_psd[f"{node} {window.polarity}"])
        spectra[output] = rj.block_spectra(sources, FIN, grid, HIGHPASSED, corner_hz)

        # the pump moves the lock point, which only q and qb follow
        if output in DELAYED:
            spectra[output]["pump_bias"] = rj.pump_spectrum(grid, period, pump_current, pump_psd,
                                                            FIN / PUMP_BANDWIDTH_RATIO)
        totals[output] = rj.rms(grid, sum(spectra[output].values()))
    worst = rj.worst(totals)

    table = folder / "rj_spectrum.csv"
    blocks = sorted(spectra[worst])
    rows = ["frequency_hz," + ",".join(f"{block}_s2_per_hz" for block in blocks)]
    rows += [f"{f:.6e}," + ",".join(f"{spectra[worst][block][k]:.6e}" for block in blocks)
             for k, f in enumerate(grid)]
    table.write_text("\n".join(rows) + "\n")
    (folder / "rj_run.json").write_text(json.dumps({
        "corner": corner, "fin_hz": FIN, "output": worst, "band": preset["band"], "vctrl": preset["vctrl_lock"],
        "vdcc": preset["vdcc_settled"], "line": "extracted line" if extracted else "line schematic",
        "loop_corner_hz": corner_hz}, indent=1) + "\n")

    lines = [f"{corner} {FIN / 1e6:.0f} MHz, band {preset['band']}, vctrl {preset['vctrl_lock']:.4f} V, "
             f"vdcc {preset['vdcc_settled']:.4f} V, delay line {'extracted' if extracted else 'from its schematic'}, "
             "other cells from their schematics; an estimate from kicks and .noise, not a noisy transient",
             "left out: noise between the bias points (one a window), kick memory past the next edge, the "
             "correlation of a node's two windows and of the shared vpc, the duty integrator, detector, divider "
             "and sensor, and supply noise",
             f"{'source':>44}  {'h peak ps/fC':>12}  {'area ps/uA':>10}  {'white pA/rtHz':>13}"]
    for node in nodes:
        for window in node_windows[node]:
            label = f"{node} {window.polarity}"
            for output in reach[node]:
                found = isf(node, output, window.polarity)
                if found is None:
                    continue
                tau, h = found
                lines.append(f"{label + ' at ' + output:>44}  {np.max(np.abs(h)) * 1e-3:12.3f}  "
                             f"{rj.area(tau, h) * 1e6:10.4f}  {sources_psd[label][0] ** 0.5 * 1e12:13.3f}")
    print("\n".join(lines))
    for output in OUTPUTS:
        print(f"jitter_{output}_ps = {totals[output] * 1e12:.4f}")
    print(f"worst: {worst}")
    print(f"jitter_rms_ps = {totals[worst] * 1e12:.4f}")
    for block in blocks:
        print(f"share_{block}_ps = {rj.rms(grid, spectra[worst][block]) * 1e12:.4f}")
    print(f"pump_current_ua = {pump_current * 1e6:.3f}")
    print(f"kick_linearity = {ratio:.4f}")
    print(f"settle_cycles = {settle}")
    print(f"kick_cycles = {cycles}")
    print(f"pilot_s = {pilot_seconds:.1f}")
    print(f"kick_s = {kick_seconds:.1f}")
    print(f"noise_s = {noise_seconds:.1f}")
    print(f"rj_s = {time.perf_counter() - begun:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, rj.RjError, psij.WaveformError, spice.SimulationError) as error:
        print(f"rj: {error}", file=sys.stderr)
        sys.exit(1)
