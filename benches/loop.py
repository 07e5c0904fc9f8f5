#!/usr/bin/env python3
"""Closed loop on transistors from a preset band and a vctrl 30 degrees off lock, every other slow node at its settled value, run until vctrl and vdcc are flat."""

import argparse
import json
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from simq import core_deck, fit, kit, line_measure, loop_measure, model, phase, provenance, spice  # noqa: E402

BLOCK_CYCLES = loop_measure.BLOCK_CYCLES
FLAT_BLOCKS = loop_measure.FLAT_BLOCKS
FLAT_MV = loop_measure.FLAT_MV
HOLD_CYCLES = loop_measure.HOLD_CYCLES
# about 6 minutes at one core; a run that is not flat by then fails
CAP_CYCLES = 200
# the deck stops on ngspice's block averages, which differ from the waveform's by a few tens of
# uV, so it asks for 0.1 mV more flatness than the reading does and a run that it stops reads
# flat from the waveform too (ff, 500 MHz: the deck stopped flat at 110 cycles where the
# waveform read flat only at 120, with no hold window left)
DECK_FLAT_MARGIN_MV = 0.1
DUTY_IN = 0.45

# the settled run starts at the lock vctrl and waits for the DCC, whose time constant reaches
# about 140 cycles, so vctrl and vdcc are held to a tighter flatness than the step run reads with
SETTLE_FLAT_MV = 0.3
SETTLE_CAP_CYCLES = 700
# the deck stops on ngspice's block averages, which differ from the waveform's by a few tens of
# uV, so the reading allows vctrl and vdcc 0.5 mV, and the dump node's block means dither by up to
# 0.6 mV about a flat mean. The sensor's filters are not judged: they still move by up to 40 mV a
# block when the loop is flat, with an 8-cycle pattern from clk8, and feed neither vctrl nor vdcc.
SETTLE_LIMITS_MV = {
    "vctrl": 0.5, "vdcc": 0.5, "dump_start": 1.0, "dummy_start": 1.0,
    **{name: None for name in loop_measure.SLOW[4:]},
}
CASES = tuple(f"{corner}_{rate}" for corner in ("tt", "ss", "ff") for rate in (500, 800))
SETTLED = core_deck.SETTLED
GENERATOR = "benches/loop.py --settle (make loop_settled)"

# the vctrl loop alone: trim 0 needs no trim table, vdcc does not move the model's delay, and the
# switched pump's table holds the detector's balance
MODEL_PARTS = ("delay", "line_lag", "pump", "loop_capacitor", "switched")
# the model overshoots the lock by up to 56 mV at ff, and the preset's release steps vctrl down
# by up to 54 mV from the start; past that the fits give out (flat delay below 0.63 V at tt,
# unsettled switched pump from 1.52 V at ff)
RELEASE_MARGIN = 0.05
LOCK_MARGIN = 0.1
# switched pump phases on the side of lock that the start error lies
PHASES_LATE = (85.0, 90.0, 100.0, 120.0)
PHASES_EARLY = (60.0, 80.0, 90.0, 95.0)


class BenchError(RuntimeError):
    pass


def model_span(start, lock, final, vdd):
    """vctrl range of the model's fits: the release step below the start, an overshoot past the lock."""
    volts = (start, lock, final)
    below = RELEASE_MARGIN if start <= min(lock, final) else LOCK_MARGIN
    above = 0.0 if start >= max(lock, final) else LOCK_MARGIN
    return max(0.0, min(volts) - below), min(vdd, max(volts) + above)


def model_response(corner, fin, vdd, setting, vctrl_final, cycles, folder, line=None, view=None):
    """The model's lane 0 error, a sample a cycle, from the bench's preset, on its own block fits."""
    band, start = setting["band"], setting["vctrl_start"]
    span = model_span(start, setting["vctrl_lock"], vctrl_final, vdd)
    phases = PHASES_LATE if setting["start_error_deg"] > 0 else PHASES_EARLY
    fitted = fit.measure(corner, Path(folder) / "fit", parts=MODEL_PARTS, bands=[band], vctrl=span,
                         rates=[fin], phases=phases, line=line)
    if view is not None and fitted["view"] != view:
        raise BenchError(f"the model was fitted on the {fitted['view']}, the transistors ran on the {view}")
    path = Path(folder) / "fit.json"
    fit.write(fitted, path)
    # the model runs from the written file, so a fit that can't be read back fails here
    loop = model.Loop(model.load_fit(path), fin, vctrl=start, vdcc=setting["vdcc_start"], duty_in=DUTY_IN)
    times, errors = [loop.time], [loop.phase_deg - 90.0]
    for _ in range(cycles):
        loop.run(2, band=band)
        times.append(loop.time)
        errors.append(loop.phase_deg - 90.0)
    return np.array(times), np.array(errors), fitted["run"]


def line_view(corner, line):
    """The view of the line the run simulates, which must be the one its presets were made on."""
    view = line_measure.netlist_source(core_deck.line_netlist(line))
    presets = core_deck.preset_view(corner)
    if view != presets:
        raise BenchError(f"the run would simulate the {view}, but the {corner} presets were made on "
                         f"the {presets}")
    return view


def settled_start(corner, fin, view, path=None):
    """Start values of the slow nodes in lock for this corner and rate, from the committed file."""
    key = f"{corner}_{fin / 1e6:.0f}"
    path = SETTLED if path is None else path
    try:
        table = json.loads(Path(path).read_text())
    except OSError as exc:
        raise FileNotFoundError(f"{path}: {exc.strerror}; {GENERATOR} writes it") from exc
    except json.JSONDecodeError as exc:
        raise BenchError(f"{path} is not JSON: {exc}") from exc
    entry = table.get("settled", {}).get(key) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise KeyError(f"{path} has no settled values for {key}; {GENERATOR} writes them")
    if entry.get("view") != view:
        raise BenchError(f"{path}: {key} was settled on the {entry.get('view')}, the run simulates the {view}")
    values = entry.get("values")
    names = set(loop_measure.SLOW)
    if not isinstance(values, dict) or set(values) != names or not all(
            isinstance(v, (int, float)) and 0.0 <= v <= 2.0 for v in values.values()):
        raise BenchError(f"{path}: {key} does not hold a value in volts for each of {', '.join(sorted(names))}")
    return values


def settle_sources(view):
    """Project files that the settled run simulates, relative to the root.

    The presets give the run only its band, which each case records, and its start, which the
    settled values do not depend on, so the preset file itself is not among them.
    """
    line = list(provenance.LINE_SOURCES) if view == line_measure.EXTRACTED else ["spice/simq_delay_line.spice"]
    cells = [f"spice/{leaf}.spice" for leaf in core_deck.LEAVES if leaf != "simq_delay_line"]
    return sorted(["benches/loop.sp", "spice/simq_core.spice", *cells, *line])


def settle(key, line, reuse=False):
    """One run from the lock vctrl until every slow node is flat; the values it holds there.

    With reuse, a finished run in the case's folder whose deck is exactly this one is read again
    in place of a new run.
    """
    corner, rate = key.split("_")
    fin = float(rate) * 1e6
    view = line_view(corner, line)
    setting = core_deck.preset(corner, fin)
    vdd = kit.CORNERS[corner]["vdd"]
    period = 1.0 / fin
    folder = ROOT / "build" / "loop_settled" / key
    deck = core_deck.loop_deck(corner, fin, setting["band"], setting["vctrl_lock"], setting["vdcc_settled"],
                               f"simq loop settled, {corner}, {rate} MHz",
                               block_cycles=BLOCK_CYCLES, flat_blocks=FLAT_BLOCKS, flat_mv=SETTLE_FLAT_MV,
                               hold_cycles=HOLD_CYCLES, cap_cycles=SETTLE_CAP_CYCLES,
                               starts={"dump_start": setting["vctrl_lock"]}, line=line)
    netlists = provenance.record(settle_sources(view))
    kept, log = folder / "loop.sp", folder / "loop.log"
    if reuse and kept.is_file() and log.is_file() and kept.read_text() == deck:
        found = spice.figures(log.read_text())
        elapsed = log.stat().st_mtime - kept.stat().st_mtime
        how = "read again from its finished run"
    else:
        started = clock.time()
        found, _ = spice.run(deck, folder, "loop", timeout=7200)
        elapsed = clock.time() - started
        how = "run"
    changed = provenance.differences(netlists)
    if changed:
        raise BenchError(f"{key}: the tree changed during the run: {'; '.join(changed)}")
    if found.get("loop_settled", 0) <= 0:
        raise loop_measure.NotSettled(f"{key}: vctrl and vdcc not flat within {SETTLE_CAP_CYCLES} cycles")
    rows = spice.read_wrdata(folder / "loop_slow.wave")
    values, drifts = loop_measure.settled_values(rows, period, {name: None if limit is None else limit / 1000
                                                                 for name, limit in SETTLE_LIMITS_MV.items()})
    wave = loop_measure.columns(spice.read_wrdata(folder / "loop.wave"))
    end = wave["time"][-1]
    phases = loop_measure.lane_phases(wave, period, vdd, end - HOLD_CYCLES * period, end)
    return {
        "run": (f"benches/loop.py --settle {key} by hand on one core ({how}), {elapsed:.0f} s, "
                f"{found['loop_cycles_run']:.0f} cycles from vctrl {setting['vctrl_lock']:.4f} V and vdcc "
                f"{setting['vdcc_settled']:.4f} V, every node with a limit in limits_mv flat within it a block "
                f"of {BLOCK_CYCLES} cycles for {FLAT_BLOCKS} blocks, values at the cycle boundaries of the "
                f"last {HOLD_CYCLES}; drift_mv is each node's largest block step there"),
        "limits_mv": dict(SETTLE_LIMITS_MV),
        "view": view,
        "band": setting["band"],
        "cycles_run": round(found["loop_cycles_run"]),
        "values": {name: round(value, 5) for name, value in values.items()},
        "drift_mv": {name: round(1e3 * value, 4) for name, value in drifts.items()},
        "lock_error_deg": round(abs(loop_measure.worst_quadrature(phases)), 4),
        "netlists": netlists,
    }


def write_settled(keys, jobs, reuse=False):
    line = core_deck.bench_line()
    made, failed = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(settle, key, line, reuse) for key in keys}
        for key, future in futures.items():
            try:
                made[key] = future.result()
                print(f"{key}: {made[key]['run']}", flush=True)
                print(json.dumps(made[key]["values"]), flush=True)
            except (spice.SimulationError, phase.WaveformError, BenchError, FileNotFoundError, KeyError,
                    RuntimeError, ValueError) as error:
                print(f"{key}: {error}", file=sys.stderr)
                failed.append(key)
    # the other cases' entries are read only now, so that runs of other cases may end meanwhile
    table = json.loads(SETTLED.read_text()) if SETTLED.is_file() else {}
    settled = {**table.get("settled", {}), **made}
    out = {
        "generator": f"{GENERATOR}: the transistor core from the lock vctrl of benches/loop_presets.json "
                     "until every slow node is flat; do not edit",
        "settled": {key: settled[key] for key in CASES if key in settled},
    }
    SETTLED.write_text(json.dumps(out, indent=1) + "\n")
    if failed:
        raise BenchError(f"no settled values for {', '.join(failed)}")


def main():
    corner, vdd, temp, fin, folder = core_deck.environment()
    period = 1.0 / fin
    line = core_deck.bench_line()
    view = line_view(corner, line)
    print(f"# line: {view}")
    setting = dict(core_deck.preset(corner, fin))
    starts = settled_start(corner, fin, view)
    setting["vdcc_start"] = starts["vdcc"]
    slow = {name: value for name, value in starts.items() if name not in ("vctrl", "vdcc")}
    # dump follows vctrl through its follower, so it starts at its settled offset from vctrl, as
    # the model's pump starts as in lock
    slow["dump_start"] = setting["vctrl_start"] + starts["dump_start"] - starts["vctrl"]
    deck = core_deck.loop_deck(corner, fin, setting["band"], setting["vctrl_start"], setting["vdcc_start"],
                               f"simq loop, {corner}, {fin/1e6:.0f} MHz",
                               block_cycles=BLOCK_CYCLES, flat_blocks=FLAT_BLOCKS,
                               flat_mv=FLAT_MV - DECK_FLAT_MARGIN_MV, hold_cycles=HOLD_CYCLES,
                               cap_cycles=CAP_CYCLES, starts=slow, line=line)

    started = clock.time()
    found, _ = spice.run(deck, folder, "loop")
    elapsed = clock.time() - started
    for name in ("loop_settled", "loop_cycles_run", "supply_current"):
        if name not in found:
            raise spice.SimulationError(f"{name} was not printed by the deck")
    print(f"loop_run_s = {elapsed:.1f}")
    if found["loop_settled"] <= 0:
        print(f"cycles_run = {found['loop_cycles_run']:.0f}")
        raise loop_measure.NotSettled(f"vctrl and vdcc not flat within {CAP_CYCLES} cycles")

    rows = spice.read_wrdata(Path(folder) / "loop.wave")
    result = loop_measure.loop_figures(rows, period, vdd, BLOCK_CYCLES, FLAT_MV, FLAT_BLOCKS,
                                       HOLD_CYCLES)
    if abs(result["cycles_run"] - found["loop_cycles_run"]) > 1:
        raise phase.WaveformError(f"waveform ends at {result['cycles_run']:.0f} cycles, "
                                  f"the deck ran {found['loop_cycles_run']:.0f}")
    result["loop_band"] = setting["band"]
    result["loop_vctrl_start_v"] = setting["vctrl_start"]
    result["loop_vdcc_start_v"] = setting["vdcc_start"]
    result["supply_mw"] = -1e3 * vdd * found["supply_current"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)

    # model against transistors; the transistor figures above stand, and a model part that
    # crashes or can't be fitted fails the run
    started = clock.time()
    try:
        wave = loop_measure.columns(rows)
        trajectory = loop_measure.lane0_trajectory(wave, period, vdd)
        model_time, model_error, fit_run = model_response(
            corner, fin, vdd, setting, result["vctrl_final_v"], int(result["cycles_run"]) + 2, folder,
            line=line, view=view)
        agreement = loop_measure.step_agreement(trajectory["time"], trajectory["error"], model_time,
                                                model_error, period, wave["time"][-1] - HOLD_CYCLES * period)
    except Exception as error:  # noqa: BLE001
        print(f"loop bench failed in its model part, so no step_error_pct: {type(error).__name__}: {error}",
              file=sys.stderr)
        return 1
    print(f"# model fit: {fit_run}")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run_s = {clock.time() - started:.1f}")
    return 0


def command_line(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", nargs="+", choices=CASES, metavar="CASE",
                        help="write the settled values of these cases into benches/loop_settled.json "
                             f"({', '.join(CASES)})")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="read a finished settled run again where its deck is unchanged")
    args = parser.parse_args(argv)
    try:
        if args.settle:
            write_settled(args.settle, args.jobs, args.reuse)
            return 0
        return main()
    except (spice.SimulationError, phase.WaveformError, fit.FitError, model.ModelError, BenchError,
            line_measure.MeasureError, FileNotFoundError, KeyError, RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
