"""Quadrature, duty, sensor and settling figures of the whole core's transient."""

import numpy as np

from simq import duty, phase

LANES = 4
INTERVALS = (("q_after_i", "i", "q"), ("qb_after_ib", "ib", "qb"))
OUTPUTS = [f"lane{lane}_{name}" for lane in range(LANES) for name in ("i", "ib", "q", "qb")]


class MeasureError(phase.WaveformError):
    pass


def _wave(waves, name):
    if name not in waves or waves[name] is None:
        raise MeasureError(f"{name}: waveform missing")
    return waves[name]


def _window(start, stop):
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")


def interval_errors(time, reference, delayed, vdd, period, start, stop, name="interval"):
    """Lag of every rising edge of delayed in the window after the last rising edge of reference, less 90 degrees.

    Every reference edge that has a whole period left in the window must be followed by a delayed
    edge within that period, so a window that lacks one delayed edge fails.
    """
    _window(start, stop)
    try:
        first = phase.crossings(time, reference, vdd / 2, "rise", f"{name} reference")
        second = phase.crossings(time, delayed, vdd / 2, "rise", f"{name} delayed")
    except phase.WaveformError as exc:
        raise MeasureError(str(exc)) from exc
    errors = []
    for edge in second[(second >= start) & (second < stop)]:
        before = first[first <= edge]
        if len(before) == 0:
            raise MeasureError(f"{name}: no reference edge before {edge:.4e} s")
        lag = edge - before[-1]
        if lag > period:
            raise MeasureError(f"{name}: a reference edge is missing before {edge:.4e} s")
        errors.append(lag / period * 360.0 - 90.0)
    for edge in first[(first >= start) & (first < stop - period)]:
        if not np.any((second > edge) & (second <= edge + period)):
            raise MeasureError(f"{name}: a delayed edge is missing after {edge:.4e} s")
    return np.array(errors)


def intervals(time, waves, vdd, period, start, stop, cycles, lanes=LANES):
    """Every edge's error of Q after I and QB after IB at every lane, by name (lane0_q_after_i, ...)."""
    found = {}
    for lane in range(lanes):
        for label, first, second in INTERVALS:
            name = f"lane{lane}_{label}"
            errors = interval_errors(time, _wave(waves, f"lane{lane}_{first}"),
                                     _wave(waves, f"lane{lane}_{second}"), vdd, period,
                                     start, stop, name)
            if len(errors) < cycles:
                raise MeasureError(f"{name}: {len(errors)} edges in the window, fewer than {cycles}")
            found[name] = errors
    return found


def worst_edge(errors):
    """The signed error of largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("worst edge: no edges")
    return float(errors[np.argmax(np.abs(errors))])


def quadrature(time, waves, vdd, period, start, stop, cycles, lanes=LANES):
    """Errors of Q after I and QB after IB at every lane, each over at least cycles edges.

    Returns the worst magnitude over every edge, lane and interval, with the mean error of
    each interval by name (lane0_q_after_i, ...).
    """
    found = intervals(time, waves, vdd, period, start, stop, cycles, lanes)
    means = {name: float(np.mean(errors)) for name, errors in found.items()}
    worst = max(abs(worst_edge(errors)) for errors in found.values())
    return worst, means


def duty_range(time, waves, vdd, start, stop, cycles, names=OUTPUTS):
    """Lowest and highest duty of any whole cycle of any output that starts in the window, in percent."""
    _window(start, stop)
    low, high, each = np.inf, -np.inf, {}
    for name in names:
        wave = _wave(waves, name)
        try:
            starts, shares = duty.cycle_duty(time, wave, vdd / 2, name)
        except phase.WaveformError as exc:
            raise MeasureError(str(exc)) from exc
        lengths = np.diff(starts)
        lengths = np.append(lengths, np.median(lengths) if len(lengths) else 0.0)
        chosen = (starts >= start) & (starts < stop)
        shares, lengths = shares[chosen], lengths[chosen]
        if len(lengths) and np.any(np.abs(lengths / np.median(lengths) - 1) > 0.5):
            raise MeasureError(f"{name}: a rising edge is missing in the window")
        if len(shares) < cycles:
            raise MeasureError(f"{name}: {len(shares)} whole cycles in the window, fewer than {cycles}")
        each[name] = 100.0 * float(np.mean(shares))
        low = min(low, 100.0 * float(np.min(shares)))
        high = max(high, 100.0 * float(np.max(shares)))
    return low, high, each


def period_mean(time, value, period, start, stop, name="waveform"):
    """Mean of value over the whole periods that fit in the window, by the trapezoid rule."""
    _window(start, stop)
    try:
        time, value = phase.samples(time, value, name)
    except phase.WaveformError as exc:
        raise MeasureError(str(exc)) from exc
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"{name}: the window holds no whole period")
    end = start + count * period
    if time[0] > start or time[-1] < end:
        raise MeasureError(f"{name}: samples span {time[0]:.4e} to {time[-1]:.4e} s, "
                           f"not the window {start:.4e} to {end:.4e} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (end - start))


def latch_reading_deg(time, out, complement, vdd, period, start, stop):
    """Sensor reading in degrees of q's phase from the mean of the latch output and its complement.

    A latch at 50% reads 0, and every degree of the mean quadrature interval moves its duty by
    1/180, so the difference of the two means is vdd / 90 a degree.
    """
    high = period_mean(time, out, period, start, stop, "latch output")
    low = period_mean(time, complement, period, start, stop, "latch complement")
    return 90.0 * (high - low) / vdd


def decisions(time, clk8, dec, vdd, start, stop):
    """The comparator's decision after every rising edge of clk8 in the window, read halfway to the next.

    The last edge needs no successor, only samples half a clk8 period past it.
    """
    _window(start, stop)
    try:
        time, level = phase.samples(time, dec, "dec")
        edges = phase.crossings(time, clk8, vdd / 2, "rise", "clk8")
    except phase.WaveformError as exc:
        raise MeasureError(str(exc)) from exc
    if len(edges) < 2:
        raise MeasureError("clk8 has fewer than two rising edges")
    half = float(np.median(np.diff(edges))) / 2
    chosen = np.nonzero((edges >= start) & (edges < stop) & (edges + half <= time[-1]))[0]
    if len(chosen) == 0:
        raise MeasureError(f"no clk8 decision can be read between {start:.4e} and {stop:.4e} s")
    bits = []
    for index in chosen:
        middle = edges[index] + half
        value = float(np.interp(middle, time, level))
        if value > 0.8 * vdd:
            bits.append(1)
        elif value < 0.2 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"dec reads {value:.3f} V at {middle:.4e} s, neither 0 nor 1")
    return edges[chosen], np.array(bits, dtype=int)


def block_means(time, value, period, start, cycles, name="waveform"):
    """Means over successive blocks of cycles periods from start to the end of the samples."""
    time = np.asarray(time, dtype=float)
    if len(time) == 0:
        raise MeasureError(f"{name}: waveform missing")
    span = cycles * period
    count = int(np.floor((time[-1] - start) / span + 1e-9))
    return np.array([period_mean(time, value, period, start + k * span, start + (k + 1) * span, name)
                     for k in range(count)])


def sensor_offsets(reading_swap0, reading_swap1, error_swap0, error_swap1):
    """Offsets of the sensor in each swap state, referred to q's phase.

    The sensor reads error + offset with swap 0 and -(error + offset) with swap 1, where
    error is the mean of lane 0's two interval errors measured at the same time. Offsets that
    arise after the swap keep their sign in the comparator's frame and so cancel in the sum of
    the two states.
    """
    values = (reading_swap0, reading_swap1, error_swap0, error_swap1)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError(f"sensor offsets: readings {values} are not all numbers")
    return reading_swap0 - error_swap0, -reading_swap1 - error_swap1


def segments(time, bits, vdd, shortest=0.0):
    """Runs of constant value of a bus given bit by bit, lowest bit first: (start, stop, value).

    A run shorter than shortest, such as the skew of two bits switching together, is merged
    into the run before it.
    """
    if not bits:
        raise MeasureError("segments: no bit waveforms")
    try:
        time, first = phase.samples(time, bits[0], "bit 0")
        levels = [first] + [phase.samples(time, wave, f"bit {k}")[1] for k, wave in enumerate(bits[1:], 1)]
    except phase.WaveformError as exc:
        raise MeasureError(str(exc)) from exc
    value = np.zeros(len(time), dtype=int)
    for k, level in enumerate(levels):
        value |= (level > vdd / 2).astype(int) << k
    changes = np.nonzero(np.diff(value))[0] + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(time) - 1]))
    runs = []
    for begin, end in zip(starts, stops):
        run = [float(time[begin]), float(time[end]), int(value[begin])]
        if runs and (run[1] - run[0] < shortest or run[2] == runs[-1][2]):
            runs[-1][1] = run[1]
            continue
        runs.append(run)
    return [tuple(run) for run in runs]


def signed(code, width=4):
    """Two's complement value of an unsigned code."""
    if not 0 <= code < 1 << width:
        raise MeasureError(f"code {code} does not fit in {width} bits")
    return code - (1 << width) if code >= 1 << (width - 1) else code


def sensor_line(errors, readings, name="sensor", span=1.0):
    """Slope and intercept of the sensor's reading against lane 0's mean interval error.

    The errors must spread over at least span degrees, so that the slope means something.
    """
    errors = np.asarray(errors, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if errors.shape != readings.shape or errors.ndim != 1 or len(errors) < 2:
        raise MeasureError(f"{name}: need two or more pairs of error and reading")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(readings))):
        raise MeasureError(f"{name}: an error or reading is not a number")
    if np.ptp(errors) < span:
        raise MeasureError(f"{name}: errors spread over {np.ptp(errors):.2f} degrees, less than {span}")
    slope, intercept = np.polyfit(errors, readings, 1)
    return float(slope), float(intercept)


def line_offsets(line_swap0, line_swap1):
    """Offsets referred to q's phase from the sensor's line in each swap state.

    The comparator flips where the reading crosses zero, at an error of -intercept / slope, and
    the model takes the offset as the negative of that error. The reading must rise with the
    error in swap 0 and fall with it in swap 1.
    """
    (slope0, intercept0), (slope1, intercept1) = line_swap0, line_swap1
    if not slope0 > 0:
        raise MeasureError(f"the swap 0 reading falls as the error rises (slope {slope0:.3f})")
    if not slope1 < 0:
        raise MeasureError(f"the swap 1 reading rises with the error (slope {slope1:.3f})")
    return intercept0 / slope0, intercept1 / slope1


def filtered_decisions(time, clk8, dec, high, low, vdd, start, stop):
    """Decisions after every clk8 rising edge in the window, with the comparator's input at each edge.

    The input is the filtered latch output less its complement, in degrees of q's phase (vdd / 90
    a degree), interpolated at the edge on which the comparator decides.
    """
    edges, bits = decisions(time, clk8, dec, vdd, start, stop)
    try:
        time, high = phase.samples(time, high, "filtered latch output")
        _, low = phase.samples(time, low, "filtered complement")
    except phase.WaveformError as exc:
        raise MeasureError(str(exc)) from exc
    readings = 90.0 * (np.interp(edges, time, high) - np.interp(edges, time, low)) / vdd
    return edges, bits, readings


def decision_check(bits, readings, expected, resolution):
    """Checked and failed counts of decisions against an expected bit.

    Only a decision whose comparator input lies beyond resolution (degrees) either side of zero
    is checked, because nearer zero the comparator's own offset may decide it either way.
    """
    bits = np.asarray(bits)
    readings = np.asarray(readings, dtype=float)
    if bits.shape != readings.shape or bits.ndim != 1:
        raise MeasureError("decision check: bits and readings differ in shape")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError(f"decision check: bits {bits.tolist()} are not all 0 or 1")
    if not np.all(np.isfinite(readings)):
        raise MeasureError("decision check: a reading is not a number")
    if expected not in (0, 1):
        raise MeasureError(f"decision check: expected bit {expected!r} is not 0 or 1")
    if not resolution >= 0:
        raise MeasureError(f"decision check: resolution {resolution!r} is not a positive number")
    checked = np.abs(readings) > resolution
    return int(np.count_nonzero(checked)), int(np.count_nonzero(checked & (bits != expected)))


def flat_by_count(means, tolerance, count):
    """True when each of the last count changes between successive block means is within tolerance."""
    means = np.asarray(means, dtype=float)
    if not np.all(np.isfinite(means)):
        raise MeasureError("flatness: a block mean is not a number")
    if not tolerance > 0 or count < 1:
        raise MeasureError(f"flatness: tolerance {tolerance!r} and count {count!r} must be positive")
    if len(means) < count + 1:
        return False
    return bool(np.all(np.abs(np.diff(means[-(count + 1):])) <= tolerance))


def settling_level(means):
    """Level at which a straight line through each block's change against its starting level gives no change.

    The blocks must approach it, so the change must fall as the level rises, by less than the level's
    own distance (a slope between -1 and 0), or the estimate means nothing.
    """
    means = np.asarray(means, dtype=float)
    if len(means) < 3 or not np.all(np.isfinite(means)):
        raise MeasureError("settling level: need three or more block means that are numbers")
    levels, changes = means[:-1], np.diff(means)
    if np.ptp(levels) == 0:
        raise MeasureError("settling level: the blocks do not move")
    slope, intercept = np.polyfit(levels, changes, 1)
    if not -1.0 < slope < 0.0:
        raise MeasureError(f"settling level: the blocks do not approach a level (slope {slope:.3f})")
    return float(-intercept / slope)


def deg_per_lsb(error_before, error_after, code):
    """Degrees of lane 0's mean interval moved by each trim code, from one step from code 0 to code."""
    if not isinstance(code, int) or code == 0:
        raise MeasureError(f"degrees per LSB need a step to a code other than 0, not {code!r}")
    if not (np.isfinite(error_before) and np.isfinite(error_after)):
        raise MeasureError("degrees per LSB: an error is not a number")
    return float((error_after - error_before) / code)
