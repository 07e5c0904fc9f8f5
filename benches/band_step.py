#!/usr/bin/env python3
"""The transistor core held in the calibration's band step at one band, read once its slow nodes are flat."""

import argparse
import json
import os
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import band_step_measure, core_deck, kit, spice  # noqa: E402

BENCH = ROOT / "benches" / "band_step.sp"
BLOCK_CYCLES = 8
FLAT_BLOCKS = 3
FLAT_MV = 1.0
# at slow_cold band 4's xor filters wander by up to 6 mV a block about a level that is flat from cycle
# 330 to 660, so the filters are held to 3 mV; they go flat between 220 and 360 cycles at bands 0 to 6
FILTER_MV = 3.0
HOLD_CLK8 = 16
CAP_CYCLES = 800
DUTY_IN = 0.45
# a cycle of the core takes about 3.5 s at slow_cold, so a run to the cap takes about 50 minutes
TIMEOUT_S = 7200


class BenchError(RuntimeError):
    pass


def settled_dcc(corner, fin, path=None):
    """vdcc and the DCC's dummy node where the corner's loop settles at this rate."""
    key = f"{corner}_{fin / 1e6:.0f}"
    path = core_deck.SETTLED if path is None else path
    try:
        values = json.loads(Path(path).read_text())["settled"][key]["values"]
        return float(values["vdcc"]), float(values["dummy_start"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"{path} holds no settled vdcc for {key}; give --vdcc") from exc


def deck(corner, fin, band, vdcc, dummy, line=None, conditions=None, title=None,
         block_cycles=BLOCK_CYCLES, flat_blocks=FLAT_BLOCKS, flat_mv=FLAT_MV, filter_mv=FILTER_MV,
         hold_clk8=HOLD_CLK8, cap_cycles=CAP_CYCLES):
    """benches/band_step.sp at this corner and band with its parameters set."""
    if band not in range(8):
        raise ValueError(f"band {band} is outside 0 to 7")
    if cap_cycles < 8 * hold_clk8 + (flat_blocks + 1) * block_cycles:
        raise ValueError(f"a cap of {cap_cycles} cycles leaves no room to go flat before the held window")
    first, body = core_deck.with_models(BENCH, corner, line, **(conditions or {}))
    lines = {
        "fin": f".param fin={fin:g} band={band} trim=0 duty_in={DUTY_IN:g}",
        "vctrl_start": f".param vctrl_start={{9*vdd/17}} vdcc_start={vdcc:.4f} dummy_start={dummy:.4f}",
        "block_cycles": f".param block_cycles={block_cycles} flat_blocks={flat_blocks} flat_mv={flat_mv:g} "
                        f"filter_mv={filter_mv:g} hold_clk8={hold_clk8} cap_cycles={cap_cycles}",
    }
    body = core_deck.set_parameters(body, lines, BENCH)
    return f"{title or first}\n{body.lstrip()}"


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--fin", type=float)
    parser.add_argument("--band", type=int, required=True, choices=range(8))
    kit.condition_options(parser)
    parser.add_argument("--vdcc", type=float,
                        help="start of vdcc and the DCC's dummy node; by default the corner's settled loop's")
    parser.add_argument("--cap-cycles", type=int, default=CAP_CYCLES)
    parser.add_argument("--out", type=Path, help="run folder")
    return parser.parse_args(argv)


def setting(args):
    """Corner, supply, temperature, rate, run folder, line and header changes, by hand or from signoff."""
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff:
        given = [name for name in ("corner", "vdd", "temp", "passives") if getattr(args, name) is not None]
        if given:
            raise BenchError(f"signoff's header sets the corner, supply, temperature and passives, "
                             f"so --{', --'.join(given)} can't be given beside it")
        corner, vdd, temp = kit.corner_from_env()
        conditions = {}
    else:
        corner = args.corner or kit.corner_from_env()[0]
        vdd = kit.CORNERS[corner]["vdd"] if args.vdd is None else args.vdd
        temp = kit.CORNERS[corner]["temp"] if args.temp is None else args.temp
        conditions = {"vdd": args.vdd, "temp": args.temp, "passives": args.passives}
    fin = args.fin if args.fin is not None else float(os.environ.get("SIGNOFF_FIN", 800e6))
    label = kit.condition_label(corner, args.vdd, args.temp, args.passives)
    if args.out is not None:
        folder = args.out
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "band_step" / f"{label}_{fin / 1e6:.0f}_band{args.band}"
    return corner, vdd, temp, fin, folder, core_deck.bench_line(), conditions, label


def main(argv=None):
    args = arguments(argv)
    corner, vdd, temp, fin, folder, line, conditions, label = setting(args)
    period = 1.0 / fin
    vdcc, dummy = (args.vdcc, args.vdcc) if args.vdcc is not None else settled_dcc(corner, fin)
    text = deck(corner, fin, args.band, vdcc, dummy, line, conditions,
                f"simq band step, {label}, {fin / 1e6:.0f} MHz, band {args.band}", cap_cycles=args.cap_cycles)
    print(f"# {label}, {vdd:g} V, {temp:g} C, {fin / 1e6:.0f} MHz, band {args.band}, vdcc from {vdcc:.4f} V, "
          f"run in {folder}")

    started = clock.time()
    found, _ = spice.run(text, folder, "band_step", timeout=TIMEOUT_S)
    elapsed = clock.time() - started
    for name in ("band_step_settled", "band_step_flat_cycles", "band_step_cycles_run"):
        if name not in found:
            raise spice.SimulationError(f"{name} was not printed by the deck")
    print(f"band = {args.band}")
    print(f"run_s = {elapsed:.1f}")
    if found["band_step_settled"] <= 0:
        print(f"cycles_run = {found['band_step_cycles_run']:.0f}")
        raise band_step_measure.NotSettled(f"the slow nodes are not flat within {args.cap_cycles} cycles")

    rows = spice.read_wrdata(folder / "band_step.wave")
    figures = band_step_measure.band_step_figures(rows, period, vdd, BLOCK_CYCLES, FLAT_MV, FLAT_BLOCKS, HOLD_CLK8,
                                                  FILTER_MV)
    if abs(figures["cycles_run"] - found["band_step_cycles_run"]) > 1:
        raise band_step_measure.WaveformError(f"waveform ends at {figures['cycles_run']:.0f} cycles, the deck "
                                              f"ran {found['band_step_cycles_run']:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def command_line(argv=None):
    try:
        return main(argv)
    except (spice.SimulationError, band_step_measure.WaveformError, BenchError, FileNotFoundError, KeyError,
            RuntimeError, ValueError) as error:
        print(f"band step bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
