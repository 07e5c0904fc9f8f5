"""Crossing skew of the input buffer's complementary outputs i and ib."""

import math

from simq import lane_measure as lm
from simq.lane_measure import MeasureError

__all__ = ["MeasureError", "block_means", "crossing_skews", "flat_end", "skew_figures"]

OPPOSITE = {"rise": "fall", "fall": "rise"}


def crossing_skews(times, true, comp, level, start, stop, period, edge):
    """Time of comp's opposite edge less true's edge, at each of true's edges in start to stop.

    Each edge of true is paired with the nearest opposite edge of comp, which must lie
    within a quarter period of it.
    """
    if edge not in OPPOSITE:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    times, true = lm.check_waveform(times, true, "i")
    _, comp = lm.check_waveform(times, comp, "ib")
    own = [t for t in lm.crossings(times, true, level, edge, start, "i") if t < stop]
    other = lm.crossings(times, comp, level, OPPOSITE[edge], start - period / 4, "ib")
    if not own:
        raise MeasureError(f"i has no {edge} edge in {start:g} to {stop:g} s")
    skews = []
    for t in own:
        near = [u for u in other if abs(u - t) < period / 4]
        if not near:
            raise MeasureError(f"ib has no {OPPOSITE[edge]} edge within a quarter period of i's {edge} at {t:g} s")
        skews.append(min(near, key=lambda u: abs(u - t)) - t)
    return skews


def skew_figures(times, true, comp, vdd, start, period, cycles):
    """Skews in degrees at the two crossings of each cycle, their means and the worst mean.

    Positive means ib's edge comes after i's. The two crossings are i rising with ib
    falling and i falling with ib rising, each averaged over the cycles of the window.
    """
    if vdd is None or not vdd > 0:
        raise MeasureError(f"supply of {vdd!r} V")
    if period is None or not period > 0 or not math.isfinite(period):
        raise MeasureError(f"period of {period!r} s")
    if cycles < 1:
        raise MeasureError(f"{cycles} cycles in the window")
    stop = start + cycles * period
    if stop > float(times[-1]):
        raise MeasureError(f"the window ends at {stop:g} s, after the waveform's end at {float(times[-1]):g} s")
    figures = {}
    for edge in ("rise", "fall"):
        skews = crossing_skews(times, true, comp, vdd / 2, start, stop, period, edge)
        if len(skews) != cycles:
            raise MeasureError(f"{len(skews)} {edge} edges of i in a window of {cycles} cycles")
        degrees = [360.0 * s / period for s in skews]
        figures[f"{edge}_deg"] = lm.mean(degrees)
        figures[f"{edge}_spread_deg"] = max(degrees) - min(degrees)
    figures["worst_deg"] = lm.worst([figures["rise_deg"], figures["fall_deg"]], "crossing skews")
    return figures


def block_means(times, values, start, period, cycles):
    """Means of values over successive blocks of whole cycles from start, to the end of the samples.

    Each mean is the trapezoid integral over its block, with the ends interpolated.
    """
    if period is None or not period > 0 or not math.isfinite(period):
        raise MeasureError(f"period of {period!r} s")
    if cycles < 1:
        raise MeasureError(f"blocks of {cycles} cycles")
    times, values = lm.check_waveform(times, values, "vdcc")
    span = cycles * period
    count = int(math.floor((times[-1] - start) / span + 1e-9))
    if start < times[0] or count < 1:
        raise MeasureError(f"no whole block of {cycles} cycles from {start:g} s")
    means = []
    for k in range(count):
        begin, end = start + k * span, start + (k + 1) * span
        inside = [(t, v) for t, v in zip(times, values) if begin < t < end]
        points = [(begin, _level(times, values, begin))] + inside + [(end, _level(times, values, end))]
        area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
        means.append(area / span)
    return means


def flat_end(means, limit, count):
    """Index of the first block that ends count successive changes of the block mean within limit, or None."""
    if not limit > 0 or count < 1:
        raise MeasureError(f"a flatness of {limit!r} over {count!r} blocks")
    run = 0
    for k in range(1, len(means)):
        if not all(math.isfinite(value) for value in means[k - 1:k + 1]):
            raise MeasureError(f"block mean {k} is not a number")
        run = run + 1 if abs(means[k] - means[k - 1]) < limit else 0
        if run >= count:
            return k
    return None


def _level(times, values, at):
    for k in range(1, len(times)):
        if times[k] >= at:
            if times[k] == times[k - 1]:
                return values[k]
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]
