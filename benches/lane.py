#!/usr/bin/env python3
"""Lane chain testbench at one corner, or one chain's delays with --chain."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, spice  # noqa: E402
from simq import lane_measure as lm  # noqa: E402
from simq.lane_sizing import CHAINS_PER_CLOCK, chain_delays, spine  # noqa: E402

FREQUENCY = 800e6
PERIOD = 1 / FREQUENCY
START = 0.5e-9
CLOCKS = ("i", "q")
CYCLES = {"skew": 10, "chain": 6}
SETTLE_CYCLES = 3


def deck(includes, mode):
    step = PERIOD / 50
    stop = START + CYCLES[mode] * PERIOD
    body = ["lane chains from the core driver", *includes]
    body.append("vsup vdd 0 {vdd}")
    if mode == "chain":
        body.append(spine("i", "i"))
        vectors = ["v(i)", "v(out_i_0)"]
    else:
        body.append("vlane vdd_lane 0 {vdd}")
        for clock in CLOCKS:
            delay = PERIOD / 4 if clock == "q" else 0.0
            supply = "vdd_lane" if clock == "i" else None
            body.append(spine(clock, clock, first_supply=supply, delay=delay))
        vectors = ["v(i)", "v(q)"] + [f"v(out_{c}_{k})" for c in CLOCKS for k in range(CHAINS_PER_CLOCK)]
        vectors.append("i(vlane)")
    # tight truncation control, because at the default tolerances 50 steps a cycle move
    # edges of identical chains apart by up to 1.5 ps
    body.append(".options method=trap reltol=1e-4 trtol=1")
    body.append(f".tran {step:.4e} {stop:.4e} 0 {step:.4e}")
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("run")
    body.append("wrdata lane.dat " + " ".join(vectors))
    body.append(".endc")
    body.append(".end")
    return "\n".join(body) + "\n", vectors


def setting():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--seed", type=int, help="draw device mismatch with this seed")
    parser.add_argument("--chain", action="store_true", help="rising and falling delay of one chain")
    args = parser.parse_args()
    mode = "chain" if args.chain else "skew"
    if "SIGNOFF_DIR" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ.get(key, "")).is_file():
                raise lm.MeasureError(f"{key} does not name a file")
        corner, vdd, _ = kit.corner_from_env()
        folder = Path(os.environ["SIGNOFF_DIR"])
        includes = [f".include {Path(os.environ[key]).resolve()}" for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
        return mode, vdd, folder, includes
    corner = args.corner
    vdd = kit.CORNERS[corner]["vdd"]
    name = f"{mode}_{corner}"
    if args.seed is None:
        header = kit.header(corner)
    else:
        header = kit.header(corner, seed=args.seed, mismatch=True)
        name += f"_seed{args.seed}"
    includes = [header] + [f".include {ROOT / 'spice' / cell}.spice" for cell in ("simq_lane_buffer", "simq_sense")]
    return mode, vdd, ROOT / "build" / "lane" / name, includes


def chain_figures(times, chain_in, chain_out, vdd, after, name):
    level = vdd / 2
    inverting = lm.is_inverting(times, chain_in, chain_out, level, START / 2)
    in_rise = lm.crossings(times, chain_in, level, "rise", after, name)
    in_fall = lm.crossings(times, chain_in, level, "fall", after, name)
    out_rise = lm.crossings(times, chain_out, level, "rise", after, name)
    out_fall = lm.crossings(times, chain_out, level, "fall", after, name)
    cause_of_rise, cause_of_fall = (in_fall, in_rise) if inverting else (in_rise, in_fall)
    rise_delays = lm.delays(cause_of_rise, out_rise, name)
    fall_delays = lm.delays(cause_of_fall, out_fall, name)
    duty_in = lm.duty_pct(times, chain_in, level, after, name)
    duty_out = lm.duty_pct(times, chain_out, level, after, name)
    if inverting:
        duty_in = 100.0 - duty_in
    low, high = 0.2 * vdd, 0.8 * vdd
    rise_times = lm.delays(lm.crossings(times, chain_out, low, "rise", after, name),
                           lm.crossings(times, chain_out, high, "rise", after, name), name)
    fall_times = lm.delays(lm.crossings(times, chain_out, high, "fall", after, name),
                           lm.crossings(times, chain_out, low, "fall", after, name), name)
    return dict(inverting=inverting, rise=rise_delays, fall=fall_delays, duty_shift=duty_out - duty_in,
                edge=max(rise_times + fall_times))


def waves(folder, vectors):
    rows = spice.read_wrdata(folder / "lane.dat")
    if len(rows[0]) != len(vectors) + 1:
        raise lm.MeasureError(f"lane.dat has {len(rows[0])} columns, {len(vectors) + 1} expected")
    columns = list(zip(*rows))
    return columns[0], dict(zip(vectors, columns[1:]))


def report_chain(times, wave, vdd, after):
    chain_in, chain_out = wave["v(i)"], wave["v(out_i_0)"]
    inverting = lm.is_inverting(times, chain_in, chain_out, vdd / 2, START / 2)
    rise, fall = chain_delays(times, chain_in, chain_out, vdd, after, inverting, "i0")
    print(f"chain_rise_delay_ps = {rise * 1e12:.4f}")
    print(f"chain_fall_delay_ps = {fall * 1e12:.4f}")


def report_skew(times, wave, vdd, after):
    chains = {}
    for clock in CLOCKS:
        for k in range(CHAINS_PER_CLOCK):
            name = f"{clock}{k}"
            chains[name] = chain_figures(times, wave[f"v({clock})"], wave[f"v(out_{clock}_{k})"], vdd, after, name)
    if len({c["inverting"] for c in chains.values()}) != 1:
        raise lm.MeasureError("the chains disagree on inversion")

    skews = []
    for a in range(CHAINS_PER_CLOCK):
        for b in range(CHAINS_PER_CLOCK):
            first, second = chains[f"i{a}"], chains[f"q{b}"]
            skews += lm.skew_errors(first["rise"], second["rise"], f"i{a} q{b} rise")
            skews += lm.skew_errors(first["fall"], second["fall"], f"i{a} q{b} fall")
    rise_fall = [lm.mean(c["rise"]) - lm.mean(c["fall"]) for c in chains.values()]
    delay = lm.mean([lm.mean(c["rise"] + c["fall"]) for c in chains.values()])

    # power window of whole cycles after settling
    stop = after + (CYCLES["skew"] - SETTLE_CYCLES - 1) * PERIOD
    power = lm.supply_power(times, wave["i(vlane)"], vdd, after, stop, "vlane")

    print(f"lane_skew_ps = {abs(lm.worst(skews)) * 1e12:.3f}")
    print(f"lane_rise_fall_ps = {abs(lm.worst(rise_fall)) * 1e12:.3f}")
    print(f"lane_duty_shift_pct = {lm.worst(c['duty_shift'] for c in chains.values()):.4f}")
    print(f"lane_power_mw = {power * 1e3:.4f}")
    print(f"lane_delay_ps = {delay * 1e12:.2f}")
    print(f"lane_edge_ps = {max(c['edge'] for c in chains.values()) * 1e12:.2f}")
    print(f"lane_inverting = {int(chains['i0']['inverting'])}")


def main():
    mode, vdd, folder, includes = setting()
    text, vectors = deck(includes, mode)
    spice.run(text, folder, name="lane")
    times, wave = waves(folder, vectors)
    after = START + SETTLE_CYCLES * PERIOD
    if mode == "chain":
        report_chain(times, wave, vdd, after)
    else:
        report_skew(times, wave, vdd, after)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lm.MeasureError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
