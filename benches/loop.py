#!/usr/bin/env python3
"""Closed loop on transistors from a preset band, vdcc and a vctrl 30 degrees off lock, run until vctrl and vdcc are flat."""

import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from simq import core_deck, fit, loop_measure, model, phase, spice  # noqa: E402

BLOCK_CYCLES = loop_measure.BLOCK_CYCLES
FLAT_BLOCKS = loop_measure.FLAT_BLOCKS
FLAT_MV = loop_measure.FLAT_MV
HOLD_CYCLES = loop_measure.HOLD_CYCLES
# about 6 minutes at one core; a run that is not flat by then fails
CAP_CYCLES = 200
DUTY_IN = 0.45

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


def model_span(start, lock, final, vdd):
    """vctrl range of the model's fits: the release step below the start, an overshoot past the lock."""
    volts = (start, lock, final)
    below = RELEASE_MARGIN if start <= min(lock, final) else LOCK_MARGIN
    above = 0.0 if start >= max(lock, final) else LOCK_MARGIN
    return max(0.0, min(volts) - below), min(vdd, max(volts) + above)


def model_response(corner, fin, vdd, setting, vctrl_final, cycles, folder):
    """The model's lane 0 error, a sample a cycle, from the bench's preset, on its own block fits."""
    band, start = setting["band"], setting["vctrl_start"]
    span = model_span(start, setting["vctrl_lock"], vctrl_final, vdd)
    phases = PHASES_LATE if setting["start_error_deg"] > 0 else PHASES_EARLY
    fitted = fit.measure(corner, Path(folder) / "fit", parts=MODEL_PARTS, bands=[band], vctrl=span,
                         rates=[fin], phases=phases)
    fit.write(fitted, Path(folder) / "fit.json")
    loop = model.Loop(fitted, fin, vctrl=start, vdcc=setting["vdcc_settled"], duty_in=DUTY_IN)
    times, errors = [loop.time], [loop.phase_deg - 90.0]
    for _ in range(cycles):
        loop.run(2, band=band)
        times.append(loop.time)
        errors.append(loop.phase_deg - 90.0)
    return np.array(times), np.array(errors), fitted["run"]


def main():
    corner, vdd, temp, fin, folder = core_deck.environment()
    period = 1.0 / fin
    setting = core_deck.preset(corner, fin)
    if "vdcc_settled" not in setting:
        raise KeyError(f"preset {corner}_{fin/1e6:.0f} has no vdcc_settled; run make presets")
    deck = core_deck.loop_deck(corner, fin, setting["band"], setting["vctrl_start"],
                               setting["vdcc_settled"], f"simq loop, {corner}, {fin/1e6:.0f} MHz",
                               block_cycles=BLOCK_CYCLES, flat_blocks=FLAT_BLOCKS, flat_mv=FLAT_MV,
                               hold_cycles=HOLD_CYCLES, cap_cycles=CAP_CYCLES)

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
    result["loop_vdcc_start_v"] = setting["vdcc_settled"]
    result["supply_mw"] = -1e3 * vdd * found["supply_current"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # model against transistors; the transistor figures above stand whatever the model does, and a
    # model that can't be fitted or run prints no step_error_pct, so row model_agreement has no value
    started = clock.time()
    wave = loop_measure.columns(rows)
    trajectory = loop_measure.lane0_trajectory(wave, period, vdd)
    try:
        model_time, model_error, fit_run = model_response(
            corner, fin, vdd, setting, result["vctrl_final_v"], int(result["cycles_run"]) + 2, folder)
    except (fit.FitError, model.ModelError) as error:
        print(f"loop bench: no model response, so no step_error_pct: {error}", file=sys.stderr)
        print(f"# no model response: {error}")
        return 0
    agreement = loop_measure.step_agreement(trajectory["time"], trajectory["error"], model_time,
                                            model_error, period, wave["time"][-1] - HOLD_CYCLES * period)
    print(f"# model fit: {fit_run}")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, phase.WaveformError, fit.FitError, model.ModelError,
            FileNotFoundError, KeyError, RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
