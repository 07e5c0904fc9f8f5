#!/usr/bin/env python3
"""Delay table and band figures of simq_delay_line."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, spice  # noqa: E402
from simq import line_measure as measure  # noqa: E402

INBUF = ROOT / "spice" / "simq_inbuf.spice"
EXTRACTED = ROOT / "build" / "extracted" / "simq_delay_line.spice"

WINDOW = (0.5, 1.2)
INNER = (0.65, 1.05)
SEARCH = 0.95
FALSE_LOCK_FREQUENCY = 800e6
LOCK_RATES = (500e6, 800e6)
# inner points that lock near this span of rates run at their own lock period
RERUN_RATES = (490e6, 815e6)
BANDS = range(8)
OUTPUTS = ("i", "ib", "q", "qb", "d180", "d180b")

# bench clock
EDGE = 60e-12
CYCLES = 2.6
# runs at the lock period take one more cycle and a tighter truncation, because the plain
# settings read the rise and fall difference up to 1.5 ps off
LOCK_CYCLES = 3.6
LOCK_OPTIONS = "trtol=3"
PLAIN_OPTIONS = "trtol=7"

LOAD_CELLS = """
.subckt line_lane in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane chain input
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane chain input
cout out vss 40f
.ends line_lane

.subckt line_gate in vdd vss wn=1 wp=2.5
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; detector or divider input
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; detector or divider input
cout out vss 2f
.ends line_gate

* four lanes, detector, divider input or its dummy, and the route
.subckt line_load in vdd vss
xlane1 in vdd vss line_lane
xlane2 in vdd vss line_lane
xlane3 in vdd vss line_lane
xlane4 in vdd vss line_lane
xdetector in vdd vss line_gate wn=1 wp=2.5
xdivider in vdd vss line_gate wn=1 wp=2
cw_in in vss 40f ; wire estimate, 400 um
.ends line_load

* gates of one half of a delay stage, standing in for the stage that d180 would drive
.subckt line_next in vdd vss
xn down in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage input switch
xp up in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; stage input switch
cdown down vss 5f
cup up vss 5f
.ends line_next
"""


def vctrl_points(vdd):
    # 0.1 V steps over the window, the floor at 0 V for the presets' slow starts, and vdd
    grid = [round(0.5 + 0.1 * k, 2) for k in range(8)]
    points = set(grid) | {0.0, INNER[0], INNER[1], SEARCH, round(vdd, 3)}
    return sorted(points)


def setup(name="line", description=__doc__, netlist=EXTRACTED, argv=None):
    """Corner, supply, temperature, run folder and includes, from signoff's environment or the command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--netlist", default=str(netlist),
                        help=f"the line's netlist when run by hand, by default {Path(netlist).relative_to(ROOT)}")
    args = parser.parse_args(argv)
    if "SIGNOFF_HEADER" in os.environ:
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if key not in os.environ:
                raise SystemExit(f"{name}: {key} is not set beside SIGNOFF_HEADER")
        corner, vdd, temp = kit.corner_from_env()
        folder = Path(os.environ["SIGNOFF_DIR"])
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    else:
        corner = args.corner
        vdd = kit.CORNERS[corner]["vdd"]
        temp = kit.CORNERS[corner]["temp"]
        path = Path(args.netlist)
        if not path.is_file():
            raise SystemExit(f"{name}: {path} is missing; make extract writes the line's extraction")
        folder = ROOT / "build" / name / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(kit.header(corner))
        includes = [str(header), str(path.resolve())]
    return corner, vdd, temp, folder, includes


def driver_copy(path=INBUF):
    """simq_inbuf_driver read from the input buffer's netlist and renamed line_input."""
    # renamed, because the model bench's netlist defines simq_inbuf_driver as well
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise measure.MeasureError(f"input buffer netlist {path}: {exc.strerror}") from exc
    found = re.search(r"^\.subckt\s+simq_inbuf_driver\s.*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I)
    if not found:
        raise measure.MeasureError(f"input buffer netlist {path}: no simq_inbuf_driver subcircuit")
    block = found.group(0)
    if not re.search(r"^x\S*\s.*sky130_fd_pr__", block, flags=re.M | re.I):
        raise measure.MeasureError(f"input buffer netlist {path}: simq_inbuf_driver has no transistor")
    return re.sub(r"\bsimq_inbuf_driver\b", "line_input", block, flags=re.I) + "\n"


def loads():
    """The input buffer's driver and the loads on the line's outputs, as subcircuits."""
    return driver_copy() + LOAD_CELLS


def transient(vdd, cycles=CYCLES):
    return [
        f"let width = period/2 - {EDGE:g}",
        f"alter @vclock[pulse] = [ 0 {vdd} 0 {EDGE:g} {EDGE:g} $&width $&period ]",
        f"alter @vclockb[pulse] = [ {vdd} 0 0 {EDGE:g} {EDGE:g} $&width $&period ]",
        "let step = period/50",
        f"let stop = {cycles}*period",
        "tran $&step $&stop 0 $&step",
    ]


def driven_line(period, control):
    """Supplies, the two driven clocks, vctrl, the bands, the line and its loads."""
    width = period / 2 - EDGE
    lines = [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vclock clocksource 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
        f"vclockb clockbsource 0 pulse({{vdd}} 0 0 {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
        "rclock clocksource clock 100",
        "cclock clock vss 20f",
        "rclockb clockbsource clockb 100",
        "cclockb clockb vss 20f",
        "xinput clock clockb i ib midi midib vdd vss line_input",
        "cw_midi midi vss 10f",
        "cw_midib midib vss 10f",
        f"vcontrol vctrl 0 {control}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "vband2 band2 0 0",
        "xline midib midi q qb d180 d180b vctrl band0 band1 band2 vdd vss simq_delay_line",
    ]
    lines += [f"xload_{name} {name} vdd vss line_load" for name in OUTPUTS]
    lines += [f"xnext_{name} {name} vdd vss line_next" for name in ("i", "ib", "d180", "d180b")]
    return lines


def deck(includes, vdd, points):
    lines = ["line bench"]
    lines += [f".include {path}" for path in includes]
    lines.append(loads())
    lines += driven_line(3e-9, 0.8)
    lines += [".options method=trap klu", ".control", "set wr_singlescale", "let first = 750p"]
    half = vdd / 2
    lags = [
        f"meas tran riselag trig v(i) val={half} rise=2 targ v(q) val={half} rise=2",
        f"meas tran falllag trig v(i) val={half} fall=2 targ v(q) val={half} fall=2",
        "let lockperiod = 2*(riselag + falllag)",
    ]
    locked = [f"option {LOCK_OPTIONS}", *transient(vdd, LOCK_CYCLES), f"option {PLAIN_OPTIONS}", *lags]
    descending = list(reversed(points))
    for band in BANDS:
        for bit in range(3):
            lines.append(f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}")
        lines += ["let guess = 1.2*first", "let previous = guess"]
        for index, point in enumerate(descending):
            # each point runs near the rate it would lock, at a delay extrapolated from the last two points
            lines.append(f"alter vcontrol dc = {point}")
            if index >= 2:
                slope = (point - descending[index - 1]) / (descending[index - 1] - descending[index - 2])
                lines += [f"let estimate = guess + (guess - previous)*{slope:.6g}",
                          "if estimate < guess", "let estimate = guess", "end"]
            else:
                lines.append("let estimate = guess")
            lines += ["let period = 4*estimate", "if period > 6n", "let period = 6n", "end"]
            if INNER[0] - 1e-9 <= point <= INNER[1] + 1e-9:
                # a point that locks near the rate span runs at its lock period with tight truncation,
                # again at the measured lock period if the estimate missed it by more than 2%
                lines += [
                    "let lockrun = 0",
                    f"if period > {1 / RERUN_RATES[1]:.6e}",
                    f"if period < {1 / RERUN_RATES[0]:.6e}",
                    "let lockrun = 1",
                    "end",
                    "end",
                    "if lockrun > 0.5",
                    *locked,
                    "else",
                    *transient(vdd),
                    *lags,
                    "end",
                    "let again = 0",
                    f"if lockperiod > {1 / RERUN_RATES[1]:.6e}",
                    f"if lockperiod < {1 / RERUN_RATES[0]:.6e}",
                    "if lockrun < 0.5",
                    "let again = 1",
                    "end",
                    "if abs(period - lockperiod) > 0.02*lockperiod",
                    "let again = 1",
                    "end",
                    "end",
                    "end",
                    "if again > 0.5",
                    "let period = lockperiod",
                    *locked,
                    "end",
                ]
            else:
                lines += [*transient(vdd), *lags]
            lines += ["let previous = guess", "let guess = lockperiod/4"]
            if index == 0:
                lines.append("let first = guess")
            lines += [
                f"wrdata point_{band}_{index}.txt " + " ".join(f"v({name})" for name in OUTPUTS),
                f"echo period_{band}_{index} = $&period",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_point(folder, band, index, vdd, period):
    rows = spice.read_wrdata(folder / f"point_{band}_{index}.txt")
    if len(rows[0]) != 1 + len(OUTPUTS):
        raise measure.MeasureError(f"point {band}/{index}: expected {1 + len(OUTPUTS)} columns")
    time = [r[0] for r in rows]
    wave = {name: [r[1 + k] for r in rows] for k, name in enumerate(OUTPUTS)}
    level = vdd / 2
    start = period
    first = measure.stage_delay(time, wave["i"], wave["q"], level, start, ("i", "q"))
    second = measure.stage_delay(time, wave["q"], wave["d180"], level, start, ("q", "d180"))
    # q rises as qb falls; their gap is the stage's half skew
    skew = measure.edge_skew(time, wave["q"], "rise", wave["qb"], "fall", level, start, ("q", "qb"))
    return first, second, skew


def main():
    corner, vdd, temp, folder, includes = setup()
    points = vctrl_points(vdd)
    try:
        source = measure.netlist_source(includes[-1])
        found, _ = spice.run(deck(includes, vdd, points), folder, name="line")
    except (measure.MeasureError, spice.SimulationError) as exc:
        print(f"line: {exc}", file=sys.stderr)
        return 1

    table = {"delay": [], "rise": [], "fall": [], "second": [], "skew": [], "period": []}
    try:
        for band in BANDS:
            rows = {key: [] for key in table}
            for index in range(len(points)):
                period = found.get(f"period_{band}_{index}")
                if period is None:
                    raise measure.MeasureError(f"point {band}/{index}: period not printed")
                first, second, skew = read_point(folder, band, index, vdd, period)
                rows["delay"].append(first["mean"])
                rows["rise"].append(first["rise"])
                rows["fall"].append(first["fall"])
                rows["second"].append(second["mean"])
                rows["skew"].append(skew)
                rows["period"].append(period)
            for key in table:
                table[key].append(list(reversed(rows[key])))

        window = [measure.band_interval(points, d, *WINDOW) for d in table["delay"]]
        inner = [measure.band_interval(points, d, *INNER) for d in table["delay"]]
        search = [measure.interpolate(points, d, SEARCH) for d in table["delay"]]
        f_low, f_high = measure.lock_range_mhz(window)
        figures = {
            "f_low_mhz": f_low,
            "f_high_mhz": f_high,
            "overlap_pct": measure.overlap_pct(window),
            "inner_overlap_pct": measure.overlap_pct(inner),
            "false_lock_margin_pct": measure.false_lock_margin_pct(search, FALSE_LOCK_FREQUENCY),
            "spacing_ratio": measure.spacing_ratio(window),
            "band_span_min": measure.span_min(window),
        }
        worst = measure.rise_fall_at_lock(points, table["rise"], table["fall"], INNER, LOCK_RATES, table["period"])
        figures.update({
            "rise_fall_pct": 100.0 * abs(worst["share"]),
            "rise_fall_signed_pct": 100.0 * worst["share"],
            "rise_fall_band": worst["band"],
            "rise_fall_vctrl": worst["vctrl"],
            "rise_fall_rate_mhz": worst["rate"] * 1e-6,
        })
    except (measure.MeasureError, spice.SimulationError) as exc:
        print(f"line: {exc}", file=sys.stderr)
        return 1

    gains = []
    for delay in table["delay"]:
        low, high = measure.interpolate(points, delay, 0.75), measure.interpolate(points, delay, 0.95)
        gains.append((low - high) / 0.2)
    result = {
        "source": source,
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "vctrl": points,
        "bands": list(BANDS),
        "delay_s": table["delay"],
        "rise_s": table["rise"],
        "fall_s": table["fall"],
        "second_stage_s": table["second"],
        "half_skew_s": table["skew"],
        "period_s": table["period"],
        "gain_mid_s_per_v": gains,
        "figures": figures,
    }
    (folder / "line_table.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
