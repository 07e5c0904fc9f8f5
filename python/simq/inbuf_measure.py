"""Crossing skew of the input buffer's complementary outputs i and ib."""

import math

from simq import lane_measure as lm
from simq.lane_measure import MeasureError

__all__ = ["MeasureError", "crossing_skews", "skew_figures"]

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
