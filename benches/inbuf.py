#!/usr/bin/env python3
"""Crossing skew of i and ib from the input buffer, loaded as in the core, at one corner and sample."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import inbuf_measure as im  # noqa: E402
from simq import kit, spice  # noqa: E402

CELLS = ("simq_inbuf", "simq_delay_line", "simq_detector", "simq_div8", "simq_lane_buffer")
PRESETS = ROOT / "benches" / "loop_presets.json"
RATES = (800e6, 500e6)
INPUT_DUTY = 0.45
EDGE = 60e-12
SETTLE_CYCLES = 8
CYCLES = 4
STEPS_PER_CYCLE = 200
LANES = 4
CLOCKS = ("i", "ib", "q", "qb")


def setting():
    if "SIGNOFF_DIR" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ.get(key, "")).is_file():
                raise im.MeasureError(f"{key} does not name a file")
        corner, vdd, _ = kit.corner_from_env()
        includes = "".join(f".include {Path(os.environ[key]).resolve()}\n"
                           for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        return corner, vdd, Path(os.environ["SIGNOFF_DIR"]), includes, RATES
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--seed", type=int, help="draw device mismatch with this seed")
    parser.add_argument("--fin", nargs="+", type=float, default=list(RATES))
    parser.add_argument("--netlist", type=Path, help="input buffer netlist in place of spice/simq_inbuf.spice")
    args = parser.parse_args()
    vdd = kit.CORNERS[args.corner]["vdd"]
    name = args.corner if args.seed is None else f"{args.corner}_seed{args.seed}"
    folder = ROOT / "build" / "inbuf" / name
    if args.seed is None:
        includes = kit.header(args.corner)
    else:
        includes = kit.header(args.corner, seed=args.seed, mismatch=True)
    for cell in CELLS:
        path = ROOT / "spice" / f"{cell}.spice"
        if cell == "simq_inbuf" and args.netlist:
            path = args.netlist.resolve()
        includes += f".include {path}\n"
    return args.corner, vdd, folder, includes, tuple(args.fin)


def preset(corner, fin):
    table = json.loads(PRESETS.read_text())
    key = f"{corner}_{fin / 1e6:.0f}"
    if key not in table["presets"]:
        raise KeyError(f"{PRESETS} has no preset {key}")
    return table["presets"][key]


def gate_copies(node, kind, count=1):
    sizes = {
        "divider": ("2", "0.58", "4.58", "1.84", "0.5336", "4.26", "divider clock gates"),
        "sense": ("3", "0.87", "6.58", "1.5", "0.435", "3.58", "sensor input pin"),
        "dcc": ("1", "0.29", "2.58", "2", "0.58", "4.58", "duty integrator steering gate"),
        "stage": ("4", "1.16", "8.58", "18", "5.22", "36.58", "stage input switch copy"),
    }
    wn, an, pn, wp, ap, pp, reason = sizes[kind]
    lines = []
    for k in range(count):
        length = "0.3" if kind == "sense" else "0.15"
        lines += [
            f"xn_{kind}{k}_{node} vss {node} vss vss sky130_fd_pr__nfet_01v8 w={wn} l={length} "
            f"ad={an} as={an} pd={pn} ps={pn} ; {reason}",
            f"xp_{kind}{k}_{node} vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"ad={ap} as={ap} pd={pp} ps={pp} ; {reason}",
        ]
    return lines


def circuit(includes, vdd, setup):
    """The input buffer with the core's loads on i and ib, one deck for every rate."""
    lines = ["input buffer crossing skew", includes.rstrip(),
             ".param period=1.25e-9 vcontrol=0.9 vduty=0.9 band0=0 band1=0 band2=0",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             f"vsource source 0 pulse(0 {{vdd}} {{period}} {EDGE:.3e} {EDGE:.3e} "
             f"{{{INPUT_DUTY:g}*period-{EDGE:.3e}}} {{period}})",
             "rsource source ck_in 100",
             "csource ck_in vss 20f",
             "vdcc vdcc vss {vduty}",
             "vctrl vctrl vss {vcontrol}"]
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} vss {{band{bit}}}")

    lines += ["xinbuf ck_in vdcc i ib pre preb vdd vss simq_inbuf",
              "cw_pre pre vss 10f",
              "cw_preb preb vss 10f",
              "xline pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss simq_delay_line",
              "xdet i ib q qb up upb dn dnb vdd vss simq_detector",
              "xdiv i clk8 vdd vss simq_div8"]
    for node in ("up", "upb", "dn", "dnb"):
        lines.append(f"c_{node} {node} vss 5f")
    for clock in ("ib", "q", "qb"):
        lines += gate_copies(clock, "divider")
    for clock in ("i", "ib"):
        lines += gate_copies(clock, "stage")

    # lanes with the sensor's pins and the duty integrator's gates on their outputs
    for clock in CLOCKS:
        for k in range(LANES):
            out = f"lane{k}_{clock}"
            lines.append(f"xlane{k}_{clock} {clock} {out} vdd vss simq_lane_buffer")
            lines.append(f"cload_{out} {out} vss 120f")
            lines += gate_copies(out, "sense", 2)
            lines += gate_copies(out, "dcc")
        lines.append(f"cw_{clock} {clock} vss 40f")
    lines += [f"cw_{node} {node} vss 10f" for node in ("d180", "d180b")]
    lines.append(".options method=trap reltol=1e-4")

    lines += [".control", "set wr_singlescale"]
    for k, (fin, values) in enumerate(setup):
        period = 1 / fin
        step = period / STEPS_PER_CYCLE
        stop = (1 + SETTLE_CYCLES + CYCLES + 0.5) * period
        lines.append(f"alterparam period = {period:.6e}")
        lines.append(f"alterparam vcontrol = {values['vctrl_lock']:.4f}")
        lines.append(f"alterparam vduty = {values['vdcc_settled']:.4f}")
        for bit in range(3):
            lines.append(f"alterparam band{bit} = {vdd if (values['band'] >> bit) & 1 else 0:g}")
        lines += ["reset", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"wrdata skew{k}.dat v(i) v(ib)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner, vdd, folder, includes, rates = setting()
    setup = [(fin, preset(corner, fin)) for fin in rates]
    text = circuit(includes, vdd, setup)
    spice.run(text, folder, name="inbuf")

    worst = []
    for k, (fin, _) in enumerate(setup):
        rows = spice.read_wrdata(folder / f"skew{k}.dat")
        if len(rows[0]) != 3:
            raise im.MeasureError(f"skew{k}.dat has {len(rows[0])} columns, 3 expected")
        times, true, comp = zip(*rows)
        period = 1 / fin
        found = im.skew_figures(times, true, comp, vdd, (1 + SETTLE_CYCLES) * period, period, CYCLES)
        tag = f"{fin / 1e6:.0f}"
        print(f"inbuf_skew_{tag}_deg = {found['worst_deg']:.4f}")
        print(f"inbuf_skew_{tag}_rise_deg = {found['rise_deg']:.4f}")
        print(f"inbuf_skew_{tag}_fall_deg = {found['fall_deg']:.4f}")
        print(f"inbuf_skew_{tag}_spread_deg = {max(found['rise_spread_deg'], found['fall_spread_deg']):.4f}")
        worst.append(found["worst_deg"])
    print(f"inbuf_skew_deg = {abs(im.lm.worst(worst)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, im.MeasureError, KeyError, OSError) as error:
        print(f"inbuf: {error}", file=sys.stderr)
        sys.exit(1)
