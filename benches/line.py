#!/usr/bin/env python3
"""Delay table and band figures of simq_delay_line."""

import argparse
import json
import os
import re
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from simq import kit, ngshared, spice  # noqa: E402
from simq import line_measure as measure  # noqa: E402

INBUF = ROOT / "spice" / "simq_inbuf.spice"
EXTRACTED = ROOT / "build" / "extracted" / "simq_delay_line.spice"

WINDOW = (0.5, 1.2)
INNER = (0.65, 1.05)
SEARCH = 0.95
FALSE_LOCK_FREQUENCY = 800e6
LOCK_RATES = (500e6, 800e6)
# every point runs within 2.5% of its own lock period, four delays, up to the longest period,
# because the delay moves by a few ps with the period
RETIME_RATES = (1 / 6e-9, 1e12)
BANDS = range(8)
POINTS = (0.5, 0.65, 0.95, 1.05, 1.2)
OUTPUTS = ("i", "ib", "q", "qb", "d180", "d180b")

# bench clock
EDGE = 60e-12
# a largest step of a hundredth of the band's fastest period, because at T/50 the delays
# wander by 0.3 ps a cycle (4 ps at the slow end), which no flatness test can tell from drift
STEPS = 100
FIRST_DELAY = 250e-12
LONGEST_PERIOD = 6e-9

# settling of every point: read at least ten cycles after a step of vctrl, band or clock,
# once three cycles' rise delays lie within 0.01% of the period (0.125 ps at 800 MHz) and so
# do their fall delays; a fixed 0.1 ps failed one slow point at ss that moved 0.12 ps at 40 cycles
SETTLE_CYCLES = 10
FLAT_CYCLES = 3
FLAT_SHARE = 1e-4
CAP_CYCLES = 40
# a point whose lock period the estimate missed is re-timed after a few cycles, when its
# delay is within about 1% of its settled value, rather than after it settles
EARLY_CYCLES = 4
EARLY_MISS = 0.03
LOCK_MISS = 0.025
FIRST_MISS = 0.15
RETIMES = 3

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


def driven_line(period, control, band=0, vdd=None):
    """Supplies, the two driven clocks, vctrl, the bands, the line and its loads."""
    width = period / 2 - EDGE
    levels = [vdd if (band >> bit) & 1 else 0 for bit in range(3)]
    if band and vdd is None:
        raise measure.MeasureError(f"band {band} needs the supply for its band levels")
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
        f"vband0 band0 0 {levels[0]:g}",
        f"vband1 band1 0 {levels[1]:g}",
        f"vband2 band2 0 {levels[2]:g}",
        "xline midib midi q qb d180 d180b vctrl band0 band1 band2 vdd vss simq_delay_line",
    ]
    lines += [f"xload_{name} {name} vdd vss line_load" for name in OUTPUTS]
    lines += [f"xnext_{name} {name} vdd vss line_next" for name in ("i", "ib", "d180", "d180b")]
    return lines


class Band:
    """One band's transient, held open in libngspice and advanced a whole number of clock cycles at a time."""

    def __init__(self, session, vdd, period):
        self.session, self.vdd, self.period = session, vdd, period
        self.boundary = 0.0
        self.cycles = 0

    def advance(self, count):
        # stop in the clock's low phase, so that a re-timed clock starts cleanly at the boundary
        self.boundary += count * self.period
        self.cycles += count
        self.session.run_until(self.boundary - self.period / 20)

    def set_control(self, value):
        self.session.alter("vcontrol", value)

    def retime(self, period):
        width = period / 2 - EDGE
        for source, low, high in (("vclock", 0, self.vdd), ("vclockb", self.vdd, 0)):
            self.session.command(f"alter @{source}[pulse] = [ {low:g} {high:g} {self.boundary:.12g} "
                                 f"{EDGE:g} {EDGE:g} {width:.9g} {period:.9g} ]")
        self.period = period

    def waves(self, start):
        time = self.session.vector("time")
        # a resumed transient repeats its last time point
        keep = np.append(np.diff(time) > 0, True)
        first = max(int(np.searchsorted(time, start - self.period)) - 1, 0)
        keep[:first] = False
        waves = {"time": time[keep]}
        for name in SAVED:
            waves[name] = self.session.vector(f"v({name})")[keep]
        return {key: list(value) for key, value in waves.items()}

    def delays(self, start):
        waves = self.waves(start)
        half = self.vdd / 2
        found = [measure.cycle_delays(waves["time"], waves["i"], waves["q"], half, edge, start, ("i", "q"))
                 for edge in ("rise", "fall")]
        return found[0], found[1], waves


SAVED = ("i", "q", "qb", "d180")


def band_deck(models, vdd, band, period, control, stop):
    lines = ["line bench, one band", models, loads()]
    lines += driven_line(period, control, band, vdd)
    step = period / STEPS
    lines += [".options method=trap klu", f".tran {step:.6g} {stop:.6g} 0 {step:.6g}", ".end", ""]
    return "\n".join(lines)


def locks_in_range(period, rates):
    return rates[0] <= 1.0 / period <= rates[1]


class FirstMissed(Exception):
    """The band's first point runs far from its lock period, so its largest step is wrong."""

    def __init__(self, delay):
        super().__init__(delay)
        self.delay = delay


def settle(band, name, lock_rates, first=False):
    """Advance one point until its stage is flat, re-timing the clock to the lock period where it locks in range."""
    retimes = 0
    start = band.boundary
    begun = band.cycles
    band.advance(EARLY_CYCLES)
    rise, fall, waves = band.delays(start)
    if rise and fall:
        lock = 2.0 * (rise[-1] + fall[-1])
        if first and abs(band.period - lock) > FIRST_MISS * lock:
            raise FirstMissed(lock / 4)
        if lock_rates and locks_in_range(lock, lock_rates) and abs(band.period - lock) > EARLY_MISS * lock:
            band.retime(lock)
            retimes += 1
            start = band.boundary
            rise, fall = [], []
    while True:
        band.advance(max(SETTLE_CYCLES - min(len(rise), len(fall)), 1))
        rise, fall, waves = band.delays(start)
        tolerance = FLAT_SHARE * band.period
        count = measure.flat_count(rise, fall, SETTLE_CYCLES, FLAT_CYCLES, tolerance)
        if count is None and min(len(rise), len(fall)) < CAP_CYCLES:
            continue
        found = measure.settled_delays(rise, fall, SETTLE_CYCLES, FLAT_CYCLES, tolerance, CAP_CYCLES, name)
        lock = 2.0 * (found["rise"] + found["fall"])
        if (lock_rates and retimes < RETIMES and locks_in_range(lock, lock_rates)
                and abs(band.period - lock) > LOCK_MISS * lock):
            band.retime(lock)
            retimes += 1
            start = band.boundary
            rise, fall = [], []
            continue
        break
    found["period"] = band.period
    found["retimes"] = retimes
    found["run"] = band.cycles - begun
    # the second stage and the half skew are read on the last whole cycle
    level = band.vdd / 2
    last = measure.crossings(waves["time"], waves["i"], level, "rise", "i")[-2]
    second = measure.stage_delay(waves["time"], waves["q"], waves["d180"], level, last, ("q", "d180"))
    found["second"] = second["mean"]
    found["skew"] = measure.edge_skew(waves["time"], waves["q"], "rise", waves["qb"], "fall", level, last,
                                      ("q", "qb"))
    return found


def estimate(order, done, previous, index, first_guess):
    """Expected delay of the point order[index] from the band's points so far and the band before."""
    if index == 0:
        return first_guess
    last = done[order[index - 1]]
    if previous and order[index] in previous and order[index - 1] in previous:
        return last * previous[order[index]] / previous[order[index - 1]]
    if index >= 2:
        before = done[order[index - 2]]
        slope = (order[index] - order[index - 1]) / (order[index - 1] - order[index - 2])
        return max(last + (last - before) * slope, last)
    return 1.1 * last


def run_band(models, vdd, band, order, period, folder, previous, lock_rates, first):
    """Delays of one band at the points in order, in one transient; lock_rates None holds the clock."""
    stop = len(order) * (RETIMES + 1) * CAP_CYCLES * LONGEST_PERIOD
    deck = Path(folder) / f"band_{band}" / "line_band.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(band_deck(models, vdd, band, period, order[0], stop))
    try:
        return _run_band(deck, vdd, band, order, period, previous, lock_rates, first)
    except ngshared.NgspiceError as exc:
        raise measure.MeasureError(f"band {band}: {exc}") from exc


def _run_band(deck, vdd, band, order, period, previous, lock_rates, first):
    done, found_points = {}, {}
    with ngshared.Session(deck.parent) as session:
        session.source(deck)
        session.save([f"v({name})" for name in SAVED])
        run = Band(session, vdd, period)
        for index, point in enumerate(order):
            if index:
                run.set_control(point)
                if lock_rates is not None:
                    delay = estimate(order, done, previous, index, period / 4)
                    run.retime(min(4 * delay, LONGEST_PERIOD))
            found = settle(run, f"band {band} at {point:g} V", lock_rates, first and index == 0 and lock_rates is not None)
            done[point] = 0.5 * (found["rise"] + found["fall"])
            found_points[point] = found
    return done, found_points


def settled_table(models, vdd, bands, points, folder, lock_rates=RETIME_RATES, period=None, log=None):
    """Settled stage delays of every band at every vctrl point, each point started from the one before.

    Each band runs as one transient from the operating point at its fastest point, and vctrl then
    steps down through the points at a clock boundary. A point runs near its lock period (four
    delays), or at period when one is given, and is read once its stage is flat by count; one
    that does not go flat within CAP_CYCLES fails the table.
    """
    points = sorted(points)
    order = list(reversed(points))
    keys = ("rise", "fall", "second", "skew", "period", "cycles", "retimes", "run")
    table = {key: [] for key in keys}
    first_delays = []
    previous = None
    for band in bands:
        started = clock.perf_counter()
        if period is None and len(first_delays) >= 2:
            ratio = min(max(first_delays[-1] / first_delays[-2], 1.05), 1.5)
            guess = first_delays[-1] * ratio
        elif period is None and first_delays:
            guess = 1.2 * first_delays[-1]
        else:
            guess = period / 4 if period else FIRST_DELAY
        for attempt in range(2):
            clock_period = period or min(4 * guess, LONGEST_PERIOD)
            try:
                done, found_points = run_band(models, vdd, band, order, clock_period, folder, previous,
                                              None if period else lock_rates, first=attempt == 0)
                break
            except FirstMissed as missed:
                guess = missed.delay
        first_delays.append(done[order[0]])
        previous = done
        for key in keys:
            table[key].append([found_points[point][key] for point in points])
        if log:
            log(f"band {band}: {clock.perf_counter() - started:.1f} s, {sum(table['run'][-1])} cycles, "
                f"flat after " + ", ".join(map(str, table["cycles"][-1])))
    table["delay"] = [[0.5 * (r + f) for r, f in zip(rise, fall)] for rise, fall in zip(table["rise"], table["fall"])]
    table["vctrl"] = points
    table["bands"] = list(bands)
    return table


def band_figures(points, table):
    """Range, overlaps, false-lock margin, spacing, span and D at lock from a settled table."""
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
    return figures


def write_table(folder, name, source, corner, vdd, temp, table, figures, seconds):
    result = {
        "source": source,
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "vctrl": table["vctrl"],
        "bands": table["bands"],
        "delay_s": table["delay"],
        "rise_s": table["rise"],
        "fall_s": table["fall"],
        "second_stage_s": table["second"],
        "half_skew_s": table["skew"],
        "period_s": table["period"],
        "settled_cycles": table["cycles"],
        "cycles_run": table["run"],
        "retimes": table["retimes"],
        "settling": {"minimum_cycles": SETTLE_CYCLES, "flat_cycles": FLAT_CYCLES,
                     "tolerance_share_of_period": FLAT_SHARE, "cap_cycles": CAP_CYCLES},
        "figures": figures,
        "seconds": round(seconds, 1),
    }
    (Path(folder) / f"{name}_table.json").write_text(json.dumps(result, indent=1) + "\n")


def main():
    corner, vdd, temp, folder, includes = setup()
    started = clock.perf_counter()
    models = "\n".join(f".include {path}" for path in includes)
    try:
        source = measure.netlist_source(includes[-1])
        table = settled_table(models, vdd, BANDS, POINTS, folder,
                              log=lambda text: print(f"line: {text}", file=sys.stderr, flush=True))
        figures = band_figures(table["vctrl"], table)
    except (measure.MeasureError, spice.SimulationError, ngshared.NgspiceError) as exc:
        print(f"line: {exc}", file=sys.stderr)
        return 1
    seconds = clock.perf_counter() - started
    write_table(folder, "line", source, corner, vdd, temp, table, figures, seconds)
    figures["settled_cycles"] = sum(map(sum, table["run"]))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
