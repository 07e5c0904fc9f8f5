#!/usr/bin/env python3
"""Calibration sensor testbench on lane buffers, run by hand."""

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, spice  # noqa: E402
from simq import sense_measure as sm  # noqa: E402

EDGE = 60e-12
CLK8 = 8
START_CYCLES = 2
CLK8_DELAY = 0.3e-9
SWAP_DELAY = 0.4e-9
PINS = ("i", "ib", "q", "qb")
SEL = {"latch": 0, "050": 1, "120": 2, "065": 3, "105": 4, "xor": 5}
TAPS = {"050": 10 / 36, "065": 13 / 36, "105": 21 / 36, "120": 24 / 36}
PLANT = 4e-12
# common level of the latch filters near 90 degrees, above half because both outputs are high during a flip
COMMON = 0.58
SIGN_DELAYS = 7.5 + 15.0 * np.arange(24)
RATES = {"tt": (800e6,), "ss": (800e6,), "ff": (800e6, 500e6)}


def pwl(name, plus, minus, points):
    text = " ".join(f"{t:.9e} {v:.6g}" for t, v in points)
    return f"{name} {plus} {minus} pwl({text})"


def clock_points(edges, first_level, vdd):
    level = first_level
    points = [(0.0, level)]
    for edge in edges:
        other = vdd if level == 0 else 0.0
        points += [(edge, level), (edge + EDGE, other)]
        level = other
    return points


def steps(knots, vdd):
    """Logic level knots (time, 0 or 1) as source points with 60 ps edges."""
    points = [(0.0, knots[0][1] * vdd)]
    for (t, level), (_, before) in zip(knots[1:], knots[:-1]):
        if level != before:
            points += [(t, before * vdd), (t + EDGE, level * vdd)]
    return points


class Bench:
    def __init__(self, corner, seed, frequency, folder, condition=None):
        condition = condition or {}
        self.corner = corner
        self.seed = seed
        self.vdd = condition.get("vdd") or kit.CORNERS[corner]["vdd"]
        self.header = kit.header(corner, seed=seed, mismatch=True, **condition)
        self.period = 1 / frequency
        self.frequency = frequency
        self.folder = Path(folder)
        self.start = START_CYCLES * self.period
        self.runs = 0
        self.base = None

    def clk8_edge(self, k):
        return self.start + CLK8_DELAY + k * CLK8 * self.period

    def clocks(self, stop, delay_at, offsets=None):
        """Sources of i, ib, q and qb through 100 ohm and 20 fF into lane buffers loaded by 120 fF and the sensor."""
        offsets = offsets or {}
        half = self.period / 2
        count = int((stop - self.start) / half) + 1
        i_edges = self.start + half * np.arange(count)
        q_edges = i_edges + np.array([delay_at(t) for t in i_edges])
        firsts = {"i": (i_edges, 0.0), "ib": (i_edges, self.vdd), "q": (q_edges, 0.0), "qb": (q_edges, self.vdd)}
        lines = []
        for pin, (edges, level) in firsts.items():
            shifted = edges + offsets.get(pin, 0.0)
            lines += [pwl(f"v_{pin}", f"src_{pin}", "0", clock_points(shifted, level, self.vdd)),
                      f"r_{pin} src_{pin} in_{pin} 100",
                      f"c_{pin} in_{pin} 0 20f",
                      f"xlane_{pin} in_{pin} {pin} vdd 0 simq_lane_buffer",
                      f"cload_{pin} {pin} 0 120f"]
        return "\n".join(lines)

    def divided(self, stop):
        count = int((stop - self.start) / (CLK8 * self.period / 2)) + 1
        edges = self.start + CLK8_DELAY + CLK8 * self.period / 2 * np.arange(count)
        return "\n".join([pwl("v_clk8", "src_clk8", "0", clock_points(edges, 0.0, self.vdd)),
                          "r_clk8 src_clk8 clk8 100",
                          "c_clk8 clk8 0 20f"])

    def controls(self, code_knots, swap_knots):
        """sel and swap from the logic, given as (time, code) and (time, swap) knots."""
        lines = []
        for bit in range(3):
            knots = [(t, (code >> bit) & 1) for t, code in code_knots]
            lines.append(pwl(f"v_sel{bit}", f"sel{bit}", "0", steps(knots, self.vdd)))
        lines.append(pwl("v_swap", "swap", "0", steps(swap_knots, self.vdd)))
        return "\n".join(lines)

    def deck(self, body, stop, vectors, data, initial=""):
        step = self.period / 50
        lines = ["simq_sense testbench", self.header,
                 f".include {ROOT / 'spice' / 'simq_lane_buffer.spice'}",
                 f".include {ROOT / 'spice' / 'simq_sense.spice'}",
                 "vsup vdd 0 {vdd}",
                 "vblock vdd vdd_sense 0",
                 body,
                 "v_vbn vbn 0 0",
                 "xsense i ib q qb vctrl swap sel0 sel1 sel2 clk8 vbn dec vdd_sense 0 simq_sense",
                 # the logic's flop input as the next stage
                 "xload_n dec_load dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                 "xload_p dec_load dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                 initial,
                 ".save " + " ".join(vectors),
                 ".options method=trap reltol=1e-4 trtol=1",
                 f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                 ".control", "set wr_singlescale", "run",
                 f"wrdata {data} " + " ".join(vectors),
                 ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, body, stop, vectors, initial=""):
        text = self.deck(body, stop, vectors, f"{name}.dat", initial)
        spice.run(text, self.folder, name=name)
        self.runs += 1
        rows = spice.read_wrdata(self.folder / f"{name}.dat")
        if len(rows[0]) != len(vectors) + 1:
            raise sm.MeasureError(f"{name}.dat has {len(rows[0])} columns, {len(vectors) + 1} expected")
        columns = [np.array(c) for c in zip(*rows)]
        # ngspice can write a breakpoint's time twice, so keep the first of each
        keep = np.concatenate(([True], np.diff(columns[0]) > 0))
        if keep.sum() < 0.99 * len(keep):
            raise sm.MeasureError(f"{name}.dat: time runs backwards in more than 1% of rows")
        columns = [c[keep] for c in columns]
        return columns[0], dict(zip(vectors, columns[1:]))

    def degrees(self, seconds):
        return seconds / self.period * 360.0

    def seconds(self, degrees):
        return degrees / 360.0 * self.period

    def schedule(self, segments, offsets=None):
        """Sources for (periods, code, swap, phase) segments, with each change 0.4 T after an i edge."""
        begins = self.start + 0.4 * self.period + self.period * np.cumsum([0] + [s[0] for s in segments[:-1]])
        stop = begins[-1] + (segments[-1][0] + 0.5) * self.period

        def delay_at(t):
            k = max(0, np.searchsorted(begins, t, side="right") - 1)
            return self.seconds(segments[k][3])

        codes = [(0.0 if k == 0 else t, s[1]) for k, (t, s) in enumerate(zip(begins, segments))]
        swaps = [(0.0 if k == 0 else t, s[2]) for k, (t, s) in enumerate(zip(begins, segments))]
        body = "\n".join([self.clocks(stop, delay_at, offsets), self.divided(stop), self.controls(codes, swaps),
                          "v_vctrl vctrl 0 0.85"])
        return body, begins, stop

    def readings(self, time, wave, begins, segments, positive, negative):
        """Per segment: means of positive and negative over all but its first period, and the pin phase."""
        cycles, measured = sm.interval_phase(time, {pin: wave[f"v({pin})"] for pin in PINS}, self.vdd,
                                             self.period, "pins")
        means, phases = [], []
        for begin, segment in zip(begins, segments):
            first, count = begin + self.period, segment[0] - 1
            means.append([sm.period_mean(time, wave[f"v({node})"], first, count, self.period, node) / self.vdd
                          for node in (positive, negative)])
            # cycles whose q and qb edges both fall inside the segment
            inside = (cycles >= first - 0.5 * self.period) & (cycles <= first + (count - 1.5) * self.period)
            phases.append(float(measured[inside].mean()) if np.any(inside) else np.nan)
        means = np.array(means)
        return means[:, 0] - means[:, 1], np.array(phases), means

    # thresholds of both swap states from the latch's filtered-input difference at two phases
    def duty(self, label="base", offsets=None, centres=(90.0, 90.0), half=2.0, periods=3, timing=False,
             settled=False):
        points = {swap: (centres[swap] - half, centres[swap] + half) for swap in (0, 1)}
        segments = [(periods, SEL["latch"], swap, phase) for swap in (0, 1) for phase in points[swap]]
        body, begins, stop = self.schedule(segments, offsets)
        probes = ["xsense.lq", "xsense.lqb"] + (["xsense.pa", "xsense.pb", "xsense.pc", "xsense.pd"] if timing else [])
        vectors = [f"v({pin})" for pin in PINS] + [f"v({p})" for p in probes]
        time, wave = self.simulate(f"duty_{label}", body, stop, vectors, self.preset())
        values, phases, means = self.readings(time, wave, begins, segments, "xsense.lq", "xsense.lqb")
        result = {}
        if timing:
            window = (time >= begins[0] + self.period) & (time < begins[1] + periods * self.period - self.period)
            keys = ("pa", "pb", "pc", "pd", "lq", "lqb")
            found = sm.latch_timing(time[window], {k: wave[f"v(xsense.{k})"][window] for k in keys}, self.vdd)
            result["timing"] = {f"pulse_{k}_ps": v * 1e12 for k, v in found.items()}
        if settled:
            # The filters load the latch outputs through their first resistors, so each point is run
            # again on its own from balanced filters, as they stand at the threshold once settled.
            for k, segment in enumerate(segments):
                body, single, stop = self.schedule([segment], offsets)
                common = float(means[k].mean())
                initial = self.preset((common, common))
                time, wave = self.simulate(f"duty_{label}_{k}", body, stop, vectors[:6], initial)
                value, phase, _ = self.readings(time, wave, single, [segment], "xsense.lq", "xsense.lqb")
                values[k], phases[k] = value[0], phase[0]
        for swap in (0, 1):
            chosen = slice(2 * swap, 2 * swap + 2)
            # the logic inverts the swapped reading
            signed = values[chosen] * (-1 if swap else 1)
            pin, slope = sm.crossing(phases[chosen], signed, f"{label} swap {swap}")
            source, _ = sm.crossing(points[swap], signed, f"{label} swap {swap}")
            result[swap] = {"pin": pin, "source": source, "slope": slope, "values": values[chosen],
                            "phases": phases[chosen],
                            "means": means[chosen], "points": points[swap]}
        return result

    def thresholds(self):
        """Both states' thresholds, from a first estimate and a second run centred on it."""
        if self.base is None:
            first = self.duty("first")
            self.base = self.duty("base", centres=(first[0]["source"], first[1]["source"]), half=0.5, timing=True,
                                  settled=True)
        return self.base

    def sweep(self):
        figures = {}
        base = self.thresholds()
        figures.update(base["timing"])
        for swap in (0, 1):
            figures[f"threshold_swap{swap}_deg"] = base[swap]["pin"]
            figures[f"offset_swap{swap}_deg"] = base[swap]["pin"] - 90.0
            figures[f"threshold_swap{swap}_source_deg"] = base[swap]["source"]
            # slope of the comparator's input difference in mV a degree
            figures[f"slope_swap{swap}_mv_deg"] = base[swap]["slope"] * self.vdd * 1e3
        figures["residual_deg"] = (base[0]["pin"] + base[1]["pin"]) / 2 - 90.0
        return figures

    # planted edge offsets, one input at a time
    def plants(self):
        base = self.thresholds()
        figures = {}
        source_mean = (base[0]["source"] + base[1]["source"]) / 2
        worst = 0.0
        for pin in PINS:
            shift = self.degrees(sm.predicted_shift(pin, PLANT))
            centres = [base[swap]["source"] + shift for swap in (0, 1)]
            planted = self.duty(f"plant_{pin}", {pin: PLANT}, centres, 0.5, settled=True)
            moved = (planted[0]["source"] + planted[1]["source"]) / 2 - source_mean
            figures[f"plant_{pin}_shift_deg"] = moved
            figures[f"plant_{pin}_predicted_deg"] = shift
            figures[f"plant_{pin}_error_deg"] = moved - shift
            figures[f"plant_{pin}_residual_deg"] = (planted[0]["pin"] + planted[1]["pin"]) / 2 - 90.0
            worst = max(worst, abs(moved - shift))
        figures["plant_error_max_deg"] = worst
        return figures

    def preset(self, means=(COMMON, COMMON)):
        """Latch filter nodes at given means of lq and lqb (shares of vdd)."""
        levels = {"flq1": means[0], "flq": means[0], "flqb1": means[1], "flqb": means[1]}
        return ".ic " + " ".join(f"v(xsense.{n})={v * self.vdd:.4f}" for n, v in levels.items())

    def means_at(self, swap, phase):
        """Means of lq and lqb at a source phase, on the line through the two settled points."""
        base = self.thresholds()
        (low, high), means = base[swap]["points"], base[swap]["means"]
        return means[0] + (means[1] - means[0]) * (phase - low) / (high - low)

    # end-to-end thresholds through the filters and the comparator, ramps up and down in both states
    def decide(self, span=1.5, count=10, hold=2):
        base = self.thresholds()
        figures, segments = {}, []
        period8 = CLK8 * self.period
        t = self.clk8_edge(0) - CLK8_DELAY
        marks = {}
        for swap in (0, 1):
            centre = base[swap]["source"]
            low, high = centre - span, centre + span
            marks[swap] = (t + hold * period8, t + (hold + count) * period8, t + (hold + 2 * count) * period8)
            segments.append((swap, t, low, high))
            t = marks[swap][2]
        stop = t + self.period

        def phase_at(time):
            for swap, begin, low, high in reversed(segments):
                if time >= begin:
                    ramp, turn, end = marks[swap]
                    if time < ramp:
                        return low
                    if time < turn:
                        return low + (high - low) * (time - ramp) / (turn - ramp)
                    return high - (high - low) * (time - turn) / (end - turn)
            return segments[0][2]

        swaps = [(0.0, 0), (segments[1][1] + SWAP_DELAY, 1)]
        body = "\n".join([self.clocks(stop, lambda x: self.seconds(phase_at(x))), self.divided(stop),
                          self.controls([(0.0, SEL["latch"])], swaps), "v_vctrl vctrl 0 0.85"])
        vectors = ["v(clk8)", "v(dec)"] + [f"v({pin})" for pin in PINS]
        time, wave = self.simulate("decide", body, stop, vectors, self.preset(self.means_at(0, segments[0][2])))
        edges, decided = sm.decisions(time, wave["v(clk8)"], wave["v(dec)"], self.vdd, "decide")
        cycles, measured = sm.interval_phase(time, {pin: wave[f"v({pin})"] for pin in PINS}, self.vdd,
                                             self.period, "decide")
        pin = np.interp(edges, cycles, measured)
        source = np.array([phase_at(e) for e in edges])
        found = {}
        for swap in (0, 1):
            ramp, turn, end = marks[swap]
            logic = 1 - decided if swap else decided
            rising = (edges > ramp) & (edges < turn)
            falling = (edges >= turn) & (edges < end)
            pin_mean, lag = sm.two_way_threshold((pin[rising], logic[rising]), (pin[falling], logic[falling]),
                                                 f"decide swap {swap}")
            source_mean, _ = sm.two_way_threshold((source[rising], logic[rising]),
                                                  (source[falling], logic[falling]), f"decide swap {swap}")
            found[swap] = pin_mean
            figures[f"decide_swap{swap}_deg"] = pin_mean
            figures[f"decide_swap{swap}_lag_deg"] = lag
            # the comparator and filter share of this state's offset
            figures[f"decide_swap{swap}_comparator_deg"] = source_mean - base[swap]["source"]
        figures["decide_residual_deg"] = (found[0] + found[1]) / 2 - 90.0
        figures["decide_step_deg"] = 2 * span / count
        return figures

    # signs of the latch and xor readings as q's delay steps from 0 to T
    def signs(self, periods=2):
        segments = []
        for delay in SIGN_DELAYS:
            segments += [(periods, SEL["latch"], 0, delay), (periods, SEL["xor"], 0, delay)]
        body, begins, stop = self.schedule(segments)
        vectors = [f"v({pin})" for pin in PINS] + ["v(xsense.lq)", "v(xsense.lqb)", "v(xsense.xr)", "v(xsense.xnr)"]
        time, wave = self.simulate("signs", body, stop, vectors)
        table, figures = {}, {}
        for k, reading in enumerate(("latch", "xor")):
            positive, negative = (("xsense.lq", "xsense.lqb"), ("xsense.xr", "xsense.xnr"))[k]
            values = []
            for begin, segment in list(zip(begins, segments))[k::2]:
                difference = wave[f"v({positive})"] - wave[f"v({negative})"]
                values.append(sm.period_mean(time, difference, begin + self.period, segment[0] - 1, self.period,
                                             reading))
            read = (np.array(values) > 0).astype(int)
            expected = (sm.ideal_duty(self.seconds(SIGN_DELAYS), self.period, reading) > 0.5).astype(int)
            table[reading] = (read, expected)
            figures[f"signs_{reading}_misses"] = int(np.sum(read != expected))
        return figures, table

    # both starting states of the latch
    def starts(self, phase=90.0, periods=4):
        stop = self.start + periods * self.period
        traces = {}
        for state in (0, 1):
            high, low = ("lq", "lqb") if state else ("lqb", "lq")
            initial = f".ic v(xsense.{high})={self.vdd} v(xsense.{low})=0"
            body = "\n".join([self.clocks(stop, lambda t: self.seconds(phase)), self.divided(stop),
                              self.controls([(0.0, SEL["latch"])], [(0.0, 0)]), "v_vctrl vctrl 0 0.85"])
            time, wave = self.simulate(f"start_lq{state}", body, stop, ["v(xsense.lq)", "v(i)"], initial)
            traces[state] = (time, wave["v(xsense.lq)"], wave["v(i)"])
        (t0, lq0, i0), (t1, lq1, _) = traces[0], traces[1]
        grid = np.linspace(0, stop, 8000)
        apart = np.abs(np.interp(grid, t0, lq0) - np.interp(grid, t1, lq1)) > self.vdd / 2
        if apart[-1]:
            raise sm.MeasureError("the latch outputs of the two starting states never agree")
        i_edges = sm.rising_edges(t0, i0, self.vdd / 2, "i")
        last = grid[np.flatnonzero(apart)[-1]] if np.any(apart) else 0.0
        held = (np.interp(self.start / 2, t0, lq0) > self.vdd / 2, np.interp(self.start / 2, t1, lq1) > self.vdd / 2)
        if held != (False, True):
            raise sm.MeasureError("the latch did not hold its starting state before the first edge")
        return {"start_agree_after_i_edges": int(np.sum(i_edges <= last))}

    # swap switched by the logic after a clk8 edge, the reading followed to the other sign
    def swap_switch(self, phase=105.0, before=2, after=5):
        switch = self.clk8_edge(before) + SWAP_DELAY
        stop = self.clk8_edge(before + after) + self.period
        body = "\n".join([self.clocks(stop, lambda t: self.seconds(phase)), self.divided(stop),
                          self.controls([(0.0, SEL["latch"])], [(0.0, 0), (switch, 1)]), "v_vctrl vctrl 0 0.85"])
        pulses = [f"xsense.p{k}" for k in "abcd"]
        vectors = ["v(clk8)", "v(dec)", "v(xsense.lq)", "v(i)"] + [f"v({p})" for p in pulses]
        time, wave = self.simulate("swap", body, stop, vectors, self.preset(self.means_at(0, phase)))
        edges, decided = sm.decisions(time, wave["v(clk8)"], wave["v(dec)"], self.vdd, "swap")
        figures = {"swap_dec_before": int(decided[before - 1]),
                   "swap_settle_decisions": sm.settled_after(decided, before, 1 - decided[before - 1], "swap")}
        i_edges = sm.rising_edges(time, wave["v(i)"], self.vdd / 2, "i")[1:]
        # every input edge gives one pulse in whichever slot it is routed to, so the four slots
        # together must pulse four times a period, the switch period included
        counts = sum(sm.edges_per_period(i_edges, sm.falling_edges(time, wave[f"v({p})"], self.vdd / 2, p), p)
                     for p in pulses)
        figures["swap_pulses_min"] = int(counts.min())
        figures["swap_pulses_max"] = int(counts.max())
        # the rotation moves the latch by a quarter period, so the switch period may hold one toggle
        toggles = sm.edges_per_period(i_edges, sm.rising_edges(time, wave["v(xsense.lq)"], self.vdd / 2, "lq"), "lq")
        after_switch = i_edges[:-1] > switch + self.period
        figures["swap_toggles_after_min"] = int(toggles[after_switch].min())
        figures["swap_toggles_after_max"] = int(toggles[after_switch].max())
        return figures

    # every code in turn with the clocks running, power over one clk8 period each
    def codes(self, phase=90.0):
        order = list(range(8))
        segments = [(CLK8 + 1, code, 0, phase) for code in order]
        body, begins, stop = self.schedule(segments)
        time, wave = self.simulate("codes", body, stop, ["i(vblock)"])
        figures = {}
        for begin, code in zip(begins, order):
            figures[f"power_code{code}_uw"] = sm.average_power(time, wave["i(vblock)"], self.vdd,
                                                               begin + self.period,
                                                               begin + (CLK8 + 1) * self.period,
                                                               f"code {code}") * 1e6
        return figures
    # window codes against vctrl ramps around each tap, clocks held still
    def windows(self, span=0.04, hold=3, ramp=16):
        period8 = CLK8 * self.period
        length = (hold + 2 * ramp) * period8
        taps = list(TAPS)
        stop = self.start + length * len(taps) + self.period
        knots, codes, segments = [], [], {}
        for k, tap in enumerate(taps):
            begin = self.start + k * length
            centre = TAPS[tap] * self.vdd
            turn = begin + (hold + ramp) * period8
            knots += [(begin, centre - span), (begin + hold * period8, centre - span), (turn, centre + span),
                      (begin + length, centre - span)]
            codes.append((begin - EDGE if k else 0.0, SEL[tap]))
            segments[tap] = (begin + hold * period8, turn, begin + length)
        knots = [(0.0, knots[0][1])] + knots
        # pump ripple, a triangle at twice the input rate
        times = np.arange(0, stop, self.period / 2)
        base = np.interp(times, *zip(*knots))
        shape = np.where(np.arange(len(times)) % 2 == 0, -0.05, 0.05)
        body = [pwl("v_vctrl", "vctrl", "0", list(zip(times, np.round(base + shape, 6)))),
                self.divided(stop), self.controls(codes, [(0.0, 0)])]
        # the clocks are held still, since the edge circuits are gated off in these codes
        body += [f"v_{pin} {pin} 0 {self.vdd if pin.endswith('b') else 0}" for pin in PINS]
        time, wave = self.simulate("window", "\n".join(body), stop, ["v(clk8)", "v(dec)"])
        edges, decided = sm.decisions(time, wave["v(clk8)"], wave["v(dec)"], self.vdd, "window")
        smooth = np.interp(edges, *zip(*knots))
        figures = {}
        for tap, (ramp_start, turn, end) in segments.items():
            rising = (edges > ramp_start) & (edges < turn)
            falling = (edges >= turn) & (edges < end)
            mean, _ = sm.two_way_threshold((smooth[rising], decided[rising]), (smooth[falling], decided[falling]),
                                           f"tap {tap}")
            figures[f"tap{tap}_v"] = mean
            figures[f"tap{tap}_error_mv"] = (mean - TAPS[tap] * self.vdd) * 1e3
        return figures


def run_case(corner, seed, frequency, parts, condition=None):
    condition = condition or {}
    label = f"{kit.condition_label(corner, **condition)}_{frequency / 1e6:.0f}_s{seed}"
    bench = Bench(corner, seed, frequency, ROOT / "build" / "sense" / label, condition)
    figures, tables, failures = {}, {}, []
    began = clock.perf_counter()
    for part in parts:
        try:
            if part == "signs":
                found, tables = bench.signs()
            else:
                found = getattr(bench, part)()
            figures.update(found)
        except (spice.SimulationError, sm.MeasureError) as error:
            failures.append(f"{label} {part}: {error}")
    figures["runs"] = bench.runs
    figures["minutes"] = (clock.perf_counter() - began) / 60
    return label, figures, tables, failures


def print_signs(label, tables):
    if not tables:
        return
    print(f"signs {label}: delay_deg latch expected xor expected")
    for k, delay in enumerate(SIGN_DELAYS):
        latch, xor = tables["latch"], tables["xor"]
        print(f"  {delay:6.1f} {latch[0][k]} {latch[1][k]} {xor[0][k]} {xor[1][k]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(kit.CORNERS), help="tt, ss or ff")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3], help="mismatch seeds")
    parser.add_argument("--parts", nargs="+",
                        default=["sweep", "plants", "decide", "signs", "starts", "swap_switch", "codes", "windows"])
    parser.add_argument("--rates", type=float, nargs="+", help="input rates in Hz instead of each corner's own")
    parser.add_argument("--jobs", type=int, default=2, help="concurrent ngspice runs, at most 2")
    kit.condition_options(parser)
    args = parser.parse_args()
    condition = {key: value for key, value in (("vdd", args.vdd), ("temp", args.temp), ("passives", args.passives))
                 if value is not None}
    for corner in args.corners:
        if corner not in kit.CORNERS:
            raise sm.MeasureError(f"unknown corner {corner!r}")
    cases = [(corner, seed, rate) for corner in args.corners for rate in (args.rates or RATES[corner])
             for seed in args.seeds]
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        for label, figures, tables, missed in pool.map(lambda case: run_case(*case, args.parts, condition), cases):
            for key, value in figures.items():
                print(f"sense_{key}_{label} = {value:.4f}", flush=True)
            print_signs(label, tables)
            for line in missed:
                print(f"sense: {line}", file=sys.stderr, flush=True)
            failures += missed
    if failures:
        raise sm.MeasureError(f"{len(failures)} parts failed")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, sm.MeasureError, OSError) as error:
        print(f"sense: {error}", file=sys.stderr)
        sys.exit(1)
