#!/usr/bin/env python3
"""Quadrature and duty of the transistor core at 800 MHz after a trim searched on the fitted model."""

import argparse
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

DECK = ROOT / "benches" / "quad.sp"
FIN = 800e6
DUTY_IN = 0.45

# the core's settled vdcc less the DCC bench's, seed 1 by hand
VDCC_CORE_SHIFT_V = {"tt": -0.025, "ss": -0.020, "ff": -0.023}

# cycle plan, in input cycles, from the probe runs at tt
SETTLE = 36
READ = 12
READ_SWAPPED = 24
READ_CODE = 52
# before and after trim are read over windows of this length in swap 0
MEASURE = READ
FILTER_MEAN = 8
CHECK_CYCLES = 24
RESOLUTION_DEG = 0.2
BLOCK = 8
MODEL_CLK8 = 24
CHECK_DECISIONS = 2
FIT_SPAN_V = 0.25
FIT_PARTS = ("delay", "pump", "trim", "loop_capacitor", "detector", "sensor")

LATCH = ("xcore.xsense.lq", "xcore.xsense.lqb")
FILTERED = ("xcore.xsense.flq", "xcore.xsense.flqb")
PROBES = {"vctrl": "xcore.vctrl", "vdcc": "xcore.vdcc", "clk8": "clk8", "dec": "dec",
          "latch": LATCH[0], "latch_b": LATCH[1], "filtered": FILTERED[0], "filtered_b": FILTERED[1]}


class BenchError(RuntimeError):
    pass


def run_deck(corner, setting, seed, stop):
    """quad.sp with the corner's models, the preset band, vctrl and vdcc, and a stop beyond the plan."""
    title, body = DECK.read_text().split("\n", 1)
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        models = core_deck.model_lines(corner)
        body = re.sub(r"^\.include \.\./spice/(?!simq_core\.spice).*\n", "", body, flags=re.M)
    else:
        models = kit.header(corner, seed=seed, mismatch=True)
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    band = setting["band"]
    line = (f".param band0={band & 1} band1={band >> 1 & 1} band2={band >> 2 & 1} "
            f"vctrl_start={setting['vctrl_lock']:.4f} vdcc_start={setting['vdcc_settled']:.4f} "
            f"tstop={stop:.6g} steps={core_deck.steps_per_cycle(corner)}")
    body, count = re.subn(r"^\.param band0=.*$", line, body, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK}: the parameter line of band, vctrl and vdcc is missing")
    return f"{title}\n{models}{body}"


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

    def waves(self):
        waves = {"time": self.session.vector("time")}
        for name in qm.OUTPUTS:
            waves[name] = self.session.vector(f"v({name})")
        for key, net in PROBES.items():
            waves[key] = self.session.vector(f"v({net})")
        # a resumed transient repeats its last time point
        keep = np.append(np.diff(waves["time"]) > 0, True)
        return {key: value[keep] for key, value in waves.items()}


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


def sensor_window(core, waves, stop):
    """The sensor's reading against lane 0's mean interval error, and its last decisions, before stop.

    The reading is what the comparator sees, the filtered latch outputs over the last cycles. The
    latch reading beside it is the mean of the filters' inputs over the same cycles.
    """
    start = stop - FILTER_MEAN * core.period
    latch, error = latch_window(core, waves, start, stop)
    _, bits, inputs = qm.filtered_decisions(waves["time"], waves["clk8"], waves["dec"], waves["filtered"],
                                            waves["filtered_b"], core.vdd,
                                            stop - CHECK_CYCLES * core.period, stop)
    return {"reading": filtered_reading(core, waves, stop), "latch": latch, "error": error,
            "bits": bits, "inputs": inputs, "stop": stop}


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


def code_step(core, code):
    """Set a code and swap 0 together, read swap 0 once settled, then swap 1 after as long as at trim 0.

    A code step first kicks vctrl the wrong way and moves lane 0 by up to 2 degrees, and the
    filters' tail follows it for longer than the swap alone, so the swap 1 reading is taken after
    the same interval from its swap as at trim 0, where settling errors of the two match.
    """
    core.set_trim(code)
    core.set_level("vswap", 0)
    core.advance(READ_CODE)
    swap0 = sensor_window(core, core.waves(), core.now)
    core.set_level("vswap", 1)
    core.advance(READ_SWAPPED)
    swap1 = sensor_window(core, core.waves(), core.now)
    return swap0, swap1


def search(logic_sim, fit, folder, band, vctrl, vdcc, lane0_error, offsets):
    found = logic_sim.trim_search(fit, FIN, folder, band=band, vctrl=vctrl, vdcc=vdcc,
                                  lane0_error_deg=lane0_error, sensor_offset_deg=offsets, duty_in=DUTY_IN)
    code = int(found["trim"])
    if not -8 <= code <= 7:
        raise BenchError(f"the trim search returned code {code}")
    return found, code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", 1)),
                        help="mismatch seed when run by hand")
    args = parser.parse_args()
    corner, vdd, _, _, folder = core_deck.environment(FIN)
    if "SIGNOFF_DIR" not in os.environ:
        folder = ROOT / "build" / "quad" / f"{corner}_seed{args.seed}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / FIN
    started = clock.time()
    # by hand, the sample's models and the extracted line for the fit and the deck alike
    if "SIGNOFF_HEADER" not in os.environ:
        core_deck.hand_inputs(corner, args.seed, folder)

    setting = dict(core_deck.preset(corner, FIN))
    for key in ("band", "vctrl_lock", "vdcc_settled"):
        if key not in setting:
            raise BenchError(f"the {corner} preset at 800 MHz has no {key}")
    setting["vdcc_settled"] += VDCC_CORE_SHIFT_V.get(corner, 0.0)
    band = setting["band"]
    try:
        from simq import logic_sim
    except ImportError as exc:
        raise BenchError(f"the logic runner simq.logic_sim is missing: {exc}") from exc

    fit = restricted_fit(corner, band, setting["vctrl_lock"], folder / "fit")
    fitted = clock.time()
    note("fit measured", started)

    plan = SETTLE + READ + READ_SWAPPED + READ_CODE + READ_SWAPPED + BLOCK
    deck = folder / "quad_run.sp"
    deck.write_text(run_deck(corner, setting, args.seed, plan * period))
    with ngshared.Session(folder) as session:
        session.source(deck)
        session.save([f"v({name})" for name in qm.OUTPUTS]
                     + [f"v({net})" for net in PROBES.values()])
        core = Core(session, vdd, period)

        # trim 0 in both swap states
        core.advance(SETTLE + READ)
        waves = core.waves()
        swap0 = sensor_window(core, waves, core.now)
        vctrl = qm.period_mean(waves["time"], waves["vctrl"], period, core.now - BLOCK * period, core.now)
        vdcc = qm.period_mean(waves["time"], waves["vdcc"], period, core.now - BLOCK * period, core.now)
        core.set_level("vswap", 1)
        core.advance(READ_SWAPPED)
        waves = core.waves()
        swap1 = sensor_window(core, waves, core.now)
        untrimmed, before = qm.quadrature(waves["time"], waves, vdd, period, SETTLE * period,
                                     (SETTLE + MEASURE) * period, MEASURE - 1)
        note("read at trim 0", started)

        # the search on the model with the offsets of the trim 0 readings
        error0 = (swap0["error"] + swap1["error"]) / 2
        own = model_predictions(fit, band, vctrl, vdcc, None, 0.0, (0.0, 0.0))["own_error"]
        lane0_error = error0 - own
        offsets = qm.sensor_offsets(swap0["reading"], swap1["reading"], swap0["error"], swap1["error"])
        found, code = search(logic_sim, fit, folder / "logic", band, vctrl, vdcc, lane0_error, offsets)
        note(f"code {code} from t0 {found['t0']} and t1 {found['t1']}", started)
        predicted = model_predictions(fit, band, vctrl, vdcc, code, lane0_error, offsets)

        # the rows in swap 0 at the code, then the decisions in swap 1
        check0, check1 = code_step(core, code)
        measure_start = check0["stop"] - MEASURE * period
        measure_stop = check0["stop"]
        waves = core.waves()
        trimmed, means = qm.quadrature(waves["time"], waves, vdd, period, measure_start, measure_stop,
                                       MEASURE - 1)
        edges = qm.intervals(waves["time"], waves, vdd, period, measure_start, measure_stop, MEASURE - 1)
        duty_low, duty_high, _ = qm.duty_range(waves["time"], waves, vdd, measure_start, measure_stop,
                                               MEASURE - 1)
        drift = np.ptp(qm.block_means(waves["time"], waves["vdcc"], period, SETTLE * period, BLOCK, "vdcc"))
        cycles = core.cycles
        points = len(waves["time"]) / cycles

    # the code's move of lane 0 over the two equal windows in swap 0, read before vdcc is flat
    lane0_before = (before["lane0_q_after_i"] + before["lane0_qb_after_ib"]) / 2
    lane0_after = (means["lane0_q_after_i"] + means["lane0_qb_after_ib"]) / 2
    steps = {}
    if code != 0:
        from simq import model

        steps["deg_per_lsb_measured"] = qm.deg_per_lsb(lane0_before, lane0_after, code)
        steps["deg_per_lsb_model"] = model.trim_step_deg(fit, FIN, band, code)

    checked, failures, short = 0, 0, []
    for swap, window in ((0, check0), (1, check1)):
        bits, inputs = window["bits"][-CHECK_DECISIONS:], window["inputs"][-CHECK_DECISIONS:]
        if len(bits) < CHECK_DECISIONS:
            short.append(f"only {len(bits)} decisions at the code in swap {swap}")
        counted, failed = qm.decision_check(bits, inputs, predicted["bits"][swap], RESOLUTION_DEG)
        checked += counted
        failures += failed

    figures = {
        "error_deg": trimmed,
        "untrimmed_deg": untrimmed,
        "duty_min_pct": duty_low,
        "duty_max_pct": duty_high,
        "trim_code": code,
        "t0": found["t0"],
        "t1": found["t1"],
        "sensor_offset0_deg": offsets[0],
        "sensor_offset1_deg": offsets[1],
        "lane0_error_deg": lane0_error,
        "lane0_untrimmed_mean_deg": error0,
        "lane0_trimmed_mean_deg": lane0_after,
        "lane0_before_trim_deg": lane0_before,
        **steps,
        "model_trimmed_mean_deg": predicted["error_swap0"],
        "sensor_reading0_deg": swap0["reading"],
        "sensor_reading1_deg": swap1["reading"],
        "sensor_error0_deg": swap0["error"],
        "sensor_error1_deg": swap1["error"],
        "sensor_latch0_deg": swap0["latch"],
        "sensor_latch1_deg": swap1["latch"],
        "sensor_code_reading0_deg": check0["reading"],
        "sensor_code_reading1_deg": check1["reading"],
        "sensor_code_input0_deg": check0["inputs"][-1],
        "sensor_code_input1_deg": check1["inputs"][-1],
        "sensor_code_dec0": check0["bits"][-1],
        "sensor_code_dec1": check1["bits"][-1],
        "model_code_dec0": predicted["bits"][0],
        "model_code_dec1": predicted["bits"][1],
        "sensor_check_resolution_deg": RESOLUTION_DEG,
        "sensor_checked": checked,
        "sensor_check_failures": failures,
        "vctrl_trim0_v": vctrl,
        "vdcc_trim0_v": vdcc,
        "vdcc_span_mv": drift * 1e3,
        "cycles_run": cycles,
        "points_per_cycle": points,
        "transient_s": core.seconds,
        "fit_s": fitted - started,
        "run_s": clock.time() - started,
    }
    for name, mean in means.items():
        figures[f"{name}_deg"] = mean
        figures[f"{name}_worst_edge_deg"] = qm.worst_edge(edges[name])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not steps:
        print("# code 0 was chosen, so the run has no code step to read degrees per LSB from")
    if short:
        raise BenchError("; ".join(short))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, phase.WaveformError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
