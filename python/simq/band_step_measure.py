"""Edges, decisions and flatness of the core held in the band step of the calibration."""

import numpy as np

from simq import loop_measure, phase
from simq.loop_measure import NotSettled
from simq.phase import WaveformError

__all__ = ["NotSettled", "WaveformError", "band_step_figures", "columns", "decisions", "edges_per_edge",
           "flat_point", "largest_step", "mean_lag_deg",
           "time_average"]

# band_step.wave, in the order the deck writes it
COLUMNS = ("time", "i", "ib", "q", "qb", "clk8", "dec", "vctrl", "vdcc", "xor_first", "xor", "xnor_first",
           "xnor")
SLOW = ("vctrl", "vdcc", "xor_first", "xor", "xnor_first", "xnor")
CLK8_CYCLES = 8
# a decision sampled between these shares of the supply is no logic level
UNDECIDED = (0.2, 0.8)


def columns(rows):
    """Named columns of a band_step.wave table."""
    return loop_measure.named_columns(rows, COLUMNS, "band step")


def edges_per_edge(time, reference, wave, threshold, start, stop, names=("reference", "wave")):
    """Rising edges of wave per rising edge of reference, and the count of reference edges.

    Only the whole reference cycles from start to stop are counted, from the first reference
    edge in the window to the last, so a wave that lags its reference is neither cut short
    nor counted twice at the window's ends.
    """
    if not start < stop:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s is empty")
    rises = phase.crossings(time, reference, threshold, "rise", names[0])
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise WaveformError(f"{names[0]}: {len(rises)} rising edges between {start:.4g} and {stop:.4g} s")
    edges = phase.crossings(time, wave, threshold, "rise", names[1])
    count = np.count_nonzero((edges >= rises[0]) & (edges < rises[-1]))
    return count / (len(rises) - 1), len(rises)


def mean_lag_deg(time, reference, wave, threshold, start, stop, period):
    """Mean phase of wave's rising edges in start to stop after the reference's rising edge before each."""
    rises = phase.crossings(time, reference, threshold, "rise", "reference")
    edges = phase.crossings(time, wave, threshold, "rise", "wave")
    edges = edges[(edges >= start) & (edges < stop)]
    return float(np.mean(phase.phase_errors(rises, edges, period, 0.0)))


def decisions(time, clk8, dec, vdd, start, stop):
    """dec at the middle of each whole clk8 cycle from start to stop, True where it reads 1.

    The comparator resolves within a nanosecond of clk8's rising edge and its output latch
    holds the decision until the next one, so the middle of the cycle reads the value that
    the logic registers at the following edge, away from both transitions.
    """
    if vdd is None or vdd <= 0:
        raise WaveformError(f"supply of {vdd!r} V")
    rises = phase.crossings(time, clk8, vdd / 2, "rise", "clk8")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise WaveformError(f"clk8: {len(rises)} rising edges between {start:.4g} and {stop:.4g} s")
    middles = (rises[:-1] + rises[1:]) / 2
    time, dec = phase.samples(time, dec, "dec")
    values = np.interp(middles, time, dec)
    undecided = (values > UNDECIDED[0] * vdd) & (values < UNDECIDED[1] * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise WaveformError(f"dec reads {values[first]:.3f} V at {middles[first]:.4g} s, no logic level")
    return values > vdd / 2


def time_average(time, value, start, stop):
    """Time average of value from start to stop."""
    time, value = phase.samples(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def largest_step(means, start=0):
    """The node whose block mean moved most from block start on, and that step in volts."""
    if not means:
        raise WaveformError("no node to judge")
    found = None
    for name, values in means.items():
        steps = np.abs(np.diff(np.asarray(values, dtype=float)[start:]))
        if len(steps) == 0:
            raise WaveformError(f"{name}: fewer than two blocks from block {start}")
        if found is None or steps.max() > found[1]:
            found = (name, float(steps.max()))
    return found


def flat_point(means, flat_v, flat_blocks):
    """Blocks run when every node's block mean first moved by less than its limit for flat_blocks blocks in a row.

    means holds each node's block means by name, and flat_v the limit in volts, alike for every node
    or by name; None where they never go flat.
    """
    limits = flat_v if isinstance(flat_v, dict) else {name: flat_v for name in means}
    if set(limits) != set(means):
        raise ValueError(f"flatness limits must name exactly {', '.join(means)}")
    lengths = {len(values) for values in means.values()}
    if len(lengths) != 1:
        raise WaveformError("the nodes have different numbers of blocks")
    blocks = lengths.pop()
    flat = 0
    for k in range(1, blocks):
        steady = all(abs(values[k] - values[k - 1]) < limits[name] for name, values in means.items())
        flat = flat + 1 if steady else 0
        if flat >= flat_blocks:
            return k + 1
    return None


def band_step_figures(rows, period, vdd, block_cycles, flat_mv, flat_blocks, hold_clk8, filter_mv=None):
    """Figures of one band step run, stopped hold_clk8 clk8 cycles after its slow nodes went flat.

    vctrl and vdcc are held to flat_mv a block, the four xor filter nodes to filter_mv (flat_mv if None).
    """
    wave = columns(rows)
    time = wave["time"]
    stop = time[-1]
    cycles_run = stop / period
    hold_cycles = CLK8_CYCLES * hold_clk8

    means = {name: loop_measure.block_means(time, wave[name], period, block_cycles) for name in SLOW}
    filter_mv = flat_mv if filter_mv is None else filter_mv
    limits = {name: (flat_mv if name in ("vctrl", "vdcc") else filter_mv) / 1000 for name in SLOW}
    flat_blocks_run = flat_point(means, limits, flat_blocks)
    if flat_blocks_run is None:
        # the node furthest over its own limit is named
        scaled = {name: np.asarray(values) / limits[name] for name, values in means.items()}
        name, ratio = largest_step(scaled, max(0, len(means["vctrl"]) - flat_blocks - 1))
        step = ratio * limits[name]
        raise NotSettled(f"not flat within {flat_mv:g} mV (xor filters {filter_mv:g} mV) for {flat_blocks} "
                         f"blocks of {block_cycles} cycles "
                         f"in {cycles_run:.0f} cycles; {name} still moved {1e3 * step:.3g} mV a block")
    flat_cycles = flat_blocks_run * block_cycles
    start = loop_measure.hold_start(flat_cycles, hold_cycles, stop, period)

    q_ratio, i_edges = edges_per_edge(time, wave["i"], wave["q"], vdd / 2, start, stop, ("lane0_i", "lane0_q"))
    qb_ratio, ib_edges = edges_per_edge(time, wave["ib"], wave["qb"], vdd / 2, start, stop,
                                        ("lane0_ib", "lane0_qb"))
    lag = None
    if q_ratio == 1:
        lag = mean_lag_deg(time, wave["i"], wave["q"], vdd / 2, start, stop, period)
    read = decisions(time, wave["clk8"], wave["dec"], vdd, start, stop)
    if len(read) < hold_clk8 - 1:
        raise WaveformError(f"only {len(read)} decisions in the last {hold_clk8} clk8 cycles")
    drift = largest_step({name: values[:flat_blocks_run] for name, values in means.items()},
                         flat_blocks_run - flat_blocks - 1)[1]
    final = {name: time_average(time, wave[name], start, stop) for name in ("vctrl", "vdcc", "xor", "xnor")}
    found = {
        "q_edges_per_i": q_ratio,
        "qb_edges_per_ib": qb_ratio,
        "i_edges": float(i_edges),
        "ib_edges": float(ib_edges),
        "decisions": float(len(read)),
        "decision_share": float(np.mean(read)),
        "vctrl_final_v": final["vctrl"],
        "vdcc_final_v": final["vdcc"],
        "xor_final_v": final["xor"],
        "xnor_final_v": final["xnor"],
        "xor_less_xnor_mv": 1e3 * (final["xor"] - final["xnor"]),
        "drift_mv": 1e3 * drift,
        "cycles_to_flat": float(flat_cycles),
        "cycles_run": float(round(cycles_run)),
    }
    # q's phase means something only where q makes one edge a cycle
    if lag is not None:
        found["q_after_i_deg"] = lag
    return found
