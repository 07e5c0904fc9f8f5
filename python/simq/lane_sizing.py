"""Sizing of the lane chain: stage count, taper and p/n ratio, chosen on power and supply jitter."""

import argparse
import csv
import datetime
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from simq import kit, spice
from simq import lane_measure as lm

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "lane_sizing"
RESULT = ROOT / "doc" / "lane_sizing.csv"

FREQUENCY = 800e6
PERIOD = 1 / FREQUENCY
START = 0.5e-9
EDGE = 60e-12
LOAD = 120e-15
CHAINS_PER_CLOCK = 4
CHIP_CHAINS = 16

INPUT_N = 1.5
INPUT_P = 3.5
FINGER = 5.0
ROUTE_UM = 10
STAGES = (2, 3, 4, 5)
TAPERS = (2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0)
RATIO_LOW, RATIO_HIGH = 1.0, 4.0

MISMATCH_SEEDS = (1, 2, 3, 4, 5)

RIPPLE_FREQUENCY = 533e6
RIPPLE_AMPLITUDE = 0.02
RIPPLE_PHASES = (0, 20, 40, 60, 80, 100)

CHAIN_POWER_SHARE = 5e-3
JITTER_SHARE = 10e-12
JITTER_MARGIN = 0.9
RISE_FALL_TARGET = 5e-12
EDGE_TARGET = 80e-12
GATE_OXIDE_FF_PER_UM = 1.25


@dataclass(frozen=True)
class Candidate:
    stages: int
    taper: float
    ratio: float

    @property
    def name(self):
        return f"s{self.stages}t{self.taper:g}"

    @property
    def inverting(self):
        return self.stages % 2 == 1

    def widths(self):
        """(nfet, pfet) width of each stage in um, the first at the input gate limit."""
        result = []
        for k in range(self.stages):
            wn = round(INPUT_N * self.taper ** k, 2)
            wp = INPUT_P if k == 0 else round(self.ratio * wn, 2)
            result.append((wn, wp))
        return result


def device(name, model, drain, gate, rail, width, reason):
    # shared-diffusion junctions: the inner diffusions of nf fingers are shared by two fingers
    fingers = max(1, math.ceil(width / FINGER - 1e-9))
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    ad, as_ = drains * finger * 0.29, sources * finger * 0.29
    pd, ps = 2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29)
    return (f"{name} {drain} {gate} {rail} {rail} sky130_fd_pr__{model}_01v8 w={width:g} l=0.15 nf={fingers} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g} ; {reason}")


def subcircuit(candidate):
    """The chain as simq_lane_buffer."""
    lines = [".subckt simq_lane_buffer in out vdd vss"]
    widths = candidate.widths()
    for k, (wn, wp) in enumerate(widths, 1):
        node_in = "in" if k == 1 else f"stage{k - 1}"
        node_out = "out" if k == len(widths) else f"stage{k}"
        reason = "input gate limit" if k == 1 else f"taper {candidate.taper:g}, p/n {candidate.ratio:.4g}"
        lines.append(device(f"xn{k}", "nfet", node_out, node_in, "vss", wn, reason))
        lines.append(device(f"xp{k}", "pfet", node_out, node_in, "vdd", wp, reason))
    for k in range(1, len(widths)):
        lines.append(f"cw_stage{k} stage{k} vss {ROUTE_UM * 0.1:g}f ; wire estimate, {ROUTE_UM} um")
    lines.append(".ends simq_lane_buffer")
    return "\n".join(lines) + "\n"


def driver(name, source, rail="vdd"):
    return f"""\
rs_{name} {source} pin_{name} 100
cs_{name} pin_{name} 0 20f
xdn1_{name} pre_{name} pin_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; core driver copy
xdp1_{name} pre_{name} pin_{name} {rail} {rail} sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; core driver copy
xdn2_{name} {name} pre_{name} 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; core driver copy
xdp2_{name} {name} pre_{name} {rail} {rail} sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; core driver copy
cw_{name} {name} 0 40f ; wire estimate, 400 um
"""


def stand_in_loads(name, rail="vdd"):
    # detector, next stage and divider each stand in as one lane-sized inverter input
    lines = []
    for k in range(3):
        lines.append(f"xln{k}_{name} load{k}_{name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 "
                     f"ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stand-in gate load")
        lines.append(f"xlp{k}_{name} load{k}_{name} {name} {rail} {rail} sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 "
                     f"ad=1.015 as=1.015 pd=7.58 ps=7.58 ; stand-in gate load")
    return "\n".join(lines) + "\n"


def clock_source(name):
    width = PERIOD / 2 - EDGE
    return f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {START:.4e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})\n"


def lanes(clock, group, supply, ground):
    lines = []
    for k in range(CHAINS_PER_CLOCK):
        lines.append(f"xlane_{group}_{k} {clock} out_{group}_{k} {supply} {ground} simq_lane_buffer")
        lines.append(f"cload_{group}_{k} out_{group}_{k} 0 {LOAD * 1e15:g}f")
    return "\n".join(lines) + "\n"


def run_waves(text, folder, name, vectors):
    spice.run(text, folder, name=name)
    rows = spice.read_wrdata(Path(folder) / f"{name}.dat")
    if len(rows[0]) != len(vectors) + 1:
        raise lm.MeasureError(f"{name}.dat has {len(rows[0])} columns, {len(vectors) + 1} expected")
    columns = list(zip(*rows))
    return columns[0], dict(zip(vectors, columns[1:]))


def control(vectors, name, step, stop):
    return (f".options method=trap reltol=1e-4 trtol=1\n.tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
            f".control\nset wr_singlescale\nrun\nwrdata {name}.dat {' '.join(vectors)}\n.endc\n.end\n")


def timing(candidate, corner, cycles=8, settle=3):
    """Delays, rise-fall difference, output edge and power of one chain among four on a core driver."""
    vdd = kit.CORNERS[corner]["vdd"]
    text = f"lane sizing timing {candidate.name}\n" + kit.header(corner) + subcircuit(candidate)
    text += "vsup vdd 0 {vdd}\nvlane vdd_lane 0 {vdd}\n" + clock_source("i") + driver("i", "src_i") + stand_in_loads("i")
    text += "xlane_0 i out_0 vdd_lane 0 simq_lane_buffer\ncload_0 out_0 0 120f\n"
    for k in range(1, CHAINS_PER_CLOCK):
        text += f"xlane_{k} i out_{k} vdd 0 simq_lane_buffer\ncload_{k} out_{k} 0 120f\n"
    vectors = ["v(i)", "v(out_0)", "i(vlane)"]
    stop = START + cycles * PERIOD
    text += control(vectors, "timing", PERIOD / 50, stop)
    times, wave = run_waves(text, BUILD / candidate.name / f"timing_{corner}", "timing", vectors)

    after = START + settle * PERIOD
    level = vdd / 2
    chain_in, chain_out = wave["v(i)"], wave["v(out_0)"]
    in_rise = lm.crossings(times, chain_in, level, "rise", after, "i")
    in_fall = lm.crossings(times, chain_in, level, "fall", after, "i")
    if candidate.inverting:
        in_rise, in_fall = in_fall, in_rise
    tplh = lm.mean(lm.delays(in_rise, lm.crossings(times, chain_out, level, "rise", after, "out"), "rise"))
    tphl = lm.mean(lm.delays(in_fall, lm.crossings(times, chain_out, level, "fall", after, "out"), "fall"))
    low, high = 0.2 * vdd, 0.8 * vdd
    edges = lm.delays(lm.crossings(times, chain_out, low, "rise", after), lm.crossings(times, chain_out, high, "rise", after))
    edges += lm.delays(lm.crossings(times, chain_out, high, "fall", after), lm.crossings(times, chain_out, low, "fall", after))
    total = lm.supply_power(times, wave["i(vlane)"], vdd, after, after + (cycles - settle - 1) * PERIOD, "vlane")
    load = LOAD * vdd ** 2 * FREQUENCY
    return dict(tplh=tplh, tphl=tphl, rise_fall=tplh - tphl, edge=max(edges), power=total, chain_power=total - load)


def delay_spread(candidate, corner="ss", seeds=MISMATCH_SEEDS, cycles=6, settle=3):
    """Sigma of the chain delay over device mismatch, the worse of rise and fall, four chains a seed."""
    vdd = kit.CORNERS[corner]["vdd"]
    level = vdd / 2
    rise, fall = [], []
    for seed in seeds:
        text = f"lane sizing mismatch {candidate.name}\n" + kit.header(corner, seed=seed, mismatch=True)
        text += subcircuit(candidate) + "vsup vdd 0 {vdd}\n" + clock_source("i") + driver("i", "src_i")
        text += stand_in_loads("i") + lanes("i", "sample", "vdd", "0")
        vectors = ["v(i)"] + [f"v(out_sample_{k})" for k in range(CHAINS_PER_CLOCK)]
        text += control(vectors, "mismatch", PERIOD / 50, START + cycles * PERIOD)
        folder = BUILD / candidate.name / f"mismatch_{corner}_{seed}"
        times, wave = run_waves(text, folder, "mismatch", vectors)
        after = START + settle * PERIOD
        in_rise = lm.crossings(times, wave["v(i)"], level, "rise", after, "i")
        in_fall = lm.crossings(times, wave["v(i)"], level, "fall", after, "i")
        if candidate.inverting:
            in_rise, in_fall = in_fall, in_rise
        for vector in vectors[1:]:
            rise.append(lm.mean(lm.delays(in_rise, lm.crossings(times, wave[vector], level, "rise", after), vector)))
            fall.append(lm.mean(lm.delays(in_fall, lm.crossings(times, wave[vector], level, "fall", after), vector)))
    return max(statistics.stdev(rise), statistics.stdev(fall))


def match_ratio(stages, taper, corner="ss", tolerance=0.2e-12):
    """p/n ratio of the stages after the first that nulls tpLH - tpHL at the corner, by bracketed secant."""
    def difference(ratio):
        return timing(Candidate(stages, taper, ratio), corner)["rise_fall"]

    low, high = RATIO_LOW, RATIO_HIGH
    f_low, f_high = difference(low), difference(high)
    if f_low * f_high > 0:
        return low if abs(f_low) < abs(f_high) else high
    for _ in range(8):
        ratio = math.exp(math.log(low) - f_low * (math.log(high) - math.log(low)) / (f_high - f_low))
        ratio = round(ratio, 3)
        value = difference(ratio)
        if abs(value) <= tolerance:
            break
        if value * f_low > 0:
            low, f_low = ratio, value
        else:
            high, f_high = ratio, value
    return ratio


def transient_jitter(candidate, corner="ss", cycles=7, settle=3):
    """Brute-force supply jitter: output edge error against a ripple-free copy, pp over ripple phase."""
    groups = [("quiet", 0, 0.0)]
    groups += [(f"{sign}{phase}", phase, 1.0 if sign == "in" else -1.0)
               for sign in ("in", "anti") for phase in RIPPLE_PHASES]
    text = f"lane sizing supply jitter {candidate.name}\n" + kit.header(corner) + subcircuit(candidate)
    text += "vsup vdd 0 {vdd}\n" + clock_source("i")
    vectors = []
    for group, phase, sign in groups:
        text += driver(group, "src_i") + stand_in_loads(group)
        amplitude = RIPPLE_AMPLITUDE if sign else 0.0
        text += f"vdd_{group} rail_{group} 0 sin({{vdd}} {amplitude:g} {RIPPLE_FREQUENCY:g} 0 0 {phase})\n"
        text += f"vss_{group} ground_{group} 0 sin(0 {sign * amplitude:g} {RIPPLE_FREQUENCY:g} 0 0 {phase})\n"
        text += lanes(group, group, f"rail_{group}", f"ground_{group}")
        vectors.append(f"v(out_{group}_0)")
    step = PERIOD / 200
    text += control(vectors, "jitter", step, START + cycles * PERIOD)
    times, wave = run_waves(text, BUILD / candidate.name / f"jitter_{corner}", "jitter", vectors)

    vdd = kit.CORNERS[corner]["vdd"]
    after = START + settle * PERIOD
    quiet = wave["v(out_quiet_0)"]
    reference = {edge: lm.crossings(times, quiet, vdd / 2, edge, after, "quiet") for edge in ("rise", "fall")}
    errors = {1.0: [], -1.0: []}
    for group, _, sign in groups[1:]:
        for edge in ("rise", "fall"):
            found = lm.crossings(times, wave[f"v(out_{group}_0)"], vdd / 2, edge, after - PERIOD / 4, group)
            errors[sign] += lm.timing_errors(reference[edge], found, PERIOD / 4, f"{group} {edge}")
    in_phase = lm.peak_to_peak(errors[1.0], "in-phase")
    anti_phase = lm.peak_to_peak(errors[-1.0], "anti-phase")
    return dict(in_phase=in_phase, anti_phase=anti_phase, jitter=max(in_phase, anti_phase))


def estimated_jitter(candidate, corner="ss"):
    """Slope-based supply jitter at the chain output, in-phase and anti-phase ripple, from one transient."""
    from simq import psij

    text = kit.header(corner) + subcircuit(candidate)
    text += "vsupply vdd 0 {vdd}\nvground vss 0 0\nvclean clean 0 {vdd}\n"
    text += clock_source("i") + driver("i", "src_i", "clean") + stand_in_loads("i", "clean")
    text += lanes("i", "lane", "vdd", "vss")
    nodes = ["i"] + [f"xlane_lane_0.stage{k}" for k in range(1, candidate.stages)] + ["out_lane_0"]
    pp = 2 * RIPPLE_AMPLITUDE
    estimate = psij.estimate_deck(text, nodes, PERIOD, RIPPLE_FREQUENCY, pp, pp, 0.0,
                                  BUILD / candidate.name / f"estimate_{corner}")
    result = {}
    for key, ground_phase in (("in_phase", 0.0), ("anti_phase", 180.0)):
        errors = psij.combine(estimate.basis["out_lane_0"], estimate.supply_peak, estimate.ground_peak,
                              ground_phase, estimate.phases)
        result[key] = float(errors.max() - errors.min())
    result["jitter"] = max(result["in_phase"], result["anti_phase"])
    return result


def gate_bound_power(stages, taper, vdd=1.8):
    """Lower bound of the chain's own power: oxide capacitance of the gates it drives at the lowest ratio."""
    widths = Candidate(stages, taper, RATIO_LOW).widths()[1:]
    capacitance = GATE_OXIDE_FF_PER_UM * 1e-15 * sum(wn + wp for wn, wp in widths)
    return capacitance * vdd ** 2 * FREQUENCY


def evaluate(stages, taper, jitter_method):
    # a chain whose gate oxide alone overruns the power share is recorded without simulation
    bound = CHIP_CHAINS * gate_bound_power(stages, taper)
    if bound > CHAIN_POWER_SHARE:
        candidate = Candidate(stages, taper, RATIO_LOW)
        return candidate, dict(candidate=candidate.name, stages=stages, taper=taper,
                               inverting=int(candidate.inverting), chip_chain_power_mw=f">{bound * 1e3:.3g}",
                               misses="power (gate oxide bound, not simulated)")
    ratio = match_ratio(stages, taper)
    candidate = Candidate(stages, taper, ratio)
    ss, tt, ff = (timing(candidate, corner) for corner in ("ss", "tt", "ff"))
    row = dict(candidate=candidate.name, stages=stages, taper=taper, ratio=ratio, inverting=int(candidate.inverting),
               nfet_um=" ".join(f"{wn:g}" for wn, _ in candidate.widths()),
               pfet_um=" ".join(f"{wp:g}" for _, wp in candidate.widths()),
               ss_tplh_ps=ss["tplh"] * 1e12, ss_tphl_ps=ss["tphl"] * 1e12, ss_rise_fall_ps=ss["rise_fall"] * 1e12,
               tt_rise_fall_ps=tt["rise_fall"] * 1e12, ff_rise_fall_ps=ff["rise_fall"] * 1e12,
               ss_edge_ps=ss["edge"] * 1e12, tt_power_mw=tt["power"] * 1e3,
               tt_chain_power_mw=tt["chain_power"] * 1e3, chip_chain_power_mw=CHIP_CHAINS * tt["chain_power"] * 1e3)
    sigma = delay_spread(candidate)
    row.update(ss_delay_sigma_ps=sigma * 1e12, ss_pair_skew_3sigma_deg=3 * math.sqrt(2) * sigma / PERIOD * 360)
    transient = transient_jitter(candidate)
    row.update(ss_jitter_in_phase_ps=transient["in_phase"] * 1e12, ss_jitter_anti_phase_ps=transient["anti_phase"] * 1e12,
               ss_jitter_transient_ps=transient["jitter"] * 1e12)
    if jitter_method == "estimate":
        estimate = estimated_jitter(candidate)
        row.update(ss_estimate_in_phase_ps=estimate["in_phase"] * 1e12,
                   ss_estimate_anti_phase_ps=estimate["anti_phase"] * 1e12,
                   ss_jitter_estimate_ps=estimate["jitter"] * 1e12)
        jitter = row["ss_jitter_estimate_ps"]
    else:
        row["ss_jitter_estimate_ps"] = ""
        jitter = row["ss_jitter_transient_ps"]
    misses = []
    if jitter > JITTER_MARGIN * JITTER_SHARE * 1e12:
        misses.append("jitter")
    if row["ss_jitter_transient_ps"] > JITTER_SHARE * 1e12:
        misses.append("jitter_transient")
    if abs(row["ss_rise_fall_ps"]) > RISE_FALL_TARGET * 1e12:
        misses.append("rise_fall")
    if row["ss_edge_ps"] > EDGE_TARGET * 1e12:
        misses.append("edge")
    if row["chip_chain_power_mw"] > CHAIN_POWER_SHARE * 1e3:
        misses.append("power")
    row["misses"] = " ".join(misses)
    return candidate, row


def choose(rows):
    passing = [r for r in rows if not r["misses"]]
    if not passing:
        return None
    return min(passing, key=lambda r: (r["tt_chain_power_mw"], r["stages"]))


def write(rows, chosen, stamp, jitter_method, path=RESULT):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = []
    for row in rows:
        fields += [key for key in row if key not in fields]
    fields.append("chosen")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python/simq/lane_sizing.py, run {stamp}, schematic with estimated wires, "
                     f"jitter chosen on the {'slope-based estimate' if jitter_method == 'estimate' else 'brute-force transient'}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        for row in rows:
            out = {k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in row.items()}
            out["chosen"] = int(row is chosen)
            writer.writerow(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jitter", choices=("estimate", "transient"), default="estimate",
                        help="figure that the choice rests on")
    parser.add_argument("--stages", type=int, nargs="*", default=STAGES)
    parser.add_argument("--tapers", type=float, nargs="*", default=TAPERS)
    parser.add_argument("--output", type=Path, default=RESULT)
    args = parser.parse_args(argv)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    rows, candidates = [], {}
    for stages in args.stages:
        for taper in args.tapers:
            candidate, row = evaluate(stages, taper, args.jitter)
            candidates[row["candidate"]] = candidate
            rows.append(row)
            print(", ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()), flush=True)
    chosen = choose(rows)
    write(rows, chosen, stamp, args.jitter, args.output)
    if chosen is None:
        raise lm.MeasureError("no candidate meets the jitter share, the rise-fall target, the edge and power")
    print(f"chosen {chosen['candidate']} ({'inverting' if chosen['inverting'] else 'non-inverting'}), run {stamp}")
    print(subcircuit(candidates[chosen["candidate"]]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lm.MeasureError) as error:
        print(f"lane_sizing: {error}", file=sys.stderr)
        sys.exit(1)
