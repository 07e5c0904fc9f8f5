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

CELLS = ("simq_bias", "simq_inbuf", "simq_dcc", "simq_delay_line", "simq_detector", "simq_div8",
         "simq_lane_buffer")
PRESETS = ROOT / "benches" / "loop_presets.json"
RATES = (800e6, 500e6)
INPUT_DUTY = 0.45
EDGE = 60e-12
# the core's settled vdcc less the DCC bench's at 800 MHz (quad bench, seed 1 by hand), taken at
# both rates; each sample's integrator then moves vdcc to its own level
VDCC_CORE_SHIFT_V = {"tt": -0.025, "ss": -0.020, "ff": -0.023}
# the slow nodes are flat once FLAT_BLOCKS successive block means each move less than FLAT_MV, and
# the skews are read over the last CYCLES of those blocks. 40 mV of vdcc moved the skews at ss and
# 800 MHz by 0.009 and 0.012 degree, so FLAT_MV is far inside what the figure can see.
SLOW_NODES = ("vdcc", "xinbuf.pbias", "xinbuf.nbias")
BLOCK_CYCLES = 2
FLAT_BLOCKS = 2
FLAT_MV = 0.5
CAP_CYCLES = 40
CYCLES = BLOCK_CYCLES * FLAT_BLOCKS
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


def circuit(includes, vdd, fin, preset_values, vdcc_start):
    """The input buffer with the core's loads on i and ib and the DCC on lane 0, at one rate."""
    period = 1 / fin
    lines = ["input buffer crossing skew", includes.rstrip(),
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             f"vsource source 0 pulse(0 {{vdd}} 0 {EDGE:.3e} {EDGE:.3e} "
             f"{INPUT_DUTY * period - EDGE:.6e} {period:.6e})",
             "rsource source ck_in 100",
             "csource ck_in vss 20f",
             f"vctrl vctrl vss {preset_values['vctrl_lock']:.4f}",
             "vpd pd vss 0",
             "vdcc_en dcc_en vss {vdd}"]
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} vss {vdd if (preset_values['band'] >> bit) & 1 else 0:g}")

    lines += ["xbias pd vbn vbnc vbp vbpc vdd vss simq_bias",
              "xinbuf ck_in vdcc i ib pre preb vdd vss simq_inbuf",
              "cw_pre pre vss 10f",
              "cw_preb preb vss 10f",
              "xdcc dcc_en lane0_i lane0_ib vbn vbp vdcc vdd vss simq_dcc",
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
            if out not in ("lane0_i", "lane0_ib"):
                lines += gate_copies(out, "dcc")
        lines.append(f"cw_{clock} {clock} vss 40f")
    lines += [f"cw_{node} {node} vss 10f" for node in ("d180", "d180b")]

    # the dcc's dummy node copies vdcc in operation, so both start at the core's settled level
    lines += [f".ic v(vdcc)={vdcc_start:.4f} v(xdcc.dummy)={vdcc_start:.4f}",
              ".options method=trap reltol=1e-4"]

    # blocks of whole cycles from the end of the first cycle; the input starts at once, because an
    # idle first cycle let the dcc charge vdcc by 8 to 12 mV
    step = period / STEPS_PER_CYCLE
    lines += [".control",
              f"let period = {period:.6e}",
              f"let block = {BLOCK_CYCLES}*period",
              f"let cap = {CAP_CYCLES + 2}*period",
              f"let flat_v = {FLAT_MV / 1000:g}",
              "let check = period + block",
              "let blocks = 0",
              "let flat = 0",
              "let settled = 0"]
    lines += [f"let last{k} = 0" for k in range(len(SLOW_NODES))]
    lines += ["stop when time > $&check",
              f"tran {step:.4e} $&cap 0 {step:.4e}",
              "while settled = 0",
              "  let begin = check - block",
              "  let moved = 0"]
    for k, node in enumerate(SLOW_NODES):
        lines += [f"  meas tran block{k} avg v({node}) from=$&begin to=$&check",
                  f"  if abs(block{k} - last{k}) >= flat_v",
                  "    let moved = 1",
                  "  end",
                  f"  let last{k} = block{k}"]
    lines += ["  if blocks > 0",
              "    if moved = 0",
              "      let flat = flat + 1",
              "    else",
              "      let flat = 0",
              "    end",
              "  end",
              "  let blocks = blocks + 1",
              f"  if flat >= {FLAT_BLOCKS}",
              "    let settled = 1",
              "  else",
              "    if check + block > cap",
              "      let settled = -1",
              "    else",
              "      let check = check + block",
              "      delete all",
              "      stop when time > $&check",
              "      resume",
              "    end",
              "  end",
              "end",
              "let cycles_run = check/period",
              "echo \"inbuf_settled = $&settled\"",
              "echo \"inbuf_cycles_run = $&cycles_run\"",
              "set wr_singlescale",
              "set numdgt=12",
              "wrdata skew.dat v(i) v(ib) " + " ".join(f"v({node})" for node in SLOW_NODES),
              "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_rate(folder, fin, vdd):
    """Skews of one rate's run, read over the last cycles of the blocks in which the slow nodes went flat."""
    rows = spice.read_wrdata(folder / "skew.dat")
    if len(rows[0]) != 3 + len(SLOW_NODES):
        raise im.MeasureError(f"{folder / 'skew.dat'} has {len(rows[0])} columns, {3 + len(SLOW_NODES)} expected")
    times, true, comp, *slow = zip(*rows)
    period = 1 / fin

    # a meas that fails keeps its old value, so the flatness is judged again from the waveform
    ends, vdcc = [], None
    for node, values in zip(SLOW_NODES, slow):
        means = im.block_means(times, values, period, period, BLOCK_CYCLES)
        end = im.flat_end(means, FLAT_MV / 1000, FLAT_BLOCKS)
        if end is None:
            raise im.MeasureError(f"{node} at {fin / 1e6:.0f} MHz is not flat within {FLAT_MV:g} mV over "
                                  f"{FLAT_BLOCKS} blocks of {BLOCK_CYCLES} cycles in {len(means)} blocks")
        ends.append(end)
        vdcc = means if vdcc is None else vdcc
    end = max(ends)
    stop = period + (end + 1) * BLOCK_CYCLES * period
    found = im.skew_figures(times, true, comp, vdd, stop - CYCLES * period, period, CYCLES)
    found["vdcc_v"] = vdcc[end]
    found["flat_cycles"] = stop / period
    return found


def main():
    corner, vdd, folder, includes, rates = setting()
    worst = []
    for fin in rates:
        tag = f"{fin / 1e6:.0f}"
        values = preset(corner, fin)
        start = values["vdcc_settled"] + VDCC_CORE_SHIFT_V.get(corner, 0.0)
        place = folder / f"rate_{tag}"
        found, _ = spice.run(circuit(includes, vdd, fin, values, start), place, name="inbuf")
        if found.get("inbuf_settled") != 1:
            raise im.MeasureError(f"vdcc at {tag} MHz did not go flat within {CAP_CYCLES} cycles "
                                  f"(settled = {found.get('inbuf_settled')})")
        found = read_rate(place, fin, vdd)
        print(f"inbuf_skew_{tag}_deg = {found['worst_deg']:.4f}")
        print(f"inbuf_skew_{tag}_rise_deg = {found['rise_deg']:.4f}")
        print(f"inbuf_skew_{tag}_fall_deg = {found['fall_deg']:.4f}")
        print(f"inbuf_skew_{tag}_spread_deg = {max(found['rise_spread_deg'], found['fall_spread_deg']):.4f}")
        print(f"inbuf_vdcc_{tag}_v = {found['vdcc_v']:.4f}")
        print(f"inbuf_flat_cycles_{tag} = {found['flat_cycles']:.0f}")
        worst.append(found["worst_deg"])
    print(f"inbuf_skew_deg = {abs(im.lm.worst(worst)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, im.MeasureError, KeyError, OSError) as error:
        print(f"inbuf: {error}", file=sys.stderr)
        sys.exit(1)
