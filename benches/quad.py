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

# cycle plan, in input cycles
BLOCK = 8
SETTLE_MIN = 24
SETTLE_MAX = 96
READ = 16
READ_SWAPPED = 32
READ_SKIP = 2
FILTER_MEAN = 8
CODE_SETTLE_MIN = 16
MEASURE = 20
CHECK = 24
CHECK_DECISIONS = 2
FLAT_V = 1e-3
FLAT_BLOCKS = 2
MODEL_CLK8 = 24
FIT_SPAN_V = 0.15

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
            f"tstop={stop:.6g}")
    body, count = re.subn(r"^\.param band0=.*$", line, body, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK}: the parameter line of band, vctrl and vdcc is missing")
    return f"{title}\n{models}{body}"


class Core:
    """The running transistor core, advanced a whole number of input cycles at a time."""

    def __init__(self, session, vdd, period, settle_cap=SETTLE_MAX, vdcc_flat=FLAT_V):
        self.session, self.vdd, self.period = session, vdd, period
        self.settle_cap = settle_cap
        self.flat = {"vctrl": FLAT_V, "vdcc": vdcc_flat}
        self.cycles = 0

    @property
    def now(self):
        return self.cycles * self.period

    def advance(self, cycles):
        self.cycles += cycles
        self.session.run_until(self.now)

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

    def settle(self, minimum):
        """Run until the block means of vctrl and vdcc are flat; the start of the run is returned."""
        first = self.now
        self.advance(minimum)
        while True:
            waves = self.waves()
            flat = all(qm.is_flat(qm.block_means(waves["time"], waves[key], self.period, first, BLOCK, key),
                                  self.flat[key], FLAT_BLOCKS) for key in ("vctrl", "vdcc"))
            if flat:
                return first
            if self.cycles - first / self.period >= self.settle_cap:
                drift = {key: float(np.max(np.abs(np.diff(qm.block_means(
                    waves["time"], waves[key], self.period, first, BLOCK, key)[-FLAT_BLOCKS - 1:])))) * 1e3
                    for key in ("vctrl", "vdcc")}
                raise BenchError(f"vctrl and vdcc were not flat within {self.settle_cap} cycles from cycle "
                                 f"{first / self.period:.0f} (last block changes up to {drift['vctrl']:.2f} "
                                 f"and {drift['vdcc']:.2f} mV against {self.flat['vctrl'] * 1e3:g} and "
                                 f"{self.flat['vdcc'] * 1e3:g} mV)")
            self.advance(BLOCK)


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


def sensor_window(core, waves, start, stop):
    """Readings of the sensor, lane 0's mean interval error and the decisions between start and stop.

    The filtered reading is what the comparator sees, so it stands for the sensor once the filters
    have settled. The latch reading is the mean of the filters' inputs over the same cycles, which
    the filters only reach at rest, because their first resistor loads the latch.
    """
    latch, error = latch_window(core, waves, start + READ_SKIP * core.period, stop)
    _, bits = qm.decisions(waves["time"], waves["clk8"], waves["dec"], core.vdd, start, stop)
    return {"reading": filtered_reading(core, waves, stop), "latch": latch, "error": error, "bits": bits}


def note(text, started):
    print(f"{clock.time() - started:.0f} s: {text}", file=sys.stderr, flush=True)


def restricted_fit(corner, band, vctrl, folder):
    """This corner's loop blocks near lock, measured on this run's own models."""
    try:
        from simq import fit
    except ImportError as exc:
        raise BenchError(f"the block fit module simq.fit is missing: {exc}") from exc
    from simq import model

    # the logic runner steps the model through the reset band before the forced band takes over,
    # so that band is measured too
    bands = sorted({band, model.RESET_BAND})
    return fit.measure(corner, folder, bands=bands, vctrl=(vctrl - FIT_SPAN_V, vctrl + FIT_SPAN_V),
                       parts=fit.PARTS)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", 1)),
                        help="mismatch seed when run by hand")
    parser.add_argument("--settle-cap", type=int, default=SETTLE_MAX,
                        help="cycles allowed for each settling, for runs by hand beyond the budget")
    parser.add_argument("--vdcc-flat-mv", type=float, default=FLAT_V * 1e3,
                        help="largest change of vdcc between blocks counted as flat, for diagnosis by hand")
    args = parser.parse_args()
    corner, vdd, _, _, folder = core_deck.environment(FIN)
    if "SIGNOFF_DIR" not in os.environ:
        folder = ROOT / "build" / "quad" / f"{corner}_seed{args.seed}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / FIN
    started = clock.time()

    setting = core_deck.preset(corner, FIN)
    for key in ("band", "vctrl_lock", "vdcc_settled"):
        if key not in setting:
            raise BenchError(f"the {corner} preset at 800 MHz has no {key}")
    band = setting["band"]
    try:
        from simq import logic_sim
    except ImportError as exc:
        raise BenchError(f"the logic runner simq.logic_sim is missing: {exc}") from exc

    fit = restricted_fit(corner, band, setting["vctrl_lock"], folder / "fit")
    fitted = clock.time()
    note("fit measured", started)

    plan = 2 * args.settle_cap + READ + READ_SWAPPED + MEASURE + CHECK + 2 * BLOCK
    deck = folder / "quad_run.sp"
    deck.write_text(run_deck(corner, setting, args.seed, plan * period))
    with ngshared.Session(folder) as session:
        session.source(deck)
        session.save([f"v({name})" for name in qm.OUTPUTS]
                     + [f"v({net})" for net in PROBES.values()])
        core = Core(session, vdd, period, args.settle_cap, args.vdcc_flat_mv * 1e-3)

        # settle and read at trim 0
        core.settle(SETTLE_MIN)
        flat = core.now
        note(f"flat at cycle {core.cycles}", started)
        waves = core.waves()
        vctrl = qm.period_mean(waves["time"], waves["vctrl"], period, flat - BLOCK * period, flat)
        vdcc = qm.period_mean(waves["time"], waves["vdcc"], period, flat - BLOCK * period, flat)
        core.advance(READ)
        core.set_level("vswap", 1)
        core.advance(READ_SWAPPED)
        waves = core.waves()
        swap0 = sensor_window(core, waves, flat, flat + READ * period)
        swap1 = sensor_window(core, waves, core.now - READ * period, core.now)
        untrimmed, _ = qm.quadrature(waves["time"], waves, vdd, period, flat, core.now,
                                     READ + READ_SWAPPED - 1)

        # fit this sample and search on the model
        offsets = qm.sensor_offsets(swap0["reading"], swap1["reading"], swap0["error"], swap1["error"])
        error0 = (swap0["error"] + swap1["error"]) / 2
        own = model_predictions(fit, band, vctrl, vdcc, None, 0.0, offsets)["own_error"]
        lane0_error = error0 - own
        search = logic_sim.trim_search(fit, FIN, folder / "logic", band=band, vctrl=vctrl, vdcc=vdcc,
                                       lane0_error_deg=lane0_error, sensor_offset_deg=offsets,
                                       duty_in=DUTY_IN)
        code = int(search["trim"])
        note(f"code {code} from t0 {search['t0']} and t1 {search['t1']}", started)
        if not -8 <= code <= 7:
            raise BenchError(f"the trim search returned code {code}")
        predicted = model_predictions(fit, band, vctrl, vdcc, code, lane0_error, offsets)

        # the chosen code on the same die, swap 1 then swap 0
        core.set_trim(code)
        core.settle(CODE_SETTLE_MIN)
        measure_start = core.now
        note(f"flat at the code at cycle {core.cycles}", started)
        core.advance(MEASURE)
        check1_stop = core.now
        core.set_level("vswap", 0)
        core.advance(CHECK)
        waves = core.waves()
        trimmed, means = qm.quadrature(waves["time"], waves, vdd, period, measure_start, core.now,
                                       MEASURE + CHECK - 1)
        duty_low, duty_high, _ = qm.duty_range(waves["time"], waves, vdd, measure_start, core.now,
                                               MEASURE + CHECK - 1)
        check1 = sensor_window(core, waves, measure_start, check1_stop)
        check0 = sensor_window(core, waves, check1_stop, core.now)
        cycles = core.cycles

    failures, short = 0, []
    for swap, window in ((1, check1), (0, check0)):
        bits = window["bits"][-CHECK_DECISIONS:]
        if len(bits) < CHECK_DECISIONS:
            short.append(f"only {len(bits)} decisions at the code in swap {swap}")
        failures += int(np.count_nonzero(bits != predicted["bits"][swap]))

    figures = {
        "error_deg": trimmed,
        "untrimmed_deg": untrimmed,
        "duty_min_pct": duty_low,
        "duty_max_pct": duty_high,
        "trim_code": code,
        "t0": search["t0"],
        "t1": search["t1"],
        "sensor_offset0_deg": offsets[0],
        "sensor_offset1_deg": offsets[1],
        "lane0_error_deg": lane0_error,
        "lane0_untrimmed_mean_deg": error0,
        "lane0_trimmed_mean_deg": (means["lane0_q_after_i"] + means["lane0_qb_after_ib"]) / 2,
        "model_trimmed_mean_deg": predicted["error_swap0"],
        "sensor_reading0_deg": swap0["reading"],
        "sensor_reading1_deg": swap1["reading"],
        "sensor_latch0_deg": swap0["latch"],
        "sensor_latch1_deg": swap1["latch"],
        "sensor_code_reading0_deg": check0["reading"],
        "sensor_code_reading1_deg": check1["reading"],
        "sensor_code_latch0_deg": check0["latch"],
        "sensor_code_latch1_deg": check1["latch"],
        "sensor_check_failures": failures,
        "sensor_code_dec0": check0["bits"][-1],
        "sensor_code_dec1": check1["bits"][-1],
        "model_code_dec0": predicted["bits"][0],
        "model_code_dec1": predicted["bits"][1],
        "vctrl_flat_v": vctrl,
        "vdcc_flat_v": vdcc,
        "flat_cycle": flat / period,
        "cycles_run": cycles,
        "fit_s": fitted - started,
        "run_s": clock.time() - started,
    }
    for name, mean in means.items():
        figures[f"{name}_deg"] = mean
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if short:
        raise BenchError("; ".join(short))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, phase.WaveformError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
