"""Decisions, thresholds, edge timing and power from calibration sensor waveforms."""

import numpy as np

from simq import phase


MeasureError = phase.WaveformError

# move of the threshold in q's phase for a later edge on one input, as a share of the offset
LATCH_SHIFT = {"i": 0.5, "ib": 0.5, "q": -0.5, "qb": -0.5}


def rising_edges(time, clock, level, name="clk8"):
    """Times at which clock rises through level."""
    return phase.crossings(time, clock, level, "rise", name)


def falling_edges(time, value, level, name="pulse"):
    """Times at which value falls through level."""
    return phase.crossings(time, value, level, "fall", name)


def decisions(time, clock, dec, vdd, name="dec"):
    """Edge times of clock and the decision held after each, read just before the next edge."""
    time, dec = phase.samples(time, dec, name)
    edges = rising_edges(time, clock, vdd / 2)
    if len(edges) < 2:
        raise MeasureError(f"{name}: fewer than two clock edges")
    sample = edges[:-1] + 0.9 * np.diff(edges)
    level = np.interp(sample, time, dec)
    unclear = (level > 0.2 * vdd) & (level < 0.8 * vdd)
    if np.any(unclear):
        first = sample[np.argmax(unclear)]
        raise MeasureError(f"{name}: no logic level at {first:.4g} s")
    return edges[:-1], (level >= vdd / 2).astype(int)


def threshold(stimulus, decided, name="threshold"):
    """Stimulus value that best splits decisions of 0 below from decisions of 1 above."""
    stimulus = np.asarray(stimulus, dtype=float)
    decided = np.asarray(decided)
    if stimulus.ndim != 1 or stimulus.shape != decided.shape or len(stimulus) == 0:
        raise MeasureError(f"{name}: stimulus and decisions differ in shape or are empty")
    if not np.all(np.isfinite(stimulus)):
        raise MeasureError(f"{name}: stimulus holds a value that is not a number")
    if not np.all(np.isin(decided, (0, 1))):
        raise MeasureError(f"{name}: decisions other than 0 and 1")
    if np.all(decided == 0) or np.all(decided == 1):
        raise MeasureError(f"{name}: decision never flips over {stimulus.min():.4g} to {stimulus.max():.4g}")
    order = np.argsort(stimulus, kind="stable")
    x, d = stimulus[order], decided[order]
    # errors of a split after position k: ones at or below it plus zeros above it
    ones_below = np.concatenate(([0], np.cumsum(d)))
    zeros_above = np.concatenate(([0], np.cumsum((1 - d)[::-1])))[::-1]
    errors = ones_below + zeros_above
    best = np.flatnonzero(errors == errors.min())
    if errors.min() > 0.25 * len(d):
        raise MeasureError(f"{name}: decisions do not rise with the stimulus "
                           f"({errors.min()} of {len(d)} on the wrong side)")
    edges = np.concatenate(([x[0]], (x[:-1] + x[1:]) / 2, [x[-1]]))
    return float(edges[best].mean()), int(errors.min())


def two_way_threshold(rising, falling, name="threshold"):
    """Mean of the thresholds of a rising and a falling ramp, and half their difference."""
    up, _ = threshold(*rising, name=f"{name} rising")
    down, _ = threshold(*falling, name=f"{name} falling")
    return (up + down) / 2, (up - down) / 2


def period_mean(time, value, start, periods, period, name="reading"):
    """Mean of value over a whole number of periods from start."""
    time, value = phase.samples(time, value, name)
    if not period > 0 or periods < 1:
        raise MeasureError(f"{name}: needs a positive period and at least one of them")
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{name}: window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))


def crossing(x, y, name="crossing"):
    """x at which the straight line through the points (x, y) crosses zero."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{name}: needs two or more points of equal shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: a point is not a number")
    if np.ptp(x) == 0:
        raise MeasureError(f"{name}: every point has the same x")
    if np.ptp(y) == 0:
        raise MeasureError(f"{name}: the reading does not move")
    slope, offset = np.polyfit(x, y, 1)
    root = -offset / slope
    if not x.min() - 5 * np.ptp(x) <= root <= x.max() + 5 * np.ptp(x):
        raise MeasureError(f"{name}: zero at {root:.4g} lies far outside {x.min():.4g} to {x.max():.4g}")
    return float(root), float(slope)


def interval_phase(time, waves, vdd, period, name="inputs"):
    """Each rising edge of i and the mean of q after i and qb after ib that follow it, in degrees."""
    edges = {}
    for pin in ("i", "ib", "q", "qb"):
        if pin not in waves:
            raise MeasureError(f"{name}: no waveform for {pin}")
        edges[pin] = rising_edges(time, waves[pin], vdd / 2, f"{name} {pin}")
        if len(edges[pin]) < 3:
            raise MeasureError(f"{name}: fewer than three rising edges on {pin}")
    if not period > 0:
        raise MeasureError(f"{name}: period must be positive")
    starts, phases = [], []
    for start in edges["i"]:
        q = edges["q"][edges["q"] > start]
        ib = edges["ib"][edges["ib"] > start]
        if len(q) == 0 or len(ib) == 0:
            break
        qb = edges["qb"][edges["qb"] > ib[0]]
        if len(qb) == 0:
            break
        intervals = np.array([q[0] - start, qb[0] - ib[0]])
        if np.any(intervals >= period) or not 0.3 * period < ib[0] - start < 0.7 * period:
            raise MeasureError(f"{name}: rising edges at {start:.4e} s do not follow one another "
                               "within a period")
        starts.append(start)
        phases.append(intervals.mean() / period * 360.0)
    if len(starts) < 2:
        raise MeasureError(f"{name}: fewer than two whole cycles")
    return np.array(starts), np.array(phases)


def ideal_duty(delay, period, reading):
    """High share that an ideal latch or xor gives for q rising delay seconds after i."""
    if not period > 0:
        raise MeasureError("period must be positive")
    d = np.mod(np.asarray(delay, dtype=float), period)
    if reading == "latch":
        return np.mod(d, period / 2) / (period / 2)
    if reading == "xor":
        return np.where(d < period / 2, 2 * d / period, 2 - 2 * d / period)
    raise MeasureError(f"unknown reading {reading!r}")


def predicted_shift(pin, offset):
    """Move of the mean threshold in q's phase for an edge offset (s, later positive) on one input."""
    if pin not in LATCH_SHIFT:
        raise MeasureError(f"unknown input {pin!r}")
    return LATCH_SHIFT[pin] * offset


def pulses(time, value, vdd, name="pulse"):
    """Start and end times of every whole low pulse."""
    falls = phase.crossings(time, value, vdd / 2, "fall", name)
    rises = phase.crossings(time, value, vdd / 2, "rise", name)
    starts, ends = [], []
    for fall in falls:
        after = rises[rises > fall]
        if len(after) == 0:
            break
        starts.append(fall)
        ends.append(after[0])
    if not starts:
        raise MeasureError(f"{name}: no whole low pulse")
    return np.array(starts), np.array(ends)


def latch_timing(time, waves, vdd, name="latch"):
    """Pulse widths, the margin of each pulse beyond the latch's flip, and the gap between pulses.

    waves holds the set pulses pa and pb, the reset pulses pc and pd and the outputs lq and
    lqb. A set has flipped once lqb has fallen through vdd/2, a reset once lq has.
    """
    for key in ("pa", "pb", "pc", "pd", "lq", "lqb"):
        if key not in waves:
            raise MeasureError(f"{name}: no waveform for {key}")
    lq_falls = phase.crossings(time, waves["lq"], vdd / 2, "fall", f"{name} lq")
    lqb_falls = phase.crossings(time, waves["lqb"], vdd / 2, "fall", f"{name} lqb")
    widths, margins, marks = [], [], []
    for key, kind, flips in (("pa", 0, lqb_falls), ("pb", 0, lqb_falls), ("pc", 1, lq_falls),
                             ("pd", 1, lq_falls)):
        starts, ends = pulses(time, waves[key], vdd, f"{name} {key}")
        for start, end in zip(starts, ends):
            flip = flips[(flips > start) & (flips < start + 2 * (end - start))]
            if len(flip) == 0:
                raise MeasureError(f"{name}: the {key} pulse at {start:.4e} s does not flip the latch")
            widths.append(end - start)
            margins.append(end - flip[0])
            marks.append((start, end, kind))
    marks.sort()
    gaps = [b[0] - a[1] for a, b in zip(marks[:-1], marks[1:]) if a[2] != b[2]]
    if not gaps:
        raise MeasureError(f"{name}: no set pulse next to a reset pulse")
    return {"width_min": float(min(widths)), "width_max": float(max(widths)),
            "margin_min": float(min(margins)), "gap_min": float(min(gaps))}


def edges_per_period(reference, edges, name="edges"):
    """Number of edges in each period between consecutive reference edges."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.ndim != 1 or len(reference) < 2:
        raise MeasureError(f"{name}: fewer than two reference edges")
    if np.any(np.diff(reference) <= 0):
        raise MeasureError(f"{name}: reference edges out of order")
    return np.histogram(edges, bins=reference)[0]


def settled_after(decided, start, expected, name="decisions"):
    """Decisions from index start until every later one equals expected."""
    decided = np.asarray(decided)
    if start < 0 or start >= len(decided):
        raise MeasureError(f"{name}: start {start} lies outside {len(decided)} decisions")
    wrong = np.flatnonzero(decided[start:] != expected)
    if len(wrong) and wrong[-1] == len(decided) - start - 1:
        raise MeasureError(f"{name}: the last decision is not {expected}")
    return int(wrong[-1] + 1) if len(wrong) else 0


def average_power(time, current, vdd, start, stop, name="supply"):
    """Mean of current times vdd over the window; the current flows into the block."""
    time, current = phase.samples(time, current, name)
    if not stop > start:
        raise MeasureError(f"{name}: window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{name}: window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, current)
    mean = float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))
    if mean <= 0:
        raise MeasureError(f"{name}: mean current {mean:.4g} A does not flow into the block")
    return mean * vdd
