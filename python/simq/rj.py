"""Random jitter from impulse sensitivities and device noise, an estimate.

ngspice's devices are silent in transient, so no transient gives random jitter. Phase noise
and jitter follow "Jitter" (lecture notes on jitter definitions, phase noise and their
conversions), sections "Phase Noise to Jitter" and "Phase Noise Modeling" (a flat L(f) of
independent edges has sigma^2 = L / (4 pi^2 f0)).
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simq import psij, spice

BAND = (1e4, 1e8)
BAND_POINTS = 400
ALIAS_LIMIT = 200e9


class RjError(ValueError):
    pass


# transitions and kick windows

@dataclass(frozen=True)
class Window:
    node: str
    polarity: str
    start: float
    stop: float
    middle: float = None

    def taus(self, count):
        step = (self.stop - self.start) / count
        return self.start + step * (np.arange(count) + 0.5)


def _finite(time, voltage, name):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise RjError(f"{name}: waveform missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise RjError(f"{name}: waveform not finite")
    if np.any(np.diff(time) <= 0):
        raise RjError(f"{name}: time does not increase")
    return time, voltage


def _cross(time, voltage, level, rising):
    """Crossing times of a waveform that _finite has checked, none where it never crosses."""
    try:
        return psij.crossings(time, voltage, level, "rising" if rising else "falling")[0]
    except psij.WaveformError:
        return np.array([])


def windows(time, voltage, low, high, begin, period, name, lead=0.25):
    """Kick windows of a node's rising and falling transitions in one cycle from `begin`.

    A window runs from `lead` of the transition's 10 to 90% span ahead of its
    10% crossing up to its 90% crossing of the swing from `low` to `high`, in
    seconds from `begin`. Past the 90% crossing the next stage has switched,
    and well ahead of the 10% crossing the node is held by its driver.
    """
    time, voltage = _finite(time, voltage, name)
    if not high > low:
        raise RjError(f"{name}: swing {low} to {high} is empty")
    if time[0] > begin or time[-1] < begin + 1.5 * period:
        raise RjError(f"{name}: waveform does not cover the cycle from {begin:.4e} s")
    found = []
    for polarity, rising in (("rise", True), ("fall", False)):
        levels = [low + fraction * (high - low) for fraction in (0.1, 0.5, 0.9)]
        middle = _cross(time, voltage, levels[1], rising)
        middle = middle[(middle >= begin) & (middle < begin + period)]
        if middle.size != 1:
            raise RjError(f"{name}: {middle.size} {polarity} crossings in the cycle, expected one")
        first = _cross(time, voltage, levels[0 if rising else 2], rising)
        last = _cross(time, voltage, levels[2 if rising else 0], rising)
        first = first[first <= middle[0]]
        last = last[last >= middle[0]]
        if first.size == 0 or last.size == 0:
            raise RjError(f"{name}: {polarity} does not span 10 to 90% of its swing")
        span = last[0] - first[-1]
        found.append(Window(name, polarity, first[-1] - lead * span - begin, last[0] - begin,
                            middle[0] - begin))
    return found


@dataclass(frozen=True)
class Kick:
    node: str
    polarity: str
    index: int
    tau: float
    time: float
    scale: float = 1.0


def schedule(groups, node_windows, count, first_cycle, period):
    """Kicks of every window of every node, one tau a cycle for each group.

    Nodes of one group share a cycle, and each node's two windows are kicked
    in the same cycle. Group g's k-th tau falls in cycle first_cycle + g * count + k.
    """
    if count < 1:
        raise RjError("at least one kick a window")
    kicks = []
    for g, group in enumerate(groups):
        for node in group:
            if node not in node_windows:
                raise RjError(f"no windows for {node}")
            for window in node_windows[node]:
                if window.stop - window.start >= period:
                    raise RjError(f"{node}: {window.polarity} window is longer than a period")
                for k, tau in enumerate(window.taus(count)):
                    cycle = first_cycle + g * count + k
                    kicks.append(Kick(node, window.polarity, k, float(tau), cycle * period + float(tau)))
    return kicks


def pulse_points(kicks, charge, width, edge):
    """PWL (time, current) points of trapezoidal pulses carrying `charge` times each kick's scale."""
    if not 0 < 2 * edge < width:
        raise RjError("pulse edges must be shorter than half its width")
    level = charge / (width - edge)
    points = []
    for kick in sorted(kicks, key=lambda item: item.time):
        start = kick.time - width / 2
        if points and start <= points[-1][0]:
            raise RjError(f"kicks on {kick.node} overlap at {kick.time:.4e} s")
        height = level * kick.scale
        points += [(start, 0.0), (start + edge, height), (start + width - edge, height),
                   (start + width, 0.0)]
    return points


# impulse sensitivity

def edge_times(time, voltage, level, name):
    """Rising crossings of a waveform at `level`."""
    time, voltage = _finite(time, voltage, name)
    return _cross(time, voltage, level, True)


def targets(node_windows, edges, period, reach, anchors=None, slack=0.05):
    """The output edge that each node's transitions drive, as a time in the cycle.

    `edges` maps each output to its rising edge's time in the same cycle as the
    windows. Of a node's two transitions, the one whose midpoint comes closest
    before the edge drives it, since the other drives the output's falling
    edge. That holds while the path is shorter than half a period. A longer
    path is read through an anchor: `anchors` maps a node to {output: anchor},
    and the node drives the output with the transition that drives the anchor,
    whose edge comes from the same input edge, at the output's own delay after
    the anchor's edge. A midpoint up to `slack` of a period after the edge still
    counts as before it, which covers the output node's own transition. The
    result maps (node, polarity, output) to the edge's time, midpoint plus delay.
    """
    anchors = anchors or {}
    found = {}

    def closest(node, output):
        if output not in edges:
            raise RjError(f"{output}: no edge time")
        delays = {}
        for window in node_windows[node]:
            if window.middle is None:
                raise RjError(f"{node}: {window.polarity} window has no midpoint")
            delays[window] = (edges[output] - window.middle + slack * period) % period - slack * period
        window = min(delays, key=delays.get)
        return window, window.middle + delays[window]

    for node, outputs in reach.items():
        if node not in node_windows:
            raise RjError(f"no windows for {node}")
        for output in outputs:
            anchor = anchors.get(node, {}).get(output)
            if anchor is None:
                window, at = closest(node, output)
            else:
                window, at = closest(node, anchor)
                if output not in edges:
                    raise RjError(f"{output}: no edge time")
                at += (edges[output] - edges[anchor]) % period
            found[(node, window.polarity, output)] = at
    return found


def sensitivities(kicks, clean, kicked, drives, charge, period):
    """h(tau) of each node at each output, in s/C, from edge shifts against the noiseless run.

    `clean` and `kicked` map each output to its rising edge times, and `drives`
    maps (node, polarity, output) to the time in the cycle of the output edge
    that the transition drives (see targets). Each kick is read at that edge of
    its own cycle. Kicks of the other transition are read nowhere, and a kick's
    effect on later edges (its memory) is left out. The result maps
    (node, output) to {polarity: (taus, h)}.
    """
    if charge <= 0:
        raise RjError("kick charge must be positive")
    outputs = sorted({key[2] for key in drives})
    shifts = {}
    for output in outputs:
        if output not in clean or output not in kicked:
            raise RjError(f"{output}: edges missing")
        before = np.asarray(clean[output], dtype=float)
        after = np.asarray(kicked[output], dtype=float)
        if before.size == 0 or before.size != after.size:
            raise RjError(f"{output}: {after.size} kicked rising edges against {before.size} noiseless")
        shifts[output] = (before, after - before)
    result = {}
    for kick in kicks:
        if kick.scale != 1.0:
            continue
        cycle = round((kick.time - kick.tau) / period)
        for (node, polarity, output), at in drives.items():
            if node != kick.node or polarity != kick.polarity:
                continue
            before, shift = shifts[output]
            expected = cycle * period + at
            index = int(np.argmin(np.abs(before - expected)))
            if abs(before[index] - expected) > period / 4:
                raise RjError(f"{output}: no edge near {expected:.4e} s for the kick on {node}")
            entry = result.setdefault((node, output), {}).setdefault(polarity, {})
            entry[kick.index] = (kick.tau, shift[index] / charge)
    packed = {}
    for key, polarities in result.items():
        packed[key] = {}
        for polarity, points in polarities.items():
            order = sorted(points)
            packed[key][polarity] = (np.array([points[k][0] for k in order]),
                                     np.array([points[k][1] for k in order]))
    return packed


def linearity(clean, kicked, single, double):
    """Ratio of the edge shifts of a kick of twice the size to those of the single kick.

    `single` and `double` are (output, edge index) pairs of the two kicks' edges.
    """
    shifts = []
    for output, index in (single, double):
        before = np.asarray(clean[output], dtype=float)
        after = np.asarray(kicked[output], dtype=float)
        if index >= min(before.size, after.size):
            raise RjError(f"{output}: no edge {index} for the linearity check")
        shifts.append(after[index] - before[index])
    if shifts[0] == 0:
        raise RjError("the single kick moved no edge")
    return shifts[1] / shifts[0]


# noise sources

def read_noise(path):
    """Frequency and one-sided density of an ngspice wrdata noise listing."""
    path = Path(path)
    try:
        rows = spice.read_wrdata(path)
    except spice.SimulationError as exc:
        raise RjError(f"noise listing: {exc}") from exc
    if len(rows[0]) != 2:
        raise RjError(f"{path}: expected frequency and density, got {len(rows[0])} columns")
    if len(rows) < 2:
        raise RjError(f"{path}: fewer than two points")
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)):
        raise RjError(f"{path}: density not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RjError(f"{path}: frequencies do not increase from above zero")
    if np.any(density <= 0):
        raise RjError(f"{path}: density not positive")
    return frequency, density


def current_psd(frequency, density):
    """White floor (A^2/Hz) and excess PSD callable of a density table in A/sqrt(Hz).

    The floor is the top point's power, where thermal noise alone is left. The
    excess is log-interpolated, goes on with its first slope below the table and
    is zero above it.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    white = float(power[-1])
    rest = np.maximum(power - white, white * 1e-12)
    logf, logs = np.log(frequency), np.log(rest)
    slope = (logs[1] - logs[0]) / (logf[1] - logf[0])

    def excess(f):
        f = np.maximum(np.abs(np.asarray(f, dtype=float)), 1e-3)
        inner = np.exp(np.interp(np.log(f), logf, logs))
        below = np.exp(logs[0] + slope * (np.log(f) - logf[0]))
        return np.where(f < frequency[0], below, np.where(f > frequency[-1], 0.0, inner))

    return white, excess


# integration

def cells(tau):
    """Edges of the cells around each tau, halfway to its neighbours and as wide again at the ends."""
    tau = np.asarray(tau, dtype=float)
    if tau.ndim != 1 or tau.size < 2 or np.any(np.diff(tau) <= 0):
        raise RjError("an ISF needs at least two increasing taus")
    middle = (tau[1:] + tau[:-1]) / 2
    return (np.concatenate([[tau[0] - (middle[0] - tau[0])], middle]),
            np.concatenate([middle, [tau[-1] + (tau[-1] - middle[-1])]]))


def _checked(tau, h):
    h = np.asarray(h, dtype=float)
    if np.shape(tau) != h.shape or not np.all(np.isfinite(h)):
        raise RjError("ISF values missing, of unequal length or not finite")
    return cells(tau), h


def transform(tau, h, frequency):
    """Fourier transform of h held constant over each tau's cell and zero outside them."""
    (start, stop), h = _checked(tau, h)
    w = 2 * np.pi * np.asarray(frequency, dtype=float)[..., None]
    small = np.abs(w) * (stop[-1] - start[0] + np.max(np.abs(stop))) < 1e-6
    ws = np.where(small, 1.0, w)
    exact = h * (np.exp(-1j * ws * start) - np.exp(-1j * ws * stop)) / (1j * ws)
    return np.sum(np.where(small, h * (stop - start), exact), axis=-1)


def area(tau, h):
    """Integral of h over tau, in s/A."""
    (start, stop), h = _checked(tau, h)
    return float(np.sum(h * (stop - start)))


def energy(tau, h):
    """Integral of h squared over tau."""
    (start, stop), h = _checked(tau, h)
    return float(np.sum(h ** 2 * (stop - start)))


def edge_psd(tau, h, white, excess, frequency, fin):
    """One-sided PSD (s^2/Hz) of the edge timing sequence sampled at fin, every alias folded in.

    The current noise is a white floor (A^2/Hz) plus an excess PSD (a callable,
    flicker). An h shorter than a period folds the white floor into the flat
    level white * energy / fin exactly, and the excess is summed over its aliases
    up to ALIAS_LIMIT.
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < 0) or np.any(frequency > fin / 2):
        raise RjError("edge spectrum frequencies must lie within 0 to fin/2")
    (start, stop), _ = _checked(tau, h)
    if stop[-1] - start[0] >= 1 / fin:
        raise RjError("an ISF longer than a period does not fold as a short one")
    if white < 0 or not math.isfinite(white):
        raise RjError("white noise level negative or not finite")
    total = np.full_like(frequency, white * energy(tau, h) * fin ** -1)
    count = int(ALIAS_LIMIT // fin)
    for m in range(-count, count + 1):
        shifted = frequency + m * fin
        level = np.asarray(excess(np.abs(shifted)), dtype=float)
        if np.any(level < 0) or not np.all(np.isfinite(level)):
            raise RjError("excess noise negative or not finite")
        total += np.abs(transform(tau, h, shifted)) ** 2 * level
    return total


def highpass(frequency, corner):
    """Power transfer of a first-order loop's error, which corrects delay noise below `corner`."""
    ratio = (np.asarray(frequency, dtype=float) / corner) ** 2
    return ratio / (1 + ratio)


def band_grid(band=BAND, points=BAND_POINTS):
    return np.geomspace(band[0], band[1], points)


def integrate(frequency, spectrum):
    """Integral of a spectrum over a log-spaced grid, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2:
        raise RjError("spectrum and grid differ")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise RjError("spectrum not finite or negative")
    y = spectrum * frequency
    x = np.log(frequency)
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def rms(frequency, spectrum):
    return math.sqrt(integrate(frequency, spectrum))


def phase_noise_dbc(spectrum, fin):
    """L(f) in dBc/Hz of a one-sided timing spectrum at carrier fin."""
    spectrum = np.asarray(spectrum, dtype=float)
    return 10 * np.log10(np.maximum((2 * np.pi * fin) ** 2 * spectrum / 2, 1e-300))


def pump_spectrum(frequency, period, current, noise, bandwidth):
    """Timing spectrum of the lock point from the pump's current noise, which the loop low-passes.

    A current i_n moves the lock point by T/4 * i_n / I_cp. `noise` is the
    (white, excess) pair of the pump's output with its source and sink both on,
    whose difference is what moves the lock, so noise common to both (the
    bias's flicker) cancels in it. In lock each side reaches vctrl half of every
    period, which passes a quarter of the slow difference and, from the
    harmonics of the switching, a quarter of both sides' white noise.
    """
    if current <= 0 or period <= 0 or bandwidth <= 0:
        raise RjError("pump current, period and bandwidth must be positive")
    frequency = np.asarray(frequency, dtype=float)
    white, excess = noise
    level = 0.5 * white + 0.25 * np.asarray(excess(frequency), dtype=float)
    gain = (period / 4 / current) ** 2
    return gain * level / (1 + (frequency / bandwidth) ** 2)


def block_spectra(sources, fin, frequency, highpassed, corner):
    """Timing spectrum of each block, summed in power over its sources.

    `sources` maps a name to (block, taus, h, white, excess). Blocks named in
    `highpassed` pass the loop's high-pass at `corner`.
    """
    spectra = {}
    for name, (block, tau, h, white, excess) in sources.items():
        part = edge_psd(tau, h, white, excess, frequency, fin)
        if block in highpassed:
            part = part * highpass(frequency, corner)
        spectra[block] = spectra.get(block, 0.0) + part
    return spectra


def worst(values):
    """Key of the largest value, refusing an empty or non-finite set."""
    if not values:
        raise RjError("nothing to compare")
    for key, value in values.items():
        if not np.isfinite(value):
            raise RjError(f"{key}: value not finite")
    return max(values, key=lambda key: values[key])
