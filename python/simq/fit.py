"""Block measurements at one corner, fitted into the tables that the loop model reads."""

import argparse
import json
import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simq import core_deck, kit, model, provenance, spice
from simq import line_measure
from simq.phase import WaveformError, crossings

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

PARTS = tuple(model.PARTS)
BANDS = tuple(range(8))

DELAY_POINTS = (0.0, 0.3, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4)
PUMP_STEPS = 12
TRIM_BANDS = (0, 7)
TRIM_VCTRL = 0.85
RELEASE_BAND = 4
RELEASE_RATE = 500e6
RELEASE_CYCLES = 20
CAPACITOR_RATE = 500e6
CAPACITOR_CURRENT = 20e-6
CAPACITOR_TIME = 10e-9
CAPACITOR_VCTRL = 0.85
DETECTOR_RATES = (800e6,)
DETECTOR_PHASES = (86.0, 94.0)
# the pump's inner nodes take about ten cycles to settle from the operating point
DETECTOR_SETTLE = 10
DETECTOR_CYCLES = 14
DETECTOR_STEPS = 100
DETECTOR_VCTRL = 0.85
# the pull-up bias vpc follows vctrl through a diode and 2 pF, so the line's delay lags a step of vctrl
LAG_STEP_V = 0.04
LAG_SETTLE = 10
LAG_CYCLES = 30
LAG_RATE = 500e6
LAG_BANDS = (0, 7)
LAG_POINTS = (0.65, 1.05)
# outside the control window the delay hardly moves with vctrl, so no share can be read there
LAG_WINDOW = (0.5, 1.2)
# the switched pump's mean current into a held vctrl, with q's phase stepped through one transient
SWITCHED_PHASES = (70.0, 85.0, 90.0, 95.0, 110.0)
# the pump relaxes for about five cycles after a step of phase at ff, so each phase is held for 12
SWITCHED_FIRST = 16
SWITCHED_HOLD = 12
SWITCHED_RATES = (500e6, 800e6)
# 100 steps a cycle, because at 50 the pump's slope against phase moved by up to 4% (ff, 800 MHz)
SWITCHED_STEPS = 100
SWITCHED_POINTS = (0.85,)
DCC_RATES = (500e6, 800e6)
VDCC_POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)
DUTY_IN = 0.45
DUTY_IN_STEP = 0.1
INTEGRATOR_DUTIES = (0.45, 0.5, 0.55)
INTEGRATOR_TIME = 140e-9
# vdcc kicks by about 0.1 V as the lane outputs start toggling, so the slope is read after this
INTEGRATOR_SETTLE = 80e-9

# nominal filter poles and taps of simq_sense, not measured here; the quad bench fits each
# sample's own sensor offsets
SENSOR = {
    "nominal": True,
    "latch_poles_s": [8e-9, 12e-9],
    "xor_poles_s": [8e-9, 12e-9],
    "vctrl_pole_s": 7.5e-9,
    "taps": {"001": 10 / 36, "010": 24 / 36, "011": 13 / 36, "100": 21 / 36},
}


class FitError(ValueError):
    pass


@dataclass
class Setting:
    corner: str
    vdd: float
    temp: float
    folder: Path
    models: str


def setting(corner=None, folder=None, line=None):
    """Corner, supply and models from signoff's environment, or the kit's corner when run by hand.

    By hand, line is the delay line's netlist in place of its schematic (core_deck.model_lines).
    """
    if corner is None:
        corner, vdd, temp = kit.corner_from_env()
    else:
        if corner not in kit.CORNERS:
            raise FitError(f"unknown corner {corner!r}; known: {', '.join(kit.CORNERS)}")
        vdd, temp = kit.CORNERS[corner]["vdd"], kit.CORNERS[corner]["temp"]
    if folder is None:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "fit" if "SIGNOFF_DIR" in os.environ else (
            ROOT / "build" / "fit" / corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(corner, vdd, temp, folder, core_deck.model_lines(corner, line))


def deck_text(name, setting, params=None, control=None, sources=None):
    """One of the benches/model_*.sp decks with the corner's models, new parameters, new source lines and a new control block."""
    path = BENCHES / f"model_{name}.sp"
    if not path.is_file():
        raise FitError(f"{path} is missing")
    title, body = path.read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include ../spice/"))
    body = spice.bench_includes(body, ROOT)
    for element, line in (sources or {}).items():
        body, count = re.subn(rf"^{element}\s.*$", lambda _: line, body, flags=re.M | re.I)
        if count != 1:
            raise FitError(f"{path}: source {element} not found once")
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^(\.param\b.*\b{key}=)\S+", rf"\g<1>{value:.6g}", body, flags=re.M)
        if count != 1:
            raise FitError(f"{path}: parameter {key} not found once")
    if control is not None:
        head, _, rest = body.partition(".control")
        if not rest:
            raise FitError(f"{path}: no .control block")
        body = head + "\n".join([".control", *control, ".endc", ".end", ""])
    return f"{title}\n{setting.models}{body}\n"


def transients(cases, vectors):
    """Control lines that run one transient a case, each after its parameters and alters, into NAME.txt."""
    lines = ["set wr_singlescale"]
    for case in cases:
        params = case.get("params", {})
        lines += [f"alterparam {key} = {value:.9g}" for key, value in params.items()]
        if params:
            lines.append("reset")
        lines += case.get("alters", [])
        step = case["step"]
        lines.append(f"tran {step:.6g} {case['stop']:.9g} 0 {step:.6g}")
        lines.append(f"wrdata {case['name']}.txt {vectors}")
        lines.append("destroy all")
    return lines


def wave(path, columns):
    """Time and the named columns of a wrdata file written with wr_singlescale."""
    rows = np.array(spice.read_wrdata(path), dtype=float)
    if rows.shape[1] != 1 + len(columns):
        raise FitError(f"{path}: {rows.shape[1]} columns, expected time and {', '.join(columns)}")
    # neighbouring breakpoints can repeat a time point
    keep = np.append(np.diff(rows[:, 0]) > 0, True)
    rows = rows[keep]
    return rows[:, 0], {name: rows[:, 1 + k] for k, name in enumerate(columns)}


# waveform measurements

def edge_samples(time, clock_wave, value, level, start=0.0, name="waveform"):
    """Edge times of the clock's rising crossings after start and the value at each."""
    edges = crossings(time, clock_wave, level, "rise", name)
    edges = edges[edges >= start]
    if len(edges) == 0:
        raise WaveformError(f"{name}: no rising clock edge after {start:g} s")
    return edges, np.interp(edges, time, value)


def line_fit(xs, ys, name="samples"):
    """Slope and intercept of a least-squares line."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if len(xs) < 2 or len(xs) != len(ys) or not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise FitError(f"{name}: fewer than two finite points to fit")
    if np.ptp(xs) == 0:
        raise FitError(f"{name}: all points at one abscissa")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(slope), float(intercept)


def capacitance(time, vctrl, current, edges, first, cycles):
    """Capacitance from two equal windows of clock edges, one charging and one discharging.

    vctrl is read at the edges, the charge is the integral of the injected current over each window,
    and a steady leak adds the same to both windows, so it drops out of their difference.
    """
    edges = np.asarray(edges, dtype=float)
    if first < 0 or first + 2 * cycles >= len(edges):
        raise FitError(f"{len(edges)} clock edges do not hold two windows of {cycles} cycles from edge {first}")
    start, middle, stop = edges[first], edges[first + cycles], edges[first + 2 * cycles]
    volts = np.interp([start, middle, stop], time, vctrl)
    charge_in = window_mean(time, current, start, middle) * (middle - start)
    charge_out = window_mean(time, current, middle, stop) * (stop - middle)
    rise, fall = volts[1] - volts[0], volts[2] - volts[1]
    if not (rise > 0 > fall and charge_in > 0 > charge_out):
        raise FitError(f"vctrl moved {rise * 1e3:.2f} mV and then {fall * 1e3:.2f} mV for "
                       f"{charge_in * 1e15:.1f} fC and {charge_out * 1e15:.1f} fC; it must follow the charge")
    return (charge_in - charge_out) / (rise - fall)


def balance_phase(phases, currents, name="detector"):
    """Phase (deg) at which the mean pump current into vctrl crosses zero."""
    slope, intercept = line_fit(phases, currents, name)
    # the pump sources while i and q differ, so the current rises as q lags more
    if not slope > 0:
        raise FitError(f"{name}: the pump current falls as q lags more ({slope:.4g} A a degree)")
    return -intercept / slope


def release_step(edges, values, release, period, settle_cycles=3, fit_cycles=8):
    """Step of vctrl at the release of preset, with the drift after it taken out.

    vctrl is read at the clock edges. The last edge before the release gives the held value, and a
    line through the edges from settle_cycles to settle_cycles + fit_cycles after it, taken back to
    the release, gives the value that the step left.
    """
    edges = np.asarray(edges, dtype=float)
    values = np.asarray(values, dtype=float)
    before = np.nonzero(edges <= release)[0]
    if len(before) == 0:
        raise FitError("no clock edge before the release of preset")
    after = (edges >= release + settle_cycles * period) & (edges <= release + (settle_cycles + fit_cycles + 0.5) * period)
    if np.count_nonzero(after) < fit_cycles:
        raise FitError(f"only {np.count_nonzero(after)} clock edges after the release, {fit_cycles} needed")
    slope, intercept = line_fit(edges[after] - release, values[after], "vctrl after the release")
    return intercept - values[before[-1]], slope


def settling(edges, values, end, name="preset"):
    """Final value and time constant of a first-order approach sampled at the clock edges before end."""
    edges = np.asarray(edges, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = edges <= end
    edges, values = edges[inside] - edges[0], values[inside]
    if len(edges) < 8:
        raise FitError(f"{name}: fewer than eight samples")
    best = None
    # the final value is searched on a line, each candidate giving a time constant by a log fit
    span = values[-1] - values[0]
    if abs(span) < 0.01:
        raise FitError(f"{name}: moves {span * 1e3:.1f} mV, too little to fit")
    for share in np.linspace(0.0, 2.0, 401):
        final = values[-1] + share * span
        remaining = (values - final) / (values[0] - final)
        if np.any(remaining <= 0):
            continue
        slope, intercept = line_fit(edges, np.log(remaining), name)
        if slope >= 0:
            continue
        error = float(np.sum((final + (values[0] - final) * np.exp(intercept + slope * edges) - values) ** 2))
        if best is None or error < best[0]:
            best = (error, final, -1 / slope)
    if best is None:
        raise FitError(f"{name}: does not approach a final value")
    return best[1], best[2]


def integrator_rate(duties, slopes):
    """Rate (V/s per unit of duty) and balance duty of the duty integrator."""
    rate, intercept = line_fit(duties, slopes, "duty integrator")
    if not rate < 0:
        raise FitError(f"duty integrator: vdcc does not fall as the duty rises ({rate:.4g} V/s)")
    return rate, -intercept / rate



def relaxation_fit(series, name="relaxation"):
    """One time constant shared by every series, each taken as final + amplitude * exp(-t / tau).

    series is a list of (times, values) with times counted from the series' own step. Returns tau
    and a (final, amplitude) pair a series.
    """
    prepared = []
    for k, (times, values) in enumerate(series):
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
        if len(times) != len(values) or not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
            raise FitError(f"{name}: series {k} is unequal or not finite")
        if len(times) < 4:
            raise FitError(f"{name}: series {k} holds {len(times)} points, at least 4 needed")
        prepared.append((times, values))
    if not prepared:
        raise FitError(f"{name}: no series to fit")
    span = max(times[-1] for times, _ in prepared)
    best = None
    for tau in np.geomspace(span / 2000, span, 400):
        error, found = 0.0, []
        for times, values in prepared:
            basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
            solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
            error += float(np.sum((basis @ solution - values) ** 2))
            found.append((float(solution[0]), float(solution[1])))
        if best is None or error < best[0]:
            best = (error, tau, found)
    _, tau, found = best
    if tau >= span * 0.99:
        raise FitError(f"{name}: still moving at the end of the run")
    return float(tau), found


def lag_fit(step_time, edges, name="line step"):
    """Time constant and lagging shares of the delays' response to a step of vctrl.

    edges maps each edge name to the times of its source edges and the delays that follow them.
    Every delay after the step is taken as d = d_final + (d_before - d_final) * share * exp(-t / tau),
    with one tau for all edges, so share is the part of the edge's delay change that waits for
    the lagging node.
    """
    starts, series = {}, []
    for edge, (times, delays) in edges.items():
        times = np.asarray(times, dtype=float)
        delays = np.asarray(delays, dtype=float)
        if len(times) != len(delays) or not (np.all(np.isfinite(times)) and np.all(np.isfinite(delays))):
            raise FitError(f"{name}: {edge} times and delays are unequal or not finite")
        # an edge whose transition straddles the step belongs to neither side
        before, after = delays[times + delays < step_time], times >= step_time
        if len(before) < 2 or np.count_nonzero(after) < 6:
            raise FitError(f"{name}: {edge} needs two edges before the step and six after")
        starts[edge] = float(np.mean(before[-2:]))
        series.append((times[after] - step_time, delays[after]))
    tau, found = relaxation_fit(series, name)
    result = {"tau_s": tau}
    # a lag that has decayed below 1% by an edge's first sample after the step is not seen by
    # that edge; its amplitude is then set by the edge's numerical noise and can reach any size
    for edge, (final, lagging), (times, _) in zip(edges, found, series):
        change = starts[edge] - final
        if abs(change) < 0.2e-12:
            raise FitError(f"{name}: the {edge} delay moved {change * 1e12:.3f} ps, too little to fit")
        unseen = tau < float(times[0]) / 5
        result[f"{edge}_share"] = 0.0 if unseen else lagging / change
        result[f"{edge}_change_s"] = -change
    return result


def phase_schedule(phases, first, hold):
    """q's phase at each cycle of a stepped run, and the first cycle of each phase."""
    schedule, starts = [], []
    for k, phase in enumerate(phases):
        starts.append(len(schedule))
        schedule += [float(phase)] * (first if k == 0 else hold)
    return schedule, starts


def stepped_sources(schedule, period, vdd, edge):
    """PWL lines for q and qb whose rising edge follows i's by the scheduled phase in each cycle."""
    points_q, points_qb = [(0.0, 0.0)], [(0.0, vdd)]
    for n, phase in enumerate(schedule):
        rise = period * (n + 1) + phase / 360 * period
        for time, level in ((rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                            (rise + period / 2 + edge, 0.0)):
            points_q.append((time, level))
            points_qb.append((time, vdd - level))

    def line(element, node, points):
        pairs = [f"{t:.9e} {v:.4g}" for t, v in points]
        rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        return f"{element} {node} 0 pwl(" + "\n+ ".join(rows) + ")"

    return {"Vsq": line("Vsq", "sq", points_q), "Vsqb": line("Vsqb", "sqb", points_qb)}

# block measurements

def _line_bench():
    # imported here so that a bench which never measures the line does not need it
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    import line as line_bench
    return line_bench


def _line_lines(title, setting, period, control_source):
    """Deck lines of the loaded delay line driven like the line bench, up to .control."""
    line_bench = _line_bench()
    return ([title, setting.models, line_bench.loads()] + line_bench.driven_line(period, control_source)
            + [".options method=trap klu"])


# the settled delay table runs these points inside the range asked for, and the range's ends
DELAY_SETTLED = (0.5, 0.65, 0.85, 1.05, 1.2)
DELAY_CLEARANCE = 0.05


def delay_table_points(points):
    """The ends of the range and the settled grid inside it, clear of the ends."""
    low, high = points[0], points[-1]
    inside = [v for v in DELAY_SETTLED if low + DELAY_CLEARANCE < v < high - DELAY_CLEARANCE]
    return sorted({low, high, *inside})


def measure_delay(setting, bands, points):
    table = _line_bench().settled_table(setting.models, setting.vdd, bands, delay_table_points(points),
                                        setting.folder / "delay")
    return {"bands": list(bands), "vctrl_v": table["vctrl"], "rise_s": table["rise"], "fall_s": table["fall"],
            "settled_cycles": table["cycles"]}


def _pump_levels(vdd, band, trim=0, state="up"):
    levels = {f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}
    levels.update({f"trim{k}": vdd * (((trim & 0xF) >> k) & 1) for k in range(4)})
    source = {"up": (vdd, 0.0, 0.0, vdd), "down": (0.0, vdd, vdd, 0.0)}[state]
    levels.update(zip(("up", "upb", "dn", "dnb"), source))
    return [f"alter v{name} dc = {value:g}" for name, value in levels.items()]


def measure_pump(setting, bands, low=0.0, high=None):
    high = setting.vdd if high is None else high
    step = setting.vdd / PUMP_STEPS
    first = math.floor(low / step + 1e-6)
    last = math.ceil(high / step - 1e-6)
    start, stop = first * step, min(last * step, setting.vdd)
    control = []
    for band in bands:
        for state in ("up", "down"):
            control += _pump_levels(setting.vdd, band, state=state)
            control.append(f"dc vforce {start:.6f} {stop + step * 0.05:.6f} {step:.6f}")
            control.append(f"wrdata pump_{band}_{state}.txt v(vctrl) i(vforce)")
    spice.run(deck_text("pump", setting, control=control), setting.folder, "pump")
    table = {"bands": list(bands), "vctrl_v": None, "up_a": [], "down_a": []}
    for band in bands:
        for state, key, sign in (("up", "up_a", 1.0), ("down", "down_a", -1.0)):
            rows = spice.read_wrdata(setting.folder / f"pump_{band}_{state}.txt")
            if any(len(r) != 4 for r in rows):
                raise FitError(f"pump_{band}_{state}.txt: expected sweep, v(vctrl), sweep, i(vforce)")
            volts = [round(r[1], 6) for r in rows]
            if table["vctrl_v"] is None:
                table["vctrl_v"] = volts
            elif volts != table["vctrl_v"]:
                raise FitError(f"pump sweep of band {band} ({state}) ran on other points")
            table[key].append([sign * r[3] for r in rows])
    return table


def trim_name(band, code):
    return f"trim_{band}_{'m' if code < 0 else 'p'}{abs(code)}"


def measure_trim(setting, bands):
    control = [f"alter vforce dc = {TRIM_VCTRL}"]
    for band in bands:
        for code in model.TRIM_CODES:
            control += _pump_levels(setting.vdd, band, trim=code) + ["op",
                        f"let {trim_name(band, code)} = i(vforce)", f"print {trim_name(band, code)}"]
        control += _pump_levels(setting.vdd, band, state="down") + ["op", f"let sink_{band} = -i(vforce)",
                                                                     f"print sink_{band}"]
    found, _ = spice.run(deck_text("pump", setting, control=control), setting.folder, "trim")
    table = {"bands": list(bands), "codes": model.TRIM_CODES, "vctrl_v": TRIM_VCTRL, "current_a": [], "icp_a": []}
    for band in bands:
        names = [trim_name(band, code) for code in model.TRIM_CODES] + [f"sink_{band}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise FitError(f"trim run printed no {missing[0]}")
        base = found[trim_name(band, 0)]
        table["current_a"].append([found[trim_name(band, code)] - base for code in model.TRIM_CODES])
        table["icp_a"].append((base + found[f"sink_{band}"]) / 2)
    return table


def measure_preset(setting, band):
    period = 1 / RELEASE_RATE
    release_time = (RELEASE_CYCLES + 1) * period
    params = {"fin": RELEASE_RATE, "phase": 90, "trelease": release_time, "tstop": release_time + 12 * period,
              "vstart": 0.5 * setting.vdd - 0.1}
    cases = [{"name": "release", "alters": _band_alters(setting.vdd, band), "step": period / 50,
              "stop": params["tstop"]}]
    text = deck_text("release", setting, params, control=transients(cases, "v(i) v(vctrl)"))
    spice.run(text, setting.folder, "release")
    time, columns = wave(setting.folder / "release.txt", ("i", "vctrl"))
    edges, values = edge_samples(time, columns["i"], columns["vctrl"], setting.vdd / 2, 0.0, "i")
    final, tau = settling(edges, values, release_time, f"preset at band {band}")
    step, drift = release_step(edges, values, release_time, period)
    return {"search_v": final, "tau_s": tau, "release_step_v": step, "release_band": band,
            "release_rate_hz": RELEASE_RATE, "drift_after_release_v_per_s": drift}


def _band_alters(vdd, band):
    return [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(3)]


def measure_capacitor(setting):
    period = 1 / CAPACITOR_RATE
    params = {"fin": CAPACITOR_RATE, "vstart": CAPACITOR_VCTRL, "current": CAPACITOR_CURRENT,
              "tcharge": CAPACITOR_TIME}
    spice.run(deck_text("capacitor", setting, params), setting.folder, "capacitor")
    time, columns = wave(setting.folder / "capacitor.txt", ("i", "vctrl", "current"))
    edges = crossings(time, columns["i"], setting.vdd / 2, "rise", "i")
    # the charge starts four periods in, so the window opens on the edge before it
    first = int(np.nonzero(edges < 4 * period)[0][-1]) if np.any(edges < 4 * period) else -1
    value = capacitance(time, columns["vctrl"], columns["current"], edges, first,
                        round(CAPACITOR_TIME / period))
    return {"capacitance_f": value, "vctrl_v": CAPACITOR_VCTRL}


def measure_detector(setting, rates, phases, band=RELEASE_BAND):
    """Offset of the detector and pump's switching from the phase at which the pump current averages zero.

    The share that the static up and down currents explain, 180 I_dn / (I_up + I_dn) - 90 degrees, is
    taken out, because the model adds it from the pump table.
    """
    control = [f"alter vforce dc = {DETECTOR_VCTRL}"]
    control += _pump_levels(setting.vdd, band, state="up") + ["op", "let source = i(vforce)", "print source"]
    control += _pump_levels(setting.vdd, band, state="down") + ["op", "let sink = -i(vforce)", "print sink"]
    found, _ = spice.run(deck_text("pump", setting, control=control), setting.folder, "detector_static")
    if "source" not in found or "sink" not in found:
        raise FitError("the static pump run printed no source or sink current")
    static = 180 * found["sink"] / (found["source"] + found["sink"]) - 90

    cases = [{"name": f"detector_{r}_{k}", "params": {"fin": rate, "phase": phase},
              "alters": _band_alters(setting.vdd, band),
              "step": 1 / rate / DETECTOR_STEPS, "stop": (DETECTOR_CYCLES + 1) / rate}
             for r, rate in enumerate(rates) for k, phase in enumerate(phases)]
    text = deck_text("detector", setting, {"vforce": DETECTOR_VCTRL},
                     control=transients(cases, "v(i) i(vforce)"))
    spice.run(text, setting.folder, "detector")
    offsets = []
    for r, rate in enumerate(rates):
        period = 1 / rate
        currents = []
        for k in range(len(phases)):
            time, columns = wave(setting.folder / f"detector_{r}_{k}.txt", ("i", "current"))
            edges = crossings(time, columns["i"], setting.vdd / 2, "rise", "i")
            edges = edges[edges >= (DETECTOR_SETTLE + 0.5) * period]
            if len(edges) < 3:
                raise FitError(f"detector run {r}/{k}: {len(edges)} rising edges of i after settling")
            currents.append(window_mean(time, columns["current"], edges[0], edges[-1]))
        offsets.append(balance_phase(phases, currents, f"pump balance at {rate / 1e6:.0f} MHz") - 90 - static)
    return {"fin_hz": list(rates), "offset_deg": offsets, "static_share_deg": static, "band": band,
            "vctrl_v": DETECTOR_VCTRL}



def measure_lag(setting, bands, points, rate=LAG_RATE):
    """Time constant and lagging shares of the line's delays after a small step of vctrl, per band and point."""
    period = 1 / rate
    step_time = (LAG_SETTLE + 0.25) * period
    stop = (LAG_SETTLE + LAG_CYCLES) * period
    half = setting.vdd / 2
    table = {"bands": list(bands), "vctrl_v": list(points), "rate_hz": rate, "step_v": LAG_STEP_V,
             "tau_s": [], "rise_share": [], "fall_share": []}
    for band in bands:
        body = _line_lines("SIMQ loop model: delay line after a step of vctrl", setting, period, "pwl(0 0 1 0)")
        body += [".control", "set wr_singlescale"]
        body += [f"alter vband{bit} dc = {setting.vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
        for k, point in enumerate(points):
            low, high = point - LAG_STEP_V / 2, point + LAG_STEP_V / 2
            body += [f"alter @vcontrol[pwl] = [ 0 {low:.6g} {step_time:.6e} {low:.6g} "
                     f"{step_time + 20e-12:.6e} {high:.6g} ]",
                     f"tran {period / 50:.6g} {stop:.6g} 0 {period / 50:.6g}",
                     f"wrdata lag_{band}_{k}.txt v(i) v(q)", "destroy all"]
        body += [".endc", ".end", ""]
        spice.run("\n".join(body), setting.folder, f"lag_{band}")
        rows = {"tau_s": [], "rise_share": [], "fall_share": []}
        for k, point in enumerate(points):
            time, columns = wave(setting.folder / f"lag_{band}_{k}.txt", ("i", "q"))
            edges = {}
            for edge in ("rise", "fall"):
                starts = crossings(time, columns["i"], half, edge, "i")
                ends = crossings(time, columns["q"], half, edge, "q")
                times, delays = [], []
                for start in starts[starts > period]:
                    following = ends[ends > start]
                    if len(following):
                        times.append(start)
                        delays.append(following[0] - start)
                edges[edge] = (times, delays)
            found = lag_fit(step_time, edges, f"line step at band {band}, {point:g} V")
            for key in rows:
                rows[key].append(found[key])
        for key in rows:
            table[key].append(rows[key])
    return table


def switched_table(schedule, starts, currents, offsets, period, name="switched pump"):
    """Settled current and dump offset of each phase, the current's gain on the offset, and its time constant.

    currents and offsets hold the mean pump current and the mean of dump less vctrl in every cycle.
    The dump node integrates whatever the follower cannot return, and the current follows it as
    I = I_0(phase) + G * offset. After each step of phase the offset relaxes toward its settled
    value with one time constant, and the first cycle after a step is left out, because its pulse
    carries both phases. The first phase is read from its last cycle.
    """
    currents = np.asarray(currents, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if len(currents) < len(schedule) or len(offsets) < len(schedule):
        raise FitError(f"{name}: {min(len(currents), len(offsets))} cycles, {len(schedule)} needed")
    stops = list(starts[1:]) + [len(schedule)]
    blocks = [(begin + 1, stop) for begin, stop in zip(starts[1:], stops[1:])]
    series = [((np.arange(stop - begin) + 0.5) * period, offsets[begin:stop]) for begin, stop in blocks]
    tau, found = relaxation_fit(series, f"{name}, dump offset")

    # one gain for every block, each block its own intercept
    rows, values = [], []
    for k, (begin, stop) in enumerate(blocks):
        for n in range(begin, stop):
            row = [0.0] * (len(blocks) + 1)
            row[k], row[-1] = 1.0, offsets[n]
            rows.append(row)
            values.append(currents[n])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    gain = float(solution[-1])
    if not np.isfinite(gain):
        raise FitError(f"{name}: no gain of the current on the dump offset")
    settled_offsets = [float(offsets[stops[0] - 1])] + [final for final, _ in found]
    settled = [float(currents[stops[0] - 1])] + [float(solution[k] + gain * found[k][0])
                                                 for k in range(len(blocks))]
    return settled, settled_offsets, gain, tau


def measure_switched(setting, band, rates, points, phases=SWITCHED_PHASES):
    """Mean pump current into a held vctrl with the detector switching, against q's phase."""
    control = []
    for k, point in enumerate(points):
        control.append(f"alter vforce dc = {point}")
        for state, name in (("up", "source"), ("down", "sink")):
            control += _pump_levels(setting.vdd, band, state=state) + ["op", f"let {name}_{k} = i(vforce)",
                                                                        f"print {name}_{k}"]
    found, _ = spice.run(deck_text("pump", setting, control=control), setting.folder, "switched_static")
    up, down = [], []
    for k in range(len(points)):
        if f"source_{k}" not in found or f"sink_{k}" not in found:
            raise FitError(f"the static pump run printed no current at point {k}")
        up.append(found[f"source_{k}"])
        down.append(-found[f"sink_{k}"])

    schedule, starts = phase_schedule(phases, SWITCHED_FIRST, SWITCHED_HOLD)
    table = {"band": band, "fin_hz": list(rates), "vctrl_v": list(points), "phase_deg": list(phases),
             "current_a": [], "dump_offset_v": [], "dump_gain_a_per_v": [], "tau_s": [],
             "static_up_a": [list(up) for _ in rates],
             "static_down_a": [list(down) for _ in rates]}
    for r, rate in enumerate(rates):
        period = 1 / rate
        cases = [{"name": f"switched_{r}_{k}",
                  "alters": _band_alters(setting.vdd, band) + [f"alter vforce dc = {point}"],
                  "step": period / SWITCHED_STEPS, "stop": (len(schedule) + 1.5) * period}
                 for k, point in enumerate(points)]
        text = deck_text("detector", setting, {"fin": rate},
                         control=transients(cases, "v(i) i(vforce) v(xpump.dump)"),
                         sources=stepped_sources(schedule, period, setting.vdd, 60e-12))
        spice.run(text, setting.folder, f"switched_{r}")
        found = {key: [] for key in ("current_a", "dump_offset_v", "dump_gain_a_per_v", "tau_s")}
        for k, point in enumerate(points):
            time, columns = wave(setting.folder / f"switched_{r}_{k}.txt", ("i", "current", "dump"))
            edges = crossings(time, columns["i"], setting.vdd / 2, "rise", "i")
            if len(edges) < len(schedule) + 1:
                raise FitError(f"switched run {r}/{k}: {len(edges)} rising edges of i, "
                               f"{len(schedule) + 1} needed")
            currents = [window_mean(time, columns["current"], edges[n], edges[n + 1])
                        for n in range(len(schedule))]
            offsets = [window_mean(time, columns["dump"], edges[n], edges[n + 1]) - point
                       for n in range(len(schedule))]
            values = switched_table(schedule, starts, currents, offsets, period,
                                    f"switched pump at {rate / 1e6:.0f} MHz, {point:g} V")
            for key, value in zip(found, values):
                found[key].append(value)
        for key, value in found.items():
            table[key].append(value)
    return table


def detector_from_switched(table, rate=DETECTOR_RATES[-1], point=DETECTOR_VCTRL):
    """The detector part read from a switched table: balance less 90 degrees and the static share."""
    r = min(range(len(table["fin_hz"])), key=lambda k: abs(table["fin_hz"][k] - rate))
    k = min(range(len(table["vctrl_v"])), key=lambda k: abs(table["vctrl_v"][k] - point))
    phases, currents = table["phase_deg"], table["current_a"][r][k]
    near = sorted(range(len(phases)), key=lambda n: abs(phases[n] - 90))[:3]
    balance = balance_phase([phases[n] for n in near], [currents[n] for n in near],
                            f"switched balance at {table['fin_hz'][r] / 1e6:.0f} MHz")
    up, down = table["static_up_a"][r][k], table["static_down_a"][r][k]
    static = 180 * down / (up + down) - 90
    return {"fin_hz": [table["fin_hz"][r]], "offset_deg": [balance - 90 - static], "static_share_deg": static,
            "band": table["band"], "vctrl_v": table["vctrl_v"][k], "from": "switched"}


def measure_dcc(setting, rates, points):
    middle = len(points) // 2
    cases = []
    for r, rate in enumerate(rates):
        for k, (duty_in, vdcc) in enumerate([(DUTY_IN, v) for v in points]
                                            + [(DUTY_IN + DUTY_IN_STEP, points[middle])]):
            cases.append({"name": f"inbuf_{r}_{k}", "params": {"fin": rate, "duty": duty_in, "vcontrol": vdcc},
                          "step": 1 / rate / 50, "stop": 9 / rate})
    spice.run(deck_text("inbuf", setting, control=transients(cases, "v(lane0_i)")), setting.folder, "inbuf")
    duty_rows, gains = [], []
    for r, rate in enumerate(rates):
        period = 1 / rate
        row = []
        for k in range(len(points) + 1):
            time, columns = wave(setting.folder / f"inbuf_{r}_{k}.txt", ("lane0_i",))
            row.append(_mean_duty(time, columns["lane0_i"], setting.vdd / 2, 4 * period, 9 * period,
                                  f"lane0_i at {rate / 1e6:.0f} MHz, case {k}"))
        duty_rows.append(row[:-1])
        gains.append((row[-1] - row[middle]) / DUTY_IN_STEP)

    rate = max(rates)
    period = 1 / rate
    control = ["alter venable dc = 0", "op", "let preset_vdcc = v(vdcc)", "print preset_vdcc"]
    cases = [{"name": f"dcc_{k}", "params": {"duty": duty}, "step": period / 50, "stop": INTEGRATOR_TIME}
             for k, duty in enumerate(INTEGRATOR_DUTIES)]
    control += transients(cases, "v(sp) v(vdcc)")
    params = {"fin": rate, "vstart": setting.vdd / 2, "tstop": INTEGRATOR_TIME}
    found, _ = spice.run(deck_text("dcc", setting, params, control=control), setting.folder, "dcc")
    if "preset_vdcc" not in found:
        raise FitError("dcc run printed no preset_vdcc")
    slopes, duties = [], []
    for k in range(len(INTEGRATOR_DUTIES)):
        time, columns = wave(setting.folder / f"dcc_{k}.txt", ("sp", "vdcc"))
        duties.append(_mean_duty(time, columns["sp"], setting.vdd / 2, INTEGRATOR_SETTLE, INTEGRATOR_TIME - period,
                                 "sp"))
        edges, values = edge_samples(time, columns["sp"], columns["vdcc"], setting.vdd / 2, INTEGRATOR_SETTLE, "sp")
        slope, _ = line_fit(edges, values, "vdcc")
        slopes.append(slope)
    integrator, balance = integrator_rate(duties, slopes)
    return {"fin_hz": list(rates), "vdcc_v": list(points), "duty": duty_rows, "duty_in": DUTY_IN,
            "input_gain": gains, "rate_v_per_s": integrator, "balance_duty": balance,
            "preset_v": found["preset_vdcc"], "integrator_duties": duties,
            "integrator_slopes_v_per_s": slopes}


def window_mean(time, value, start, stop):
    """Time average from start to stop by the trapezoid rule, with the value interpolated at both ends.

    The intervals that straddle the ends count in part, so a switching spike on a clock edge at the
    end of a window is not dropped.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    xs = np.concatenate([[start], time[inside], [stop]])
    ys = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(np.diff(xs) * (ys[1:] + ys[:-1]) / 2) / (stop - start))


def _mean_duty(time, value, level, start, stop, name):
    rises = crossings(time, value, level, "rise", name)
    falls = crossings(time, value, level, "fall", name)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise FitError(f"{name}: {len(rises)} rising edges between {start:g} and {stop:g} s")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise FitError(f"{name}: the cycle at {begin:.4e} s has {len(inside)} falling edges")
        high += inside[0] - begin
    return float(high / (rises[-1] - rises[0]))


def delay_points(vdd, vctrl=None):
    """vctrl points of the delay table: the default grid to vdd, or its part inside a range with both ends."""
    grid = sorted(set(DELAY_POINTS) | {round(vdd, 4)})
    if vctrl is None:
        return grid
    low, high = vctrl
    if not 0.0 <= low < high <= vdd:
        raise FitError(f"vctrl range {low:g} to {high:g} V must lie inside 0 to {vdd:g} V")
    return sorted({round(low, 4), round(high, 4)} | {v for v in grid if low < v < high})


# decks each part simulates; "line" is the line bench's circuit, and the sensor's nominal values
# stand for its netlist
PART_DECKS = {
    "delay": ("line",),
    "line_lag": ("line",),
    "pump": ("pump",),
    "trim": ("pump",),
    "preset": ("release",),
    "loop_capacitor": ("capacitor",),
    "detector": ("pump", "detector"),
    "switched": ("pump", "detector"),
    "dcc": ("inbuf", "dcc"),
    "sensor": ("sense",),
}


def line_view(line=None):
    """The view of the line netlist that a fit's decks include, read from that netlist."""
    try:
        path = core_deck.line_netlist(line)
    except (FileNotFoundError, ValueError) as exc:
        raise FitError(str(exc)) from exc
    return line_measure.netlist_source(path)


def netlist_files(parts, view, root=ROOT):
    """Project files, relative to root, that the decks of these parts simulate on this view of the line."""
    if view == line_measure.EXTRACTED:
        line = set(provenance.LINE_SOURCES)
    elif view == line_measure.SCHEMATIC:
        line = {"spice/simq_delay_line.spice"}
    else:
        raise FitError(f"no netlists are known for the view {view!r}")
    found = set()
    for part in parts:
        if part not in PART_DECKS:
            raise FitError(f"unknown part {part!r}")
        for deck in PART_DECKS[part]:
            if deck == "line":
                found |= {"benches/line.py", "spice/simq_inbuf.spice"} | line
                continue
            if deck == "sense":
                found.add("spice/simq_sense.spice")
                continue
            name = f"benches/model_{deck}.sp"
            try:
                text = (Path(root) / name).read_text()
            except OSError as exc:
                raise FitError(f"{name}: {exc.strerror}") from exc
            found.add(name)
            for include in re.findall(r"^\.include\s+\.\./(\S+)", text, flags=re.M | re.I):
                found |= line if include == "spice/simq_delay_line.spice" else {include}
    return sorted(found)


def measure(corner=None, folder=None, *, parts=PARTS, bands=BANDS, vctrl=None, rates=None, phases=None,
            log=None, line=None):
    """Measure the named parts at one corner and return the fit as a dict.

    bands limits the delay, pump, trim and release measurements to those bands, and vctrl, a pair of
    volts, limits the delay and pump tables to that range, so that a bench which needs one band near
    lock can measure it in well under a minute. With a subset of bands the line's lag is measured
    at those bands and the switched pump at the first, both at the ends of the vctrl range. rates
    and phases choose the input rates of both and the phases of the switched pump. line is the
    delay line's netlist by hand (the schematic if None). The fit names the view of the line that
    its decks included and records a digest of every file they simulated.
    """
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise FitError(f"unknown parts {', '.join(unknown) or '(none)'}; known: {', '.join(PARTS)}")
    bands = sorted(set(bands))
    if not bands or any(b not in BANDS for b in bands):
        raise FitError(f"bands must be a choice of 0 to 7, not {bands}")
    view = line_view(line)
    where = setting(corner, folder, line)
    points = delay_points(where.vdd, vctrl)
    subset = list(bands) != list(BANDS)
    fit = {"corner": where.corner, "vdd": where.vdd, "temp": where.temp, "source": "simulation",
           "view": view}
    seconds = {}
    for part in PARTS:
        if part not in parts:
            continue
        started = clock.perf_counter()
        if part == "delay":
            fit[part] = measure_delay(where, bands, points)
        elif part == "line_lag":
            ends = sorted({min(max(v, LAG_WINDOW[0]), LAG_WINDOW[1]) for v in (points[0], points[-1])})
            fit[part] = measure_lag(where, bands if subset else LAG_BANDS, ends if vctrl else LAG_POINTS,
                                    rates[0] if rates else LAG_RATE)
        elif part == "switched":
            band = bands[0] if subset else RELEASE_BAND
            fit[part] = measure_switched(where, band, list(rates or SWITCHED_RATES),
                                         [points[0], points[-1]] if vctrl else SWITCHED_POINTS,
                                         tuple(phases or SWITCHED_PHASES))
        elif part == "pump":
            fit[part] = measure_pump(where, bands, points[0], points[-1])
        elif part == "trim":
            fit[part] = measure_trim(where, bands if subset else TRIM_BANDS)
        elif part == "preset":
            fit[part] = measure_preset(where, RELEASE_BAND if RELEASE_BAND in bands else bands[0])
        elif part == "loop_capacitor":
            fit[part] = measure_capacitor(where)
        elif part == "detector" and "switched" in fit:
            fit[part] = detector_from_switched(fit["switched"])
        elif part == "detector":
            fit[part] = measure_detector(where, DETECTOR_RATES, DETECTOR_PHASES,
                                         RELEASE_BAND if RELEASE_BAND in bands else bands[0])
        elif part == "dcc":
            fit[part] = measure_dcc(where, DCC_RATES, VDCC_POINTS)
        elif part == "sensor":
            fit[part] = dict(SENSOR)
        seconds[part] = round(clock.perf_counter() - started, 1)
        if log:
            log(f"{part}: {seconds[part]:.1f} s")
    total = sum(seconds.values())
    fit["run"] = (f"simq.fit at {where.corner} ({where.vdd:g} V, {where.temp:g} C) on one core: "
                  + ", ".join(f"{part} {value:.0f} s" for part, value in seconds.items())
                  + f", {total:.0f} s in all; bands {', '.join(map(str, bands))}; "
                  f"delay and pump from {points[0]:g} to {points[-1]:g} V")
    fit["seconds"] = seconds
    try:
        fit["netlists"] = provenance.record(netlist_files(seconds, view))
    except provenance.ProvenanceError as exc:
        raise FitError(f"netlists of the fit: {exc}") from exc
    if "sensor" in parts:
        fit["note"] = "the sensor's filter poles and taps are nominal values of simq_sense, not measured"
    model.load_fit(fit)
    return fit


def write(fit, path, note=None):
    fit = dict(fit)
    if note:
        fit["note"] = f"{note}; {fit['note']}" if fit.get("note") else note
    model.load_fit(fit)
    # a netlist edited while the blocks ran would leave a record that the tables do not match
    changed = provenance.differences(fit["netlists"]) if "netlists" in fit else []
    if changed:
        raise FitError("the tree changed while the fit ran: " + "; ".join(changed))
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--parts", nargs="+", default=list(PARTS))
    parser.add_argument("--bands", nargs="+", type=int, default=list(BANDS))
    parser.add_argument("--vctrl", nargs=2, type=float)
    parser.add_argument("--note")
    args = parser.parse_args(argv)
    try:
        fit = measure(args.corner, parts=args.parts, bands=args.bands, vctrl=args.vctrl,
                      log=lambda text: print(text, flush=True))
        write(fit, args.out, args.note)
    except (FitError, model.ModelError, spice.SimulationError, WaveformError,
            line_measure.MeasureError) as exc:
        print(f"fit: {exc}", file=sys.stderr)
        return 1
    print(fit["run"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
