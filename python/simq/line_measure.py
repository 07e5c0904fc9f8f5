"""Stage delay of the delay line from waveforms, and the band figures of its delay table."""

import math
import re
from pathlib import Path

EXTRACTED = "extracted line, capacitance only"
SCHEMATIC = "schematic, transistors"


class MeasureError(ValueError):
    pass


def _check_wave(time, value, name):
    if time is None or value is None:
        raise MeasureError(f"{name}: waveform missing")
    if len(time) != len(value):
        raise MeasureError(f"{name}: {len(time)} time points but {len(value)} values")
    if len(time) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    for k, (t, v) in enumerate(zip(time, value)):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise MeasureError(f"{name}: non-finite sample at index {k}")
        if k and t <= time[k - 1]:
            raise MeasureError(f"{name}: time does not increase at index {k}")


def crossings(time, value, level, edge, name="signal"):
    """Times at which value crosses level in the given direction ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"{name}: edge must be 'rise' or 'fall', not {edge!r}")
    _check_wave(time, value, name)
    sign = 1.0 if edge == "rise" else -1.0
    found = []
    for k in range(1, len(time)):
        before = sign * (value[k - 1] - level)
        after = sign * (value[k] - level)
        if before < 0.0 <= after:
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def edge_delay(time, source, target, level, edge, start=0.0, names=("source", "target")):
    """Delay from the last source edge at or after start to the next target edge of the same direction."""
    source_edges = [t for t in crossings(time, source, level, edge, names[0]) if t >= start]
    if not source_edges:
        raise MeasureError(f"{names[0]}: no {edge} edge after {start:g} s")
    target_edges = crossings(time, target, level, edge, names[1])
    for origin in reversed(source_edges):
        following = [t for t in target_edges if t > origin]
        if following:
            return following[0] - origin
    raise MeasureError(f"{names[1]}: no {edge} edge follows a {names[0]} edge")


def edge_skew(time, first, first_edge, second, second_edge, level, start=0.0,
              names=("first", "second")):
    """Time of second's nearest second_edge less that of first's last first_edge after start."""
    first_edges = [t for t in crossings(time, first, level, first_edge, names[0]) if t >= start]
    if not first_edges:
        raise MeasureError(f"{names[0]}: no {first_edge} edge after {start:g} s")
    second_edges = crossings(time, second, level, second_edge, names[1])
    if not second_edges:
        raise MeasureError(f"{names[1]}: no {second_edge} edge")
    origin = first_edges[-1]
    return min(second_edges, key=lambda t: abs(t - origin)) - origin


def stage_delay(time, source, target, level, start=0.0, names=("source", "target")):
    """Rise and fall delays of one stage and their mean, as a dict."""
    rise = edge_delay(time, source, target, level, "rise", start, names)
    fall = edge_delay(time, source, target, level, "fall", start, names)
    return {"rise": rise, "fall": fall, "mean": 0.5 * (rise + fall)}


def cycle_delays(time, source, target, level, edge, start=0.0, names=("source", "target")):
    """Delay from each source edge at or after start to the next target edge of the same direction."""
    source_edges = [t for t in crossings(time, source, level, edge, names[0]) if t >= start]
    target_edges = crossings(time, target, level, edge, names[1])
    delays = []
    for k, origin in enumerate(source_edges):
        following = [t for t in target_edges if t > origin]
        if not following:
            break
        # a target edge past the next source edge belongs to a later cycle
        if k + 1 < len(source_edges) and following[0] > source_edges[k + 1]:
            raise MeasureError(f"{names[1]}: no {edge} edge between the {names[0]} edges at "
                               f"{origin:g} and {source_edges[k + 1]:g} s")
        delays.append(following[0] - origin)
    return delays


def _series(values, name):
    if not isinstance(values, (list, tuple)):
        raise MeasureError(f"{name}: not a list of delays")
    for k, value in enumerate(values):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
            raise MeasureError(f"{name}: cycle {k} holds {value!r}, not a positive delay")
    return list(values)


def flat_count(rise, fall, minimum, window, tolerance):
    """Fewest cycles, at least minimum, after which the last window cycles' rise delays lie within
    tolerance of each other and so do their fall delays; None while they do not."""
    rise, fall = _series(rise, "rise delays"), _series(fall, "fall delays")
    if not (isinstance(window, int) and isinstance(minimum, int) and 2 <= window <= minimum):
        raise MeasureError(f"a flatness window of {window!r} cycles within a minimum of {minimum!r} is not usable")
    if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and tolerance > 0.0):
        raise MeasureError(f"flatness tolerance {tolerance!r} is not a positive time")
    cycles = min(len(rise), len(fall))
    for count in range(minimum, cycles + 1):
        recent = (rise[count - window:count], fall[count - window:count])
        if all(max(values) - min(values) <= tolerance for values in recent):
            return count
    return None


def settled_delays(rise, fall, minimum, window, tolerance, cap, name="point"):
    """Rise and fall delays of the cycle at which the stage went flat, with that cycle count.

    The record holds one rise and one fall delay a cycle from the last step on. A record
    that is not flat within cap cycles fails, and so does a short one that has not yet
    reached cap, because the caller must run on before it reads.
    """
    count = flat_count(rise, fall, minimum, window, tolerance)
    if count is not None and count <= cap:
        return {"rise": rise[count - 1], "fall": fall[count - 1], "cycles": count}
    cycles = min(len(rise), len(fall))
    if cycles < cap:
        raise MeasureError(f"{name}: {cycles} cycles recorded, neither flat nor at the cap of {cap}")
    last = (rise[cap - window:cap], fall[cap - window:cap])
    spread = max(max(values) - min(values) for values in last)
    raise MeasureError(f"{name}: not flat within {cap} cycles (rise or fall moved {spread * 1e12:.3g} ps "
                       f"over the last {window}, against {tolerance * 1e12:.3g} ps)")


def interpolate(vctrl, delay, point):
    """Delay at one control voltage, linear between table points."""
    if len(vctrl) != len(delay) or len(vctrl) < 2:
        raise MeasureError("delay table needs two or more points of equal length")
    if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
        raise MeasureError("delay table control voltages must increase")
    if any(not math.isfinite(d) or d <= 0.0 for d in delay):
        raise MeasureError("delay table holds a missing or non-positive delay")
    if not vctrl[0] - 1e-9 <= point <= vctrl[-1] + 1e-9:
        raise MeasureError(f"{point} V lies outside the table ({vctrl[0]} to {vctrl[-1]} V)")
    for k in range(1, len(vctrl)):
        if point <= vctrl[k] + 1e-9:
            share = (point - vctrl[k - 1]) / (vctrl[k] - vctrl[k - 1])
            return delay[k - 1] + share * (delay[k] - delay[k - 1])
    return delay[-1]


def band_interval(vctrl, delay, low, high):
    """Smallest and largest delay of one band with the control voltage between low and high."""
    if high <= low:
        raise MeasureError(f"window {low} to {high} V is empty")
    inside = [interpolate(vctrl, delay, low), interpolate(vctrl, delay, high)]
    inside += [d for v, d in zip(vctrl, delay) if low < v < high]
    return min(inside), max(inside)


def _pairs(intervals):
    if len(intervals) < 2:
        raise MeasureError("band figures need two or more bands")
    for low, high in intervals:
        if not 0.0 < low < high:
            raise MeasureError(f"band interval {low} to {high} is empty or non-positive")
    return zip(intervals, intervals[1:])


def overlap_pct(intervals):
    """Smallest overlap of adjacent bands as a share of the narrower band, negative for a gap."""
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in _pairs(intervals):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        worst = min(worst, 100.0 * shared / narrower)
    return worst


def spacing_ratio(intervals):
    """Largest spacing of adjacent band centres over half the narrower band's span."""
    worst = 0.0
    for (low_a, high_a), (low_b, high_b) in _pairs(intervals):
        spacing = abs(0.5 * (low_b + high_b) - 0.5 * (low_a + high_a))
        half = 0.5 * min(high_a - low_a, high_b - low_b)
        worst = max(worst, spacing / half)
    return worst


def span_min(intervals):
    """Smallest ratio of largest to smallest delay of any band."""
    for low, high in intervals:
        if not 0.0 < low < high:
            raise MeasureError(f"band interval {low} to {high} is empty or non-positive")
    if not intervals:
        raise MeasureError("no bands")
    return min(high / low for low, high in intervals)


def false_lock_margin_pct(search_delays, frequency):
    """Smallest margin of 3T/4 over the delay at the search voltage, in percent of 3T/4."""
    if not search_delays:
        raise MeasureError("no delays at the search voltage")
    if any(not math.isfinite(d) or d <= 0.0 for d in search_delays):
        raise MeasureError("a delay at the search voltage is missing or non-positive")
    limit = 0.75 / frequency
    return min(100.0 * (limit - d) / limit for d in search_delays)


def lock_range_mhz(intervals):
    """Lowest and highest input frequency that some band locks, at a quarter period of delay."""
    if not intervals:
        raise MeasureError("no bands")
    for low, high in intervals:
        if not 0.0 < low <= high:
            raise MeasureError(f"band interval {low} to {high} is empty or non-positive")
    slowest = max(high for _, high in intervals)
    fastest = min(low for low, _ in intervals)
    return 1e-6 / (4.0 * slowest), 1e-6 / (4.0 * fastest)


def rise_fall_at_lock(vctrl, rise, fall, window, rates, periods=None, tolerance=0.03):
    """Worst (rise - fall) / T of the stage at the lock point T = 4 * mean delay, over the points in window and rates.

    periods, when given, holds the input period each point ran at, which must lie within tolerance of T.
    """
    low, high = window
    slowest, fastest = rates
    if high <= low or fastest <= slowest or slowest <= 0.0:
        raise MeasureError(f"window {low} to {high} V or rates {slowest:g} to {fastest:g} Hz is empty")
    if not rise or len(rise) != len(fall) or (periods is not None and len(periods) != len(rise)):
        raise MeasureError("rise, fall and period tables need the same bands")
    worst = None
    for band in range(len(rise)):
        rows = [rise[band], fall[band]] + ([periods[band]] if periods is not None else [])
        if any(len(row) != len(vctrl) for row in rows):
            raise MeasureError(f"band {band}: tables do not match the {len(vctrl)} control voltages")
        for k, point in enumerate(vctrl):
            up, down = rise[band][k], fall[band][k]
            numbers = all(isinstance(x, (int, float)) and math.isfinite(x) for x in (up, down))
            if not (numbers and up > 0.0 and down > 0.0):
                raise MeasureError(f"band {band} at {point} V: rise {up!r} or fall {down!r} is missing or non-positive")
            if not low - 1e-9 <= point <= high + 1e-9:
                continue
            period = 2.0 * (up + down)
            if not slowest <= 1.0 / period <= fastest:
                continue
            if periods is not None and abs(periods[band][k] - period) > tolerance * period:
                raise MeasureError(f"band {band} at {point} V ran at {periods[band][k]:g} s, "
                                   f"not near its lock period of {period:g} s")
            share = (up - down) / period
            if worst is None or abs(share) > abs(worst["share"]):
                worst = {"share": share, "band": band, "vctrl": point, "rate": 1.0 / period}
    if worst is None:
        raise MeasureError(f"no point locks within {slowest:g} to {fastest:g} Hz with vctrl in {low} to {high} V")
    return worst


def netlist_source(path):
    """What the line's netlist is: Magic's extraction or the schematic."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise MeasureError(f"line netlist {path}: {exc.strerror}") from exc
    # signoff's netlist holds several cells, so the extraction's title must be the line's own
    if not re.search(r"^\.subckt\s+simq_delay_line\s", text, flags=re.M | re.I):
        raise MeasureError(f"line netlist {path}: no simq_delay_line subcircuit")
    if re.search(r"^\*\s*simq_delay_line, extracted by Magic", text, flags=re.M):
        return EXTRACTED
    return SCHEMATIC
