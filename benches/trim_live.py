#!/usr/bin/env python3
"""Trim searched live by simq_logic in d_cosim on the transistor core, against the model-guided code."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import quad  # noqa: E402
from simq import core_deck, kit, ngshared, phase  # noqa: E402
from simq import quad_measure as qm  # noqa: E402

DECK = ROOT / "benches" / "trim_live.sp"
WRAPPER = ROOT / "benches" / "trim_live_wrapper.sv"
FIN = quad.FIN

# logic timing and cycle plan
SETTLE = 3
WAIT = 1
CHUNK = 8
CAP = 640
READ = 16
SHORTEST = 0.2e-9

STATE_BITS = ("trim0", "trim1", "trim2", "trim3", "swap", "sel0", "sel1", "sel2")
SEL_INNER_LOW = 3
SEL_WINDOW_LOW = 1


def compile_wrapper(folder, band):
    tool = shutil.which("iverilog")
    if tool is None:
        raise quad.BenchError("iverilog is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == "simq_logic" for path in sources):
        raise quad.BenchError(f"{ROOT / 'rtl'} holds no simq_logic.sv")
    command = [tool, "-g2012", "-o", str(folder / "trim_live_wrapper"), "-s", "trim_live_wrapper",
               f"-Ptrim_live_wrapper.BAND={band}", f"-Ptrim_live_wrapper.SETTLE={SETTLE}",
               f"-Ptrim_live_wrapper.WAIT={WAIT}", str(WRAPPER)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise quad.BenchError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")


def run_deck(corner, setting, seed, stop):
    title, body = DECK.read_text().split("\n", 1)
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        models = core_deck.model_lines(corner)
        body = re.sub(r"^\.include \.\./spice/(?!simq_core\.spice).*\n", "", body, flags=re.M)
    else:
        models = kit.header(corner, seed=seed, mismatch=True)
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    line = (f".param vctrl_start={setting['vctrl_lock']:.4f} vdcc_start={setting['vdcc_settled']:.4f} "
            f"tstop={stop:.6g}")
    body, count = re.subn(r"^\.param vctrl_start=.*$", line, body, count=1, flags=re.M)
    if count != 1:
        raise quad.BenchError(f"{DECK}: the parameter line of vctrl and vdcc is missing")
    return f"{title}\n{models}{body}"


def steps(runs):
    """Windows of the two searches' first steps and the codes found, from the logic's outputs."""
    def fields(value):
        return {"trim": qm.signed(value & 0xF), "swap": value >> 4 & 1, "sel": value >> 5}

    states = [(start, stop, fields(value)) for start, stop, value in runs]
    acquire = next((k for k, (_, _, f) in enumerate(states) if f["sel"] == SEL_INNER_LOW), None)
    if acquire is None:
        raise quad.BenchError("the logic never reached the acquire step")
    found = {"steps": []}
    for k in range(acquire + 1, len(states)):
        start, stop, f = states[k]
        if f["sel"] == 0 and f["trim"] == 0 and f"first{f['swap']}" not in found:
            found[f"first{f['swap']}"] = (start, stop)
        if f["sel"] == 0:
            found[f"t{f['swap']}"] = f["trim"]
            found["steps"].append((start, stop, f["swap"]))
        if f["sel"] == SEL_WINDOW_LOW:
            found["code"] = f["trim"]
            break
    for key in ("first0", "first1", "t0", "t1", "code"):
        if key not in found:
            raise quad.BenchError(f"the live search shows no {key} (states {[f for _, _, f in states]})")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", 1)),
                        help="mismatch seed when run by hand")
    args = parser.parse_args()
    corner, vdd, _, _, folder = core_deck.environment(FIN)
    if "SIGNOFF_DIR" not in os.environ:
        folder = ROOT / "build" / "trim_live" / f"{corner}_seed{args.seed}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / FIN
    started = clock.time()

    setting = core_deck.preset(corner, FIN)
    for key in ("band", "vctrl_lock", "vdcc_settled"):
        if key not in setting:
            raise quad.BenchError(f"the {corner} preset at 800 MHz has no {key}")
    band = setting["band"]
    try:
        from simq import logic_sim
    except ImportError as exc:
        raise quad.BenchError(f"the logic runner simq.logic_sim is missing: {exc}") from exc
    fit = quad.restricted_fit(corner, band, setting["vctrl_lock"], folder / "fit")
    compile_wrapper(folder, band)

    deck = folder / "trim_live_run.sp"
    deck.write_text(run_deck(corner, setting, args.seed, (CAP + CHUNK) * period))
    with ngshared.Session(folder) as session:
        session.source(deck)
        session.save([f"v({name})" for name in ("lane0_i", "lane0_ib", "lane0_q", "lane0_qb")]
                     + [f"v({net})" for net in quad.PROBES.values()]
                     + [f"v({name})" for name in STATE_BITS + ("trim_done",)])
        core = quad.Core(session, vdd, period)
        while True:
            core.advance(CHUNK)
            if session.vector("v(trim_done)")[-1] > vdd / 2:
                break
            if core.cycles >= CAP:
                raise quad.BenchError(f"the live search did not finish within {CAP} cycles")
        waves = {"time": session.vector("time")}
        for name in ("lane0_i", "lane0_ib", "lane0_q", "lane0_qb") + STATE_BITS:
            waves[name] = session.vector(f"v({name})")
        for key, net in quad.PROBES.items():
            waves[key] = session.vector(f"v({net})")
        keep = np.append(np.diff(waves["time"]) > 0, True)
        waves = {key: value[keep] for key, value in waves.items()}
        cycles = core.cycles

    found = steps(qm.segments(waves["time"], [waves[name] for name in STATE_BITS], vdd, SHORTEST))
    # every search step gives the settled sensor reading at a known error, the first ones at trim 0
    points = {0: [], 1: []}
    untrimmed = []
    for start, stop, swap in found["steps"]:
        if stop - start < (READ + 1) * period:
            raise quad.BenchError(f"a search step at {start:.4e} s lasts {(stop - start) / period:.1f} "
                                  f"cycles, fewer than {READ + 1}")
        end = start + np.floor((stop - start) / period) * period
        error = quad.latch_window(core, waves, end - READ * period, end)[1]
        points[swap].append((quad.filtered_reading(core, waves, end), error))
        if (start, stop) == found[f"first{swap}"]:
            untrimmed.append(points[swap][-1][1])
    lines = [qm.sensor_line([error for _, error in points[swap]], [reading for reading, _ in points[swap]],
                            f"sensor with swap {swap}") for swap in (0, 1)]
    offsets = qm.line_offsets(*lines)
    error0 = float(np.mean(untrimmed))
    own = quad.model_predictions(fit, band, setting["vctrl_lock"], setting["vdcc_settled"], None, 0.0,
                                 offsets)["own_error"]
    vctrl = float(np.mean(waves["vctrl"][waves["time"] >= found["first0"][0]]))
    vdcc = float(np.mean(waves["vdcc"][waves["time"] >= found["first0"][0]]))
    search = logic_sim.trim_search(fit, FIN, folder / "logic", band=band, vctrl=vctrl, vdcc=vdcc,
                                   lane0_error_deg=error0 - own, sensor_offset_deg=offsets,
                                   duty_in=quad.DUTY_IN)

    figures = {
        "live_code": found["code"],
        "live_t0": found["t0"],
        "live_t1": found["t1"],
        "model_code": search["trim"],
        "model_t0": search["t0"],
        "model_t1": search["t1"],
        "code_difference_lsb": abs(found["code"] - int(search["trim"])),
        "sensor_offset0_deg": offsets[0],
        "sensor_offset1_deg": offsets[1],
        "sensor_slope0": lines[0][0],
        "sensor_slope1": lines[1][0],
        "lane0_error_deg": error0 - own,
        "lane0_untrimmed_mean_deg": error0,
        "cycles_run": cycles,
        "run_s": clock.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, phase.WaveformError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"trim_live bench failed: {error}", file=sys.stderr)
        sys.exit(1)
