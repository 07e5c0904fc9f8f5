"""Settling, phase and duty figures of the closed-loop transient."""

import numpy as np

from simq import duty, phase
from simq.phase import WaveformError

LANES = 4
OUTPUTS = ("i", "ib", "q", "qb")
NAMES = tuple(f"lane{lane}_{name}" for lane in range(LANES) for name in OUTPUTS)
COLUMNS = ("time",) + NAMES + ("vctrl", "vdcc", "clk8")
# loop_slow.wave: vctrl, vdcc and the slow nodes that the deck starts by parameter
SLOW = ("vctrl", "vdcc", "dump_start", "dummy_start", "latch_first_start", "latch_start",
        "latchb_first_start", "latchb_start", "xor_first_start", "xor_start", "xnor_first_start",
        "xnor_start")

BLOCK_CYCLES = 10
FLAT_BLOCKS = 3
FLAT_MV = 1.0
HOLD_CYCLES = 20

# share of the start error over which the decay of the phase error is fitted
FIT_HIGH = 0.5
FIT_LOW = 0.05


class NotSettled(WaveformError):
    pass


def named_columns(rows, names, what):
    """Columns of a wrdata table by name, with the repeated time points of stop and resume dropped."""
    try:
        data = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as exc:
        raise WaveformError(f"{what} waveform is not numeric") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"expected {len(names)} columns ({', '.join(names)}), found shape {data.shape}")
    if len(data) < 2:
        raise WaveformError(f"{what} waveform has fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{what} waveform holds a value that is not a number")
    # stop and resume write the time point where the run paused twice
    data = data[np.append(np.diff(data[:, 0]) != 0, True)]
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{what} waveform: time goes backwards")
    return {name: data[:, k] for k, name in enumerate(names)}


def columns(rows):
    """Named columns of a loop.wave table."""
    return named_columns(rows, COLUMNS, "loop")


def block_means(time, value, period, block_cycles=BLOCK_CYCLES):
    """Time average of value over each whole block of block_cycles periods from time zero."""
    time, value = phase.samples(time, value)
    length = block_cycles * period
    count = int(np.floor(time[-1] / length * (1 + 1e-9)))
    if count < 1:
        raise WaveformError(f"run of {time[-1]:.4g} s is shorter than one block")
    means = []
    for k in range(count):
        begin, end = k * length, (k + 1) * length
        inside = (time > begin) & (time < end)
        points = np.concatenate(([begin], time[inside], [end]))
        values = np.interp(points, time, value)
        means.append(np.trapezoid(values, points) / length)
    return np.array(means)


def flat_point(vctrl_means, vdcc_means, flat_v, flat_blocks=FLAT_BLOCKS):
    """Blocks run when both means first changed by less than flat_v for flat_blocks blocks in a row."""
    vctrl_means = np.asarray(vctrl_means, dtype=float)
    vdcc_means = np.asarray(vdcc_means, dtype=float)
    if len(vctrl_means) != len(vdcc_means):
        raise WaveformError("vctrl and vdcc have different numbers of blocks")
    flat = 0
    for k in range(1, len(vctrl_means)):
        steady = (abs(vctrl_means[k] - vctrl_means[k - 1]) < flat_v
                  and abs(vdcc_means[k] - vdcc_means[k - 1]) < flat_v)
        flat = flat + 1 if steady else 0
        if flat >= flat_blocks:
            return k + 1
    return None


def hold_start(flat_cycles, hold_cycles, stop, period):
    """Start of the last hold_cycles of a run that ends at stop, which must lie after flat_cycles."""
    cycles_run = stop / period
    if flat_cycles + hold_cycles > cycles_run + 0.5:
        raise NotSettled(f"flat only at {flat_cycles} cycles, with no {hold_cycles} cycles "
                         f"left before the end at {cycles_run:.0f}")
    return stop - hold_cycles * period


def _next_after(edges, times):
    """First edge after each of times, nan where there is none."""
    index = np.searchsorted(edges, times, side="right")
    found = np.full(len(times), np.nan)
    inside = index < len(edges)
    found[inside] = edges[index[inside]]
    return found


def lane_phases(wave, period, vdd, start, stop):
    """Per cycle and lane: rising phases after the lane's own i of q, ib and qb, and i after lane 0's i.

    A cycle is one rising edge of the lane's i in start <= t < stop whose q, ib and qb edges
    follow before stop. Phases are in degrees.
    """
    rises = {name: phase.crossings(wave["time"], wave[name], vdd / 2, "rise", name)
             for name in NAMES}
    reference = rises["lane0_i"]
    result = []
    for lane in range(LANES):
        edges = {name: rises[f"lane{lane}_{name}"] for name in OUTPUTS}
        i = edges["i"][(edges["i"] >= start) & (edges["i"] < stop)]
        q = _next_after(edges["q"], i)
        ib = _next_after(edges["ib"], i)
        qb_after_ib = _next_after(edges["qb"], ib)
        qb = _next_after(edges["qb"], i)
        whole = np.isfinite(q) & np.isfinite(ib) & np.isfinite(qb) & np.isfinite(qb_after_ib)
        whole &= np.fmax(qb, qb_after_ib) < stop
        i, q, ib, qb, qb_after_ib = i[whole], q[whole], ib[whole], qb[whole], qb_after_ib[whole]
        if len(i) == 0:
            raise WaveformError(f"lane{lane}: no whole cycle between {start:.4g} and {stop:.4g} s")
        nearest = reference[np.argmin(np.abs(reference[None, :] - i[:, None]), axis=1)]
        scale = 360.0 / period
        result.append({
            "i": (i - nearest) * scale,
            "q": (q - i) * scale,
            "ib": (ib - i) * scale,
            "qb": (qb - i) * scale,
            "q_after_i": (q - i) * scale,
            "qb_after_ib": (qb_after_ib - ib) * scale,
            "time": i,
        })
    return result


def worst_quadrature(phases):
    """Largest |Q after I - 90| and |QB after IB - 90| over every lane and cycle, with its sign."""
    errors = np.concatenate([np.concatenate((lane["q_after_i"], lane["qb_after_ib"])) - 90.0
                             for lane in phases])
    return phase.worst_abs(errors)


def decay_constant(time, error, period, high=FIT_HIGH, low=FIT_LOW):
    """Time constant, in input cycles, of error's exponential decay toward zero.

    The fit takes the samples after the peak whose magnitude lies between low and high
    shares of the peak, up to the first sample below low.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if len(time) != len(error) or len(time) < 5:
        raise WaveformError("decay: fewer than five samples or unequal lengths")
    peak = int(np.argmax(np.abs(error)))
    size = abs(error[peak])
    if size == 0:
        raise WaveformError("decay: the error is zero throughout")
    time, error = time[peak:], error[peak:] / size
    chosen = (np.abs(error) <= high) & (np.abs(error) >= low)
    below = np.nonzero(np.abs(error) < low)[0]
    if len(below):
        chosen[below[0]:] = False
    if np.count_nonzero(chosen) < 3:
        raise WaveformError(f"decay: fewer than three samples between {low} and {high} of the peak")
    signs = np.sign(error[chosen])
    if np.any(signs != signs[0]):
        raise WaveformError("decay: the error changes sign inside the fitted span")
    slope = np.polyfit(time[chosen], np.log(np.abs(error[chosen])), 1)[0]
    if not slope < 0:
        raise WaveformError("decay: the error does not fall")
    return float(-1.0 / slope / period)


def loop_figures(rows, period, vdd, block_cycles=BLOCK_CYCLES, flat_mv=FLAT_MV,
                 flat_blocks=FLAT_BLOCKS, hold_cycles=HOLD_CYCLES):
    """Figures of one closed-loop run that was stopped hold_cycles after vctrl and vdcc went flat."""
    wave = columns(rows)
    time = wave["time"]
    stop = time[-1]
    cycles_run = stop / period
    vctrl_means = block_means(time, wave["vctrl"], period, block_cycles)
    vdcc_means = block_means(time, wave["vdcc"], period, block_cycles)
    flat_blocks_run = flat_point(vctrl_means, vdcc_means, flat_mv / 1000, flat_blocks)
    if flat_blocks_run is None:
        raise NotSettled(f"vctrl and vdcc are not flat within {flat_mv} mV for {flat_blocks} "
                         f"blocks of {block_cycles} cycles in {cycles_run:.0f} cycles")
    flat_cycles = flat_blocks_run * block_cycles
    start = hold_start(flat_cycles, hold_cycles, stop, period)

    phases = lane_phases(wave, period, vdd, start, stop)
    for lane, values in enumerate(phases):
        if len(values["time"]) < hold_cycles - 2:
            raise WaveformError(f"lane{lane}: only {len(values['time'])} whole cycles in the "
                                f"last {hold_cycles}")
    figures = {
        "lock_error_deg": abs(worst_quadrature(phases)),
        "lock_mean_error_deg": float(np.mean(np.concatenate(
            [np.concatenate((p["q_after_i"], p["qb_after_ib"])) for p in phases])) - 90.0),
    }
    for lane, values in enumerate(phases):
        for name in OUTPUTS:
            figures[f"lane{lane}_{name}_deg"] = float(np.mean(values[name]))

    shares = {}
    for name in NAMES:
        shares[name] = duty.mean_duty(time, wave[name], vdd / 2, start - 0.5 * period,
                                      stop - 1.5 * period, name)
    for name in NAMES:
        figures[f"{name}_duty_pct"] = 100 * shares[name]
    figures["duty_min_pct"] = 100 * min(shares.values())
    figures["duty_max_pct"] = 100 * max(shares.values())

    held = time >= start
    figures["vctrl_final_v"] = float(np.mean(wave["vctrl"][held]))
    figures["vdcc_final_v"] = float(np.mean(wave["vdcc"][held]))
    first = flat_blocks_run - flat_blocks - 1
    figures["vctrl_drift_mv"] = 1000 * float(np.max(np.abs(np.diff(vctrl_means[first:]))))
    figures["vdcc_drift_mv"] = 1000 * float(np.max(np.abs(np.diff(vdcc_means[first:]))))
    figures["cycles_to_flat"] = float(flat_cycles)
    figures["cycles_run"] = float(round(cycles_run))

    trajectory = lane0_trajectory(wave, period, vdd)
    figures["lock_start_error_deg"] = float(trajectory["error"][0])
    settled = float(np.mean(trajectory["error"][trajectory["time"] >= start]))
    tau = decay_constant(trajectory["time"], trajectory["error"] - settled, period)
    figures["loop_tau_cycles"] = tau
    figures["loop_bw_ratio"] = 1.0 / (2 * np.pi * tau)
    return figures


def lane0_trajectory(wave, period, vdd):
    """Lane 0's mean of Q after I and QB after IB, less 90 degrees, at every whole cycle of the run.

    The first cycle is left out, because its edges still come from the operating point.
    """
    lane = lane_phases(wave, period, vdd, wave["time"][0], wave["time"][-1])[0]
    if len(lane["time"]) < 2:
        raise WaveformError("lane0: fewer than two whole cycles")
    return {"time": lane["time"][1:],
            "error": (lane["q_after_i"][1:] + lane["qb_after_ib"][1:]) / 2 - 90.0}


def step_agreement(tran_time, tran_error, model_time, model_error, period, settled_from):
    """Agreement of the model's response to the start error with the transistors', in percent.

    Each response is its error less its own mean from settled_from to the end, so that the
    static lock offsets, which the quad bench covers, drop out. Two figures are formed: the
    difference of the decay constants fitted alike on both, as a share of the transistors',
    and the largest difference of the two responses at the transistors' cycles, as a share of
    the transistors' largest response. step_error_pct is the larger of the two.
    """
    tran_time, tran_error = phase.samples(tran_time, tran_error, "transistor response")
    model_time, model_error = phase.samples(model_time, model_error, "model response")
    if model_time[0] > tran_time[0] or model_time[-1] < tran_time[-1]:
        raise WaveformError(f"model response spans {model_time[0]:.4g} to {model_time[-1]:.4g} s, "
                            f"not the transistors' {tran_time[0]:.4g} to {tran_time[-1]:.4g} s")
    responses = []
    for time, error in ((tran_time, tran_error), (model_time, model_error)):
        tail = time >= settled_from
        if np.count_nonzero(tail) < 2:
            raise WaveformError(f"fewer than two samples after {settled_from:.4g} s")
        responses.append(error - np.mean(error[tail]))
    tran, model = responses
    tau_tran = decay_constant(tran_time, tran, period)
    tau_model = decay_constant(model_time, model, period)
    size = float(np.max(np.abs(tran)))
    difference = np.abs(np.interp(tran_time, model_time, model) - tran)
    tau_pct = 100 * abs(tau_model - tau_tran) / tau_tran
    trajectory_pct = 100 * float(np.max(difference)) / size
    return {
        "step_error_pct": max(tau_pct, trajectory_pct),
        "step_tau_pct": tau_pct,
        "step_trajectory_pct": trajectory_pct,
        "model_tau_cycles": tau_model,
        "transistor_tau_cycles": tau_tran,
    }


def settled_values(rows, period, flat_v, flat_blocks=FLAT_BLOCKS, block_cycles=BLOCK_CYCLES,
                   hold_cycles=HOLD_CYCLES, names=SLOW):
    """Every slow node's value at the cycle boundaries of the held window, once all are flat.

    rows is loop_slow.wave. Each node's block means must have changed by less than flat_v (volts,
    or a table of volts by name, where None leaves a node unjudged) for flat_blocks blocks in a row
    before the held window. The values are read at whole periods, the phase of the cycle at which
    the deck's .ic lines set them, and each node's largest step is returned beside them.
    """
    limits = flat_v if isinstance(flat_v, dict) else {name: flat_v for name in names}
    if set(limits) != set(names):
        raise ValueError(f"flatness limits must name exactly {', '.join(names)}")
    try:
        data = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as exc:
        raise WaveformError("slow-node waveform is not numeric") from exc
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise WaveformError(f"expected {len(names) + 1} columns (time and {', '.join(names)}), "
                            f"found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError("slow-node waveform holds a value that is not a number")
    data = data[np.append(np.diff(data[:, 0]) != 0, True)]
    time = data[:, 0]
    cycles = int(np.floor(time[-1] / period * (1 + 1e-9)))
    hold_start = cycles - hold_cycles
    last_block = hold_start // block_cycles
    if last_block < flat_blocks + 1:
        raise NotSettled(f"{cycles} cycles leave fewer than {flat_blocks + 1} blocks before the "
                         f"last {hold_cycles}")
    values, drifts = {}, {}
    for k, name in enumerate(names):
        value = data[:, k + 1]
        means = block_means(time, value, period, block_cycles)[:last_block]
        steps = np.abs(np.diff(means[-(flat_blocks + 1):]))
        if limits[name] is not None and np.any(steps >= limits[name]):
            raise NotSettled(f"{name} moved by {1e3 * float(np.max(steps)):.3f} mV a block in the "
                             f"last {flat_blocks} blocks before the held window, against "
                             f"{1e3 * limits[name]:g} mV")
        boundaries = np.arange(hold_start, cycles + 1) * period
        values[name] = float(np.mean(np.interp(boundaries, time, value)))
        drifts[name] = float(np.max(steps))
    return values, drifts
