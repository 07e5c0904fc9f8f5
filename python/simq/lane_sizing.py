"""Sizing of the lane chain: delay sigma over mismatch, equal rise and fall, power and supply jitter."""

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
SENSE = ROOT / "spice" / "simq_sense.spice"

FREQUENCY = 800e6
PERIOD = 1 / FREQUENCY
START = 0.5e-9
EDGE = 60e-12
LOAD = 120e-15
CHAINS_PER_CLOCK = 4
CHIP_CHAINS = 16

FINGER = 5.0
ROUTE_UM = 10

# copy of simq_inbuf_driver's true chain, (width, fingers) of pre-driver n, p and final n, p
DRIVER = ((6.75, 2), (15.75, 2), (18.0, 4), (42.0, 8))

MISMATCH_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)

RIPPLE_FREQUENCY = 533e6
RIPPLE_AMPLITUDE = 0.02
RIPPLE_PHASES = (0, 20, 40, 60, 80, 100)

SIGMA_TARGET = 0.6e-12
CHAIN_POWER_SHARE = 5e-3
JITTER_SHARE = 10e-12
JITTER_MARGIN = 0.9
RISE_FALL_TARGET = 5e-12
EDGE_TARGET = 80e-12


@dataclass(frozen=True)
class Candidate:
    name: str
    stages: tuple
    reason: str

    @property
    def inverting(self):
        return len(self.stages) % 2 == 1


CANDIDATES = (
    Candidate("gate_limit", ((1.5, 3.5), (8.25, 18.65)),
              "first stage at the input gate limit, taper 5.5 for the edge"),
    Candidate("matched", ((10.0, 18.0), (12.4, 22.7)),
              "first stage widened for delay sigma, p/n of both stages for equal rise and fall at ss"),
)


def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def device(name, model, drain, gate, rail, width, reason, count=None):
    # shared-diffusion junctions: the inner diffusions of nf fingers are shared by two fingers
    count = count or fingers(width)
    finger = width / count
    drains, sources = (count + 1) // 2, (count + 2) // 2
    ad, as_ = drains * finger * 0.29, sources * finger * 0.29
    pd, ps = 2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29)
    return (f"{name} {drain} {gate} {rail} {rail} sky130_fd_pr__{model}_01v8 w={width:g} l=0.15 nf={count} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g} ; {reason}")


def subcircuit(candidate):
    """The chain as simq_lane_buffer."""
    lines = [".subckt simq_lane_buffer in out vdd vss"]
    last = len(candidate.stages)
    for k, (wn, wp) in enumerate(candidate.stages, 1):
        node_in = "in" if k == 1 else f"stage{k - 1}"
        node_out = "out" if k == last else f"stage{k}"
        lines.append(device(f"xn{k}", "nfet", node_out, node_in, "vss", wn, candidate.reason))
        lines.append(device(f"xp{k}", "pfet", node_out, node_in, "vdd", wp, candidate.reason))
    for k in range(1, last):
        lines.append(f"cw_stage{k} stage{k} vss {ROUTE_UM * 0.1:g}f ; wire estimate, {ROUTE_UM} um")
    lines.append(".ends simq_lane_buffer")
    return "\n".join(lines) + "\n"


def driver(name, source, rail="vdd"):
    (pre_n, pre_n_fingers), (pre_p, pre_p_fingers), (final_n, final_n_fingers), (final_p, final_p_fingers) = DRIVER
    lines = [f"rs_{name} {source} pin_{name} 100", f"cs_{name} pin_{name} 0 20f"]
    lines.append(device(f"xdn1_{name}", "nfet", f"pre_{name}", f"pin_{name}", "0", pre_n, "core driver copy", pre_n_fingers))
    lines.append(device(f"xdp1_{name}", "pfet", f"pre_{name}", f"pin_{name}", rail, pre_p, "core driver copy", pre_p_fingers))
    lines.append(device(f"xdn2_{name}", "nfet", name, f"pre_{name}", "0", final_n, "core driver copy", final_n_fingers))
    lines.append(device(f"xdp2_{name}", "pfet", name, f"pre_{name}", rail, final_p, "core driver copy", final_p_fingers))
    # the delay line's first stage hangs on the other chain's pre-driver output, as heavy as this one
    lines.append(device(f"xdn3_{name}", "nfet", "0", f"pre_{name}", "0", 4.0, "stage input switch copy"))
    lines.append(device(f"xdp3_{name}", "pfet", rail, f"pre_{name}", rail, 18.0, "stage input switch copy"))
    lines.append(f"cw_pre_{name} pre_{name} 0 10f ; wire estimate, 100 um")
    lines.append(f"cw_{name} {name} 0 40f ; wire estimate, 400 um")
    return "\n".join(lines) + "\n"


def stand_in_loads(name, rail="vdd"):
    # detector, next stage and divider each stand in as one lane-sized inverter input
    lines = []
    for k in range(3):
        lines.append(f"xln{k}_{name} load{k}_{name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 "
                     f"ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stand-in gate load")
        lines.append(f"xlp{k}_{name} load{k}_{name} {name} {rail} {rail} sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 "
                     f"ad=1.015 as=1.015 pd=7.58 ps=7.58 ; stand-in gate load")
    return "\n".join(lines) + "\n"


def output_loads(group, outputs, rail="vdd", ground="0"):
    """The core's load on four lane outputs: sampler and wire, the sensor's input slots, the duty integrator's gates."""
    if len(outputs) != 4:
        raise ValueError(f"{group}: the sensor's input slots take four outputs, not {len(outputs)}")
    # with both selects low every slot pin is an idle gate, so any four outputs see the core's pin load
    slots = " ".join(f"slot_{group}_{k}" for k in range(4))
    lines = [f"xsense_{group} {' '.join(outputs)} {ground} {ground} {slots} {rail} {ground} simq_sense_front"]
    for node in outputs:
        lines.append(f"cload_{node} {node} 0 {LOAD * 1e15:g}f")
        lines.append(f"xdccn_{node} {ground} {node} {ground} {ground} sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                     f"ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steering nfet copy")
        lines.append(f"xdccp_{node} {rail} {node} {rail} {rail} sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                     f"ad=0.58 as=0.58 pd=4.58 ps=4.58 ; steering pfet copy")
        lines.append(f"cw_dcc_{node} {node} 0 3f ; wire estimate, 30 um")
    return "\n".join(lines) + "\n"


def clock_source(name, delay=0.0):
    width = PERIOD / 2 - EDGE
    return (f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {START + delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {PERIOD:.6e})\n")


def lanes(clock, group, supply="vdd", ground="0", first_supply=None):
    """Four loaded chains on one spine; the first may take its own supply for its power."""
    lines, outputs = [], []
    for k in range(CHAINS_PER_CLOCK):
        rail = first_supply if (k == 0 and first_supply) else supply
        output = f"out_{group}_{k}"
        lines.append(f"xlane_{group}_{k} {clock} {output} {rail} {ground} simq_lane_buffer")
        outputs.append(output)
    return "\n".join(lines) + "\n" + output_loads(group, outputs, supply, ground)


def spine(clock, group, supply="vdd", ground="0", first_supply=None, delay=0.0, driver_rail="vdd"):
    """Clock source, driver copy, stand-in loads and four loaded chains."""
    return (clock_source(clock, delay) + driver(clock, f"src_{clock}", driver_rail)
            + stand_in_loads(clock, driver_rail) + lanes(clock, group, supply, ground, first_supply))


def run_waves(text, folder, name, vectors):
    spice.run(text, folder, name=name)
    rows = spice.read_wrdata(Path(folder) / f"{name}.dat")
    if len(rows[0]) != len(vectors) + 1:
        raise lm.MeasureError(f"{name}.dat has {len(rows[0])} columns, {len(vectors) + 1} expected")
    columns = list(zip(*rows))
    return columns[0], dict(zip(vectors, columns[1:]))


def control(vectors, name, step, stop):
    # tight truncation control, because at the default tolerances 50 steps a cycle move
    # edges of identical chains apart by up to 1.5 ps
    return (f".options method=trap reltol=1e-4 trtol=1\n.tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
            f".control\nset wr_singlescale\nrun\nwrdata {name}.dat {' '.join(vectors)}\n.endc\n.end\n")


def deck_head(title, candidate, corner, seed=1, mismatch=False):
    return (f"{title} {candidate.name}\n" + kit.header(corner, seed=seed, mismatch=mismatch)
            + subcircuit(candidate) + f".include {SENSE}\n")


def chain_delays(times, chain_in, chain_out, vdd, after, inverting, name):
    """Mean rising and falling output delay of one chain after settling."""
    level = vdd / 2
    in_rise = lm.crossings(times, chain_in, level, "rise", after, name)
    in_fall = lm.crossings(times, chain_in, level, "fall", after, name)
    if inverting:
        in_rise, in_fall = in_fall, in_rise
    rise = lm.mean(lm.delays(in_rise, lm.crossings(times, chain_out, level, "rise", after, name), name))
    fall = lm.mean(lm.delays(in_fall, lm.crossings(times, chain_out, level, "fall", after, name), name))
    return rise, fall


def timing(candidate, corner, cycles=8, settle=3):
    """Delays, rise-fall difference, output edge and power of one chain among four on a driver copy."""
    vdd = kit.CORNERS[corner]["vdd"]
    text = deck_head("lane sizing timing", candidate, corner)
    text += "vsup vdd 0 {vdd}\nvlane vdd_lane 0 {vdd}\n" + spine("i", "lane", first_supply="vdd_lane")
    vectors = ["v(i)", "v(out_lane_0)", "i(vlane)"]
    stop = START + cycles * PERIOD
    text += control(vectors, "timing", PERIOD / 50, stop)
    times, wave = run_waves(text, BUILD / candidate.name / f"timing_{corner}", "timing", vectors)

    after = START + settle * PERIOD
    chain_out = wave["v(out_lane_0)"]
    tplh, tphl = chain_delays(times, wave["v(i)"], chain_out, vdd, after, candidate.inverting, "out")
    low, high = 0.2 * vdd, 0.8 * vdd
    edges = lm.delays(lm.crossings(times, chain_out, low, "rise", after), lm.crossings(times, chain_out, high, "rise", after))
    edges += lm.delays(lm.crossings(times, chain_out, high, "fall", after), lm.crossings(times, chain_out, low, "fall", after))
    total = lm.supply_power(times, wave["i(vlane)"], vdd, after, after + (cycles - settle - 1) * PERIOD, "vlane")
    load = LOAD * vdd ** 2 * FREQUENCY
    return dict(tplh=tplh, tphl=tphl, rise_fall=tplh - tphl, edge=max(edges), power=total, chain_power=total - load)


def input_capacitance(candidate, corner="tt", cycles=3):
    """Charge that one chain's input draws on a rising edge over vdd, from four chains on a source."""
    vdd = kit.CORNERS[corner]["vdd"]
    text = deck_head("lane sizing input", candidate, corner)
    text += "vsup vdd 0 {vdd}\n" + clock_source("i") + "vin src_i i 0\n" + lanes("i", "lane")
    vectors = ["v(i)", "i(vin)"]
    text += control(vectors, "input", PERIOD / 200, START + cycles * PERIOD)
    times, wave = run_waves(text, BUILD / candidate.name / f"input_{corner}", "input", vectors)
    # the input is high from the rising edge for half a period less an edge, so the window
    # holds every charge that the rising edge moves and none of the falling edge's
    start = START + PERIOD - EDGE / 2
    stop = start + PERIOD / 2
    charge = lm.average(times, wave["i(vin)"], start, stop, "vin") * (stop - start)
    return charge / vdd / CHAINS_PER_CLOCK


def delay_spread(candidate, corner="ss", seeds=MISMATCH_SEEDS, cycles=6, settle=3):
    """Sigma of the rising and falling chain delay over device mismatch, four chains a seed."""
    vdd = kit.CORNERS[corner]["vdd"]
    rise, fall = [], []
    for seed in seeds:
        text = deck_head("lane sizing mismatch", candidate, corner, seed=seed, mismatch=True)
        text += "vsup vdd 0 {vdd}\n" + spine("i", "lane")
        vectors = ["v(i)"] + [f"v(out_lane_{k})" for k in range(CHAINS_PER_CLOCK)]
        text += control(vectors, "mismatch", PERIOD / 50, START + cycles * PERIOD)
        folder = BUILD / candidate.name / f"mismatch_{corner}_{seed}"
        times, wave = run_waves(text, folder, "mismatch", vectors)
        after = START + settle * PERIOD
        for vector in vectors[1:]:
            tplh, tphl = chain_delays(times, wave["v(i)"], wave[vector], vdd, after, candidate.inverting, vector)
            rise.append(tplh)
            fall.append(tphl)
    return dict(rise=statistics.stdev(rise), fall=statistics.stdev(fall), chains=len(rise))


def transient_jitter(candidate, corner="ss", cycles=7, settle=3):
    """Brute-force supply jitter: output edge error against a ripple-free copy, pp over ripple phase."""
    groups = [("quiet", 0, 0.0)]
    groups += [(f"{sign}{phase}", phase, 1.0 if sign == "in" else -1.0)
               for sign in ("in", "anti") for phase in RIPPLE_PHASES]
    text = deck_head("lane sizing supply jitter", candidate, corner)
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

    text = kit.header(corner) + subcircuit(candidate) + f".include {SENSE}\n"
    text += "vsupply vdd 0 {vdd}\nvground vss 0 0\nvclean clean 0 {vdd}\n"
    text += clock_source("i") + driver("i", "src_i", "clean") + stand_in_loads("i", "clean")
    text += lanes("i", "lane", "vdd", "vss")
    nodes = ["i"] + [f"xlane_lane_0.stage{k}" for k in range(1, len(candidate.stages))] + ["out_lane_0"]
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


def misses(row):
    """Targets that a row misses, by name."""
    found = []
    if max(row["ss_rise_sigma_ps"], row["ss_fall_sigma_ps"]) > SIGMA_TARGET * 1e12:
        found.append("sigma")
    if row["ss_jitter_estimate_ps"] > JITTER_MARGIN * JITTER_SHARE * 1e12:
        found.append("jitter")
    if row["ss_jitter_transient_ps"] > JITTER_SHARE * 1e12:
        found.append("jitter_transient")
    if max(abs(row[f"{corner}_rise_fall_ps"]) for corner in ("ss", "tt", "ff")) > RISE_FALL_TARGET * 1e12:
        found.append("rise_fall")
    if row["ss_edge_ps"] > EDGE_TARGET * 1e12:
        found.append("edge")
    if row["chip_chain_power_mw"] > CHAIN_POWER_SHARE * 1e3:
        found.append("power")
    return " ".join(found)


def evaluate(candidate):
    row = dict(candidate=candidate.name, stages=len(candidate.stages), inverting=int(candidate.inverting),
               nfet_um=" ".join(f"{wn:g}" for wn, _ in candidate.stages),
               pfet_um=" ".join(f"{wp:g}" for _, wp in candidate.stages),
               fingers=" ".join(f"{fingers(wn)}/{fingers(wp)}" for wn, wp in candidate.stages))
    ss, tt, ff = (timing(candidate, corner) for corner in ("ss", "tt", "ff"))
    row.update(ss_tplh_ps=ss["tplh"] * 1e12, ss_tphl_ps=ss["tphl"] * 1e12, ss_rise_fall_ps=ss["rise_fall"] * 1e12,
               tt_rise_fall_ps=tt["rise_fall"] * 1e12, ff_rise_fall_ps=ff["rise_fall"] * 1e12,
               ss_edge_ps=ss["edge"] * 1e12, tt_power_mw=tt["power"] * 1e3,
               tt_chain_power_mw=tt["chain_power"] * 1e3, chip_chain_power_mw=CHIP_CHAINS * tt["chain_power"] * 1e3)
    row["tt_input_ff"] = input_capacitance(candidate) * 1e15
    spread = delay_spread(candidate)
    row.update(ss_rise_sigma_ps=spread["rise"] * 1e12, ss_fall_sigma_ps=spread["fall"] * 1e12,
               sigma_chains=spread["chains"])
    estimate = estimated_jitter(candidate)
    row.update(ss_estimate_in_phase_ps=estimate["in_phase"] * 1e12,
               ss_estimate_anti_phase_ps=estimate["anti_phase"] * 1e12,
               ss_jitter_estimate_ps=estimate["jitter"] * 1e12)
    transient = transient_jitter(candidate)
    row.update(ss_jitter_in_phase_ps=transient["in_phase"] * 1e12, ss_jitter_anti_phase_ps=transient["anti_phase"] * 1e12,
               ss_jitter_transient_ps=transient["jitter"] * 1e12)
    row["misses"] = misses(row)
    return row


def choose(rows):
    passing = [r for r in rows if not r["misses"]]
    if not passing:
        return None
    return min(passing, key=lambda r: (r["tt_chain_power_mw"], r["stages"]))


def write(rows, chosen, stamp, path=RESULT):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = []
    for row in rows:
        fields += [key for key in row if key not in fields]
    fields.append("chosen")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python/simq/lane_sizing.py, run {stamp}, schematic with estimated wires, "
                     f"the core's output loads and the resized driver copy; chosen on delay sigma at ss "
                     f"({len(MISMATCH_SEEDS)} seeds), rise and fall, edge, power and the slope-based jitter estimate\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        for row in rows:
            out = {k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in row.items()}
            out["chosen"] = int(row is chosen)
            writer.writerow(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--candidates", nargs="*", choices=[c.name for c in CANDIDATES],
                        default=[c.name for c in CANDIDATES])
    parser.add_argument("--output", type=Path, default=RESULT)
    args = parser.parse_args(argv)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    rows, candidates = [], {}
    for candidate in CANDIDATES:
        if candidate.name not in args.candidates:
            continue
        row = evaluate(candidate)
        candidates[candidate.name] = candidate
        rows.append(row)
        print(", ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()), flush=True)
    chosen = choose(rows)
    write(rows, chosen, stamp, args.output)
    if chosen is None:
        raise lm.MeasureError("no candidate meets the sigma, jitter, rise-fall, edge and power targets")
    print(f"chosen {chosen['candidate']}, run {stamp}")
    print(subcircuit(candidates[chosen["candidate"]]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lm.MeasureError) as error:
        print(f"lane_sizing: {error}", file=sys.stderr)
        sys.exit(1)
