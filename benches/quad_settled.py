#!/usr/bin/env python3
"""Quadrature and duty of the transistor core at 800 MHz, read once every slow node is flat, after a trim searched on the model at the run's own degrees a code."""

import argparse
import copy
import json
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import core_deck, kit, ngshared, phase  # noqa: E402
from simq import quad_measure as qm  # noqa: E402

DECK = ROOT / "benches" / "quad_settled.sp"
PRESETS = ROOT / "benches" / "quad_presets.json"
EXTRACTED = ROOT / "build" / "extracted" / "simq_delay_line.spice"
FIN = 800e6
DUTY_IN = 0.45

# blocks of one clk8 period, flat when two successive block means change by less than these
BLOCK = 8
FLAT_COUNT = 2
VCTRL_FLAT_V = 0.5e-3
VDCC_FLAT_V = 0.3e-3

# caps in cycles: from the start, after a code step, and for a filter to settle after it is set
START_CAP = 144
STEP_CAP = 120
FILTER_CAP = 48

# the start's first block is not judged, and vdcc is set to its settling level once after the
# probe blocks if it still moves
START_MIN = 24
VDCC_PROBE_BLOCKS = 4
VDCC_FORCE_V = 1.0e-3
VDCC_FORCE_MAX_V = 0.015
VDCC_SETTINGS = 3

HOLD = 2
WINDOW = 16
FILTER_MEAN = 8
SWAP_DISCARD = 8
SWAP_SKIP = 2
DECIDE = 20
FILTER_RESIDUAL_DEG = 0.05
PROBE_CODE = 2
RESOLUTION_DEG = 0.2
MODEL_CLK8 = 24
CHECK_DECISIONS = 2
FIT_SPAN_V = 0.25
FIT_PARTS = ("delay", "pump", "trim", "loop_capacitor", "detector", "sensor")

LATCH = ("xcore.xsense.lq", "xcore.xsense.lqb")
FILTERED = ("xcore.xsense.flq", "xcore.xsense.flqb")
PROBES = {"vctrl": "xcore.vctrl", "vdcc": "xcore.vdcc", "clk8": "clk8", "dec": "dec",
          "latch": LATCH[0], "latch_b": LATCH[1], "filtered": FILTERED[0], "filtered_b": FILTERED[1],
          "dump": "xcore.xpump.dump", "dummy": "xcore.xdcc.dummy",
          "flq1": "xcore.xsense.flq1", "flq": "xcore.xsense.flq",
          "flqb1": "xcore.xsense.flqb1", "flqb": "xcore.xsense.flqb"}
STARTS = ("vctrl", "dump", "vdcc", "dummy", "flq1", "flq", "flqb1", "flqb")


class BenchError(RuntimeError):
    pass


class NotSettled(BenchError):
    pass


def deck_files():
    """Spice files that a run of the deck simulates, relative to the project's root."""
    files = ["benches/quad_settled.sp", "spice/simq_core.spice"]
    files += [f"spice/{leaf}.spice" for leaf in core_deck.LEAVES if leaf != "simq_delay_line"]
    return files


def run_deck(corner, band, starts, swap, seed, stop, mismatch=True):
    """quad_settled.sp with the corner's models, the band, every slow node's start and a stop beyond the plan.

    Run by hand, the deck takes the line from its extraction, as signoff does.
    """
    title, body = DECK.read_text().split("\n", 1)
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        models = core_deck.model_lines(corner)
        body = re.sub(r"^\.include \.\./spice/(?!simq_core\.spice).*\n", "", body, flags=re.M)
    else:
        if not EXTRACTED.is_file():
            raise FileNotFoundError(f"{EXTRACTED} is missing; make extract writes the line's extraction")
        models = kit.header(corner, seed=seed, mismatch=mismatch)
        body = body.replace(".include ../spice/simq_delay_line.spice", f".include {EXTRACTED}")
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    missing = [name for name in STARTS if name not in starts]
    if missing:
        raise BenchError(f"no start for {', '.join(missing)}")
    values = " ".join(f"{name}_start={starts[name]:.5f}" for name in STARTS)
    line = (f".param band0={band & 1} band1={band >> 1 & 1} band2={band >> 2 & 1} {values}\n"
            f"+ swap_start={swap} hold=1 tstop={stop:.6g}")
    body, count = re.subn(r"^\.param band0=.*\n\+ .*$", line, body, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK}: the parameter lines of band and the slow nodes' starts are missing")
    return f"{title}\n{models}{body}"


def presets(corner, path=PRESETS):
    """The settled levels of the nominal core at this corner, checked against the tree."""
    from simq import provenance

    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing; benches/quad_presets.py writes it")
    table = json.loads(Path(path).read_text())
    if corner not in table.get("corners", {}):
        raise KeyError(f"{path} has no corner {corner}")
    entry = table["corners"][corner]
    changed = provenance.differences(entry["sources"])
    if changed:
        raise BenchError(f"{path} ({corner}) is stale: {'; '.join(changed)}")
    return entry


class Core:
    """The running transistor core, advanced a whole number of input cycles at a time."""

    def __init__(self, session, vdd, period):
        self.session, self.vdd, self.period = session, vdd, period
        self.cycles = 0
        self.seconds = 0.0

    @property
    def now(self):
        return self.cycles * self.period

    def advance(self, cycles):
        self.cycles += cycles
        started = clock.perf_counter()
        self.session.run_until(self.now)
        self.seconds += clock.perf_counter() - started

    def set_level(self, source, bit):
        self.session.alter(source, self.vdd if bit else 0.0)

    def set_trim(self, code):
        for bit in range(4):
            self.set_level(f"vtrim{bit}", (code & 0xF) >> bit & 1)

    def release(self):
        """Open every hold of the start."""
        for control in ("vforce_loop", "vforce_dcc", "vforce_filters"):
            self.set_level(control, 0)

    def force(self, control, levels):
        """Hold nodes at the given levels through the deck's switches for one cycle, then let go."""
        for source, level in levels.items():
            self.session.alter(source, level)
        self.set_level(control, 1)
        self.advance(1)
        self.set_level(control, 0)

    def waves(self):
        waves = {"time": self.session.vector("time")}
        for name in qm.OUTPUTS:
            waves[name] = self.session.vector(f"v({name})")
        for key, net in PROBES.items():
            waves[key] = self.session.vector(f"v({net})")
        # a resumed transient repeats its last time point
        keep = np.append(np.diff(waves["time"]) > 0, True)
        return {key: value[keep] for key, value in waves.items()}


def levels(core, waves, start, stop):
    """Means of the slow nodes and the sensor's readings over the whole cycles from start to stop."""
    found = {}
    for key in STARTS + ("latch", "latch_b"):
        found[key] = qm.period_mean(waves["time"], waves[key], core.period, start, stop, key)
    edges = np.arange(np.ceil(start / core.period - 1e-9), np.floor(stop / core.period + 1e-9)) * core.period
    for key in STARTS:
        found[f"{key}_at_cycle"] = float(np.mean(np.interp(edges, waves["time"], waves[key])))
    found["latch_deg"] = 90.0 * (found["latch"] - found["latch_b"]) / core.vdd
    found["filtered_deg"] = 90.0 * (found["flq"] - found["flqb"]) / core.vdd
    _, means = qm.quadrature(waves["time"], waves, core.vdd, core.period, start, stop,
                             int(round((stop - start) / core.period)) - 1, lanes=1)
    found["error_deg"] = (means["lane0_q_after_i"] + means["lane0_qb_after_ib"]) / 2
    return found


class Tracker:
    """Block means of the slow nodes since the run began, and flatness by count."""

    def __init__(self, core):
        self.core = core
        self.blocks = []
        self.waves = None

    def run(self, cycles):
        """Advance whole blocks and record each one's means."""
        if cycles % BLOCK:
            raise BenchError(f"{cycles} cycles are not whole blocks of {BLOCK}")
        for _ in range(cycles // BLOCK):
            self.core.advance(BLOCK)
            self.waves = self.core.waves()
            self.blocks.append(levels(self.core, self.waves, self.core.now - BLOCK * self.core.period,
                                      self.core.now))
            last = self.blocks[-1]
            print(f"cycle {self.core.cycles}: vctrl {last['vctrl']:.4f} V, vdcc {last['vdcc']:.5f} V, latch "
                  f"{last['latch_deg']:+.3f}, filtered {last['filtered_deg']:+.3f}, lane 0 {last['error_deg']:+.3f} degree",
                  file=sys.stderr, flush=True)
        return self.blocks[-1]

    def series(self, key, since=0):
        return [block[key] for block in self.blocks[since:]]

    def flat(self, since=0):
        return (qm.flat_by_count(self.series("vctrl", since), VCTRL_FLAT_V, FLAT_COUNT)
                and qm.flat_by_count(self.series("vdcc", since), VDCC_FLAT_V, FLAT_COUNT))

    def settle(self, label, minimum, cap, since=None):
        """Run blocks until vctrl and vdcc are flat by count, at least minimum cycles and at most cap."""
        first = len(self.blocks) if since is None else since
        begun = self.core.cycles
        while True:
            self.run(BLOCK)
            elapsed = self.core.cycles - begun
            if elapsed >= minimum and self.flat(first):
                return elapsed
            if elapsed >= cap:
                last = self.blocks[-1]
                changes = {key: np.diff(self.series(key, first))[-FLAT_COUNT:] * 1e3 for key in ("vctrl", "vdcc")}
                raise NotSettled(f"{label}: vctrl and vdcc not flat within {cap} cycles (last block changes "
                                 f"{np.round(changes['vctrl'], 2).tolist()} and {np.round(changes['vdcc'], 2).tolist()} mV, "
                                 f"at {last['vctrl']:.4f} and {last['vdcc']:.4f} V)")


def latch_window(core, waves, start, stop):
    """Latch reading and lane 0's mean interval error over the whole cycles from start to stop."""
    reading = qm.latch_reading_deg(waves["time"], waves["latch"], waves["latch_b"], core.vdd,
                                   core.period, start, stop)
    _, means = qm.quadrature(waves["time"], waves, core.vdd, core.period, start, stop,
                             int(round((stop - start) / core.period)) - 1, lanes=1)
    return reading, (means["lane0_q_after_i"] + means["lane0_qb_after_ib"]) / 2


def filtered_reading(core, waves, stop):
    """The comparator's input in degrees, from the filtered latch outputs over the last cycles before stop."""
    start = stop - FILTER_MEAN * core.period
    high = qm.period_mean(waves["time"], waves["filtered"], core.period, start, stop, "filtered latch output")
    low = qm.period_mean(waves["time"], waves["filtered_b"], core.period, start, stop, "filtered complement")
    return 90.0 * (high - low) / core.vdd


def note(text, started):
    print(f"{clock.time() - started:.0f} s: {text}", file=sys.stderr, flush=True)


def restricted_fit(corner, band, vctrl, folder):
    """This corner's loop blocks at the preset band near lock, measured on this run's own models.

    The trim search holds the model until preset is released at the forced band, and the latch
    reading does not depend on i's duty, so neither the reset band nor the preset and dcc parts
    are measured.
    """
    try:
        from simq import fit
    except ImportError as exc:
        raise BenchError(f"the block fit module simq.fit is missing: {exc}") from exc

    return fit.measure(corner, folder, bands=[band], vctrl=(vctrl - FIT_SPAN_V, vctrl + FIT_SPAN_V),
                       parts=FIT_PARTS)


def model_predictions(fit, band, vctrl, vdcc, code, lane0_error, offsets):
    """The model's error at trim 0 and at the code, and its settled decisions at the code in each swap state."""
    from simq import model

    dcc_en = 1 if "dcc" in fit else 0
    locked = model.lock_vctrl(fit, FIN, band, 0)
    if locked is None:
        raise BenchError(f"band {band} does not lock at trim 0 in the fitted tables")
    probe = model.Loop(fit, FIN, vctrl=locked)
    own = 360.0 * sum(probe.delays(band, locked)) / 2 / probe.period - 90.0
    predicted = {"own_error": own}
    if code is None:
        return predicted
    bits = {}
    for swap in (1, 0):
        loop = model.Loop(fit, FIN, vctrl=vctrl, vdcc=vdcc, lane0_error_deg=lane0_error,
                          sensor_offset_deg=offsets, duty_in=DUTY_IN)
        trail = [loop.clk8_cycle(band=band, trim=code, swap=swap, preset=0, dcc_en=dcc_en, sel=0, pd=0)
                 for _ in range(MODEL_CLK8)]
        if len(set(trail[-CHECK_DECISIONS:])) != 1:
            raise BenchError(f"the model's decision at code {code}, swap {swap} does not settle: {trail}")
        bits[swap] = trail[-1]
        predicted[f"error_swap{swap}"] = loop.phase_deg - 90.0
    predicted["bits"] = bits
    return predicted


def scaled_fit(fit, band, code, measured):
    """A copy of the fit whose trim currents give the measured degrees a code."""
    from simq import model

    scaled = copy.deepcopy(fit)
    for _ in range(4):
        own = model.trim_step_deg(scaled, FIN, band, code)
        if own * measured <= 0:
            raise BenchError(f"the trim moves lane 0 by {measured:+.3f} degree a code where the model "
                             f"moves it by {own:+.3f}")
        if abs(own / measured - 1) < 0.005:
            return scaled, own
        table = scaled["trim"]
        table["current_a"] = [[value * measured / own for value in row] for row in table["current_a"]]
    raise BenchError(f"the scaled trim gives {own:.3f} degree a code against {measured:.3f} measured")


def search(logic_sim, fit, folder, band, vctrl, vdcc, lane0_error, offsets):
    found = logic_sim.trim_search(fit, FIN, folder, band=band, vctrl=vctrl, vdcc=vdcc,
                                  lane0_error_deg=lane0_error, sensor_offset_deg=offsets, duty_in=DUTY_IN)
    code = int(found["trim"])
    if not -8 <= code <= 7:
        raise BenchError(f"the trim search returned code {code}")
    return found, code


def start(core, tracker, figures):
    """Settle from the presets, setting vdcc to its settling level whenever it still moves after a probe."""
    begun = core.cycles
    tracker.run(VDCC_PROBE_BLOCKS * BLOCK)
    since, forces = 0, 0
    while True:
        elapsed = core.cycles - begun
        if elapsed >= START_MIN and tracker.flat(since):
            figures["vdcc_settings"] = forces
            return elapsed
        if elapsed >= START_CAP:
            figures["vdcc_settings"] = forces
            raise NotSettled(f"start: vctrl and vdcc not flat within {START_CAP} cycles (vdcc "
                             f"{np.round(np.diff(tracker.series('vdcc', since))[-FLAT_COUNT:] * 1e3, 2).tolist()} mV "
                             f"a block at {tracker.blocks[-1]['vdcc']:.4f} V)")
        series = tracker.series("vdcc", since)
        if (forces < VDCC_SETTINGS and len(series) >= VDCC_PROBE_BLOCKS
                and not qm.flat_by_count(series, VDCC_FLAT_V, FLAT_COUNT)):
            last = tracker.blocks[-1]
            try:
                level = qm.settling_level(series)
            except qm.MeasureError:
                level = last["vdcc"]
            if VDCC_FORCE_V < abs(level - last["vdcc"]) <= VDCC_FORCE_MAX_V:
                core.force("vforce_dcc", {"vforce_vdcc": level, "vforce_dummy": level + last["dummy"] - last["vdcc"]})
                forces += 1
                figures[f"vdcc_set{forces}_from_v"] = last["vdcc"]
                figures[f"vdcc_set{forces}_to_v"] = level
                since = len(tracker.blocks)
        tracker.run(BLOCK)


def decided(core, waves_start):
    """Decisions in the window from waves_start, with the filter's residual against the latch there."""
    waves = core.waves()
    stop = waves_start + WINDOW * core.period
    window = levels(core, waves, waves_start, stop)
    _, bits, inputs = qm.filtered_decisions(waves["time"], waves["clk8"], waves["dec"], waves["filtered"],
                                            waves["filtered_b"], core.vdd, waves_start, stop)
    return {"bits": bits, "inputs": inputs, "residual": window["filtered_deg"] - window["latch_deg"],
            "window": window, "waves": waves, "start": waves_start, "stop": stop}


def settled_decisions(core, tracker, label, ripple, skip=0):
    """Set the filters to the latch's means over the last block, then take decisions once the filter is settled.

    ripple holds each filter node's level at a cycle's start less its mean, in the nominal core,
    and skip leaves out the block's first cycles, in which a swap's first set and reset edges arrive.
    """
    waves = tracker.waves
    start = core.now - (BLOCK - skip) * core.period
    means = {key: qm.period_mean(waves["time"], waves[key], core.period, start, core.now, key)
             for key in ("latch", "latch_b")}
    targets = {f"vforce_{node}": means[key] + ripple[node]
               for node, key in (("flq1", "latch"), ("flq", "latch"), ("flqb1", "latch_b"), ("flqb", "latch_b"))}
    core.force("vforce_filters", targets)
    begun = core.cycles
    while True:
        first = core.now
        tracker.run(WINDOW)
        core.advance(BLOCK // 2)
        found = decided(core, first)
        if abs(found["residual"]) <= FILTER_RESIDUAL_DEG and len(found["bits"]) >= CHECK_DECISIONS:
            found["cycles"] = core.cycles - begun + 1
            return found
        if core.cycles - begun >= FILTER_CAP:
            raise NotSettled(f"{label}: the filter's residual reads {found['residual']:+.3f} degree "
                             f"{core.cycles - begun} cycles after it was set, beyond {FILTER_RESIDUAL_DEG}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", 1)),
                        help="mismatch seed when run by hand")
    args = parser.parse_args()
    corner, vdd, _, _, folder = core_deck.environment(FIN)
    if "SIGNOFF_DIR" not in os.environ:
        folder = ROOT / "build" / "quad_settled" / f"{corner}_seed{args.seed}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / FIN
    started = clock.time()
    figures = {}
    if "SIGNOFF_HEADER" not in os.environ:
        core_deck.hand_inputs(corner, args.seed, folder)

    entry = presets(corner)
    band, first_swap = entry["band"], entry["start_swap"]
    if first_swap != 1:
        raise BenchError(f"the {corner} presets start in swap {first_swap}, and the plan starts in swap 1")
    starts = entry["starts"]["swap1"]
    ripple = {swap: {node: entry["starts"][f"swap{swap}"][node] - entry["means"][f"swap{swap}"][node]
                     for node in ("flq1", "flq", "flqb1", "flqb")} for swap in (0, 1)}
    try:
        from simq import logic_sim, model
    except ImportError as exc:
        raise BenchError(f"the logic runner simq.logic_sim is missing: {exc}") from exc

    fit = restricted_fit(corner, band, entry["means"]["swap1"]["vctrl"], folder / "fit")
    figures["fit_s"] = clock.time() - started
    note("fit measured", started)

    stop = (START_CAP + 2 * STEP_CAP + 2 * FILTER_CAP + 4 * WINDOW + 64) * period
    deck = folder / "quad_run.sp"
    deck.write_text(run_deck(corner, band, starts, 1, args.seed, stop))
    counts = {}
    try:
        with ngshared.Session(folder) as session:
            session.source(deck)
            session.save([f"v({name})" for name in qm.OUTPUTS] + [f"v({net})" for net in PROBES.values()])
            core = Core(session, vdd, period)
            tracker = Tracker(core)

            # trim 0 in swap 1, from the presets held for the first cycles
            core.advance(HOLD)
            core.release()
            counts["start"] = HOLD + start(core, tracker, figures)
            swap1 = levels(core, tracker.waves, core.now - WINDOW * period, core.now)
            note(f"flat in swap 1 after {core.cycles} cycles", started)

            # trim 0 in swap 0; vctrl and vdcc stay flat through the swap
            core.set_level("vswap", 0)
            begun = core.cycles
            tracker.run(SWAP_DISCARD + WINDOW)
            if not tracker.flat():
                tracker.settle("trim 0 in swap 0", 0, STEP_CAP, 0)
            counts["swap0"] = core.cycles - begun
            waves = tracker.waves
            untrimmed_window = (core.now - WINDOW * period, core.now)
            swap0 = levels(core, waves, *untrimmed_window)
            before = qm.intervals(waves["time"], waves, vdd, period, *untrimmed_window, WINDOW - 1)
            duty_before = qm.duty_range(waves["time"], waves, vdd, *untrimmed_window, WINDOW - 1)

            # first search on the model's own degrees a code
            error0 = (swap0["error_deg"] + swap1["error_deg"]) / 2
            own = model_predictions(fit, band, swap0["vctrl"], swap0["vdcc"], None, 0.0, (0.0, 0.0))["own_error"]
            lane0_error = error0 - own
            offsets = qm.sensor_offsets(swap0["latch_deg"], swap1["latch_deg"], swap0["error_deg"],
                                        swap1["error_deg"])
            figures.update({"sensor_reading0_deg": swap0["latch_deg"], "sensor_reading1_deg": swap1["latch_deg"],
                            "sensor_error0_deg": swap0["error_deg"], "sensor_error1_deg": swap1["error_deg"],
                            "sensor_offset0_deg": offsets[0], "sensor_offset1_deg": offsets[1],
                            "lane0_untrimmed_mean_deg": error0, "lane0_error_deg": lane0_error,
                            "vctrl_trim0_v": swap0["vctrl"], "vdcc_trim0_v": swap0["vdcc"]})
            first, first_code = search(logic_sim, fit, folder / "logic", band, swap0["vctrl"], swap0["vdcc"],
                                       lane0_error, offsets)
            step = first_code if first_code else (PROBE_CODE if first["t0"] + first["t1"] >= 0 else -PROBE_CODE)
            figures.update({"first_code": first_code, "step_code": step})
            note(f"first code {first_code} (t0 {first['t0']}, t1 {first['t1']}), step to {step}", started)

            # the code step gives the transistors' own degrees a code
            core.set_trim(step)
            counts["step"] = tracker.settle(f"code {step}", 3 * BLOCK, STEP_CAP)
            at_step = levels(core, tracker.waves, core.now - WINDOW * period, core.now)
            measured = qm.deg_per_lsb(swap0["error_deg"], at_step["error_deg"], step)
            figures["deg_per_lsb_measured"] = measured
            figures["deg_per_lsb_model"] = model.trim_step_deg(fit, FIN, band, step)
            fit, figures["deg_per_lsb_search"] = scaled_fit(fit, band, step, measured)
            found, code = search(logic_sim, fit, folder / "logic", band, swap0["vctrl"], swap0["vdcc"],
                                 lane0_error, offsets)
            figures.update({"trim_code": code, "t0": found["t0"], "t1": found["t1"]})
            note(f"code {code} (t0 {found['t0']}, t1 {found['t1']}) at {measured:.3f} degree a code", started)
            if code != step:
                core.set_trim(code)
                counts["code"] = tracker.settle(f"code {code}", 3 * BLOCK, STEP_CAP)
            predicted = model_predictions(fit, band, swap0["vctrl"], swap0["vdcc"], code, lane0_error, offsets)

            # rows and decisions at the code in swap 0, then decisions in swap 1
            check0 = settled_decisions(core, tracker, f"code {code} in swap 0", ripple[0])
            counts["check0"] = check0["cycles"]
            core.set_level("vswap", 1)
            tracker.run(BLOCK)
            check1 = settled_decisions(core, tracker, f"code {code} in swap 1", ripple[1], SWAP_SKIP)
            counts["check1"] = BLOCK + check1["cycles"]
            waves = check0["waves"]
            after = qm.intervals(waves["time"], waves, vdd, period, check0["start"], check0["stop"], WINDOW - 1)
            duty_after = qm.duty_range(waves["time"], waves, vdd, check0["start"], check0["stop"], WINDOW - 1)
            span = tracker.series("vdcc")
            figures["vdcc_span_mv"] = (max(span[FLAT_COUNT:]) - min(span[FLAT_COUNT:])) * 1e3
            figures["points_per_cycle"] = len(check1["waves"]["time"]) / core.cycles
            figures["cycles_run"] = core.cycles
            figures["transient_s"] = core.seconds
    except NotSettled:
        figures.update({f"cycles_{key}": value for key, value in counts.items()})
        report(figures)
        raise

    checked, failures, short = 0, 0, []
    for swap, window in ((0, check0), (1, check1)):
        bits, inputs = window["bits"][-CHECK_DECISIONS:], window["inputs"][-CHECK_DECISIONS:]
        if len(bits) < CHECK_DECISIONS:
            short.append(f"only {len(bits)} decisions at the code in swap {swap}")
        counted, failed = qm.decision_check(bits, inputs, predicted["bits"][swap], RESOLUTION_DEG)
        checked += counted
        failures += failed
        figures[f"sensor_code_reading{swap}_deg"] = window["window"]["latch_deg"]
        figures[f"sensor_code_input{swap}_deg"] = inputs[-1]
        figures[f"sensor_code_dec{swap}"] = bits[-1]
        figures[f"model_code_dec{swap}"] = predicted["bits"][swap]
        figures[f"filter_residual{swap}_deg"] = window["residual"]

    figures.update({
        "error_deg": max(abs(qm.worst_edge(errors)) for errors in after.values()),
        "untrimmed_deg": max(abs(qm.worst_edge(errors)) for errors in before.values()),
        "duty_min_pct": duty_after[0],
        "duty_max_pct": duty_after[1],
        "untrimmed_duty_min_pct": duty_before[0],
        "untrimmed_duty_max_pct": duty_before[1],
        "lane0_trimmed_mean_deg": (np.mean(after["lane0_q_after_i"]) + np.mean(after["lane0_qb_after_ib"])) / 2,
        "model_trimmed_mean_deg": predicted["error_swap0"],
        "sensor_check_resolution_deg": RESOLUTION_DEG,
        "sensor_checked": checked,
        "sensor_check_failures": failures,
        "preset_dc_equality0_deg": entry["dc_equality_deg"]["swap0"],
        "preset_dc_equality1_deg": entry["dc_equality_deg"]["swap1"],
        "window_cycles": WINDOW,
    })
    figures.update({f"cycles_{key}": value for key, value in counts.items()})
    for name, errors in after.items():
        figures[f"{name}_deg"] = float(np.mean(errors))
        figures[f"{name}_worst_deg"] = qm.worst_edge(errors)
    for name in ("lane0_q_after_i", "lane0_qb_after_ib"):
        figures[f"untrimmed_{name}_deg"] = float(np.mean(before[name]))
        figures[f"untrimmed_{name}_worst_deg"] = qm.worst_edge(before[name])
    figures["run_s"] = clock.time() - started
    report(figures)
    if short:
        raise BenchError("; ".join(short))
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, phase.WaveformError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"quad_settled bench failed: {error}", file=sys.stderr)
        sys.exit(1)
