"""Supply-induced jitter of a buffer chain by the slope-based method.

The method is that of "Novel Observations on Jitter in Chain of CMOS
Inverters", section 6.2. One noiseless transient gives each stage's output
slope at the midpoint of its edge (eq. 6.1). The small-signal response to
ripple on supply and ground, read at that midpoint and divided by the
slope, is the stage's timing error (eq. 6.2). Its step from one stage to
the next is the stage's own share, signed by its edge (eqs. 6.3 to 6.7),
and its spread over the ripple's phase is the peak-to-peak jitter
(eq. 6.20).

The small-signal network is the nodal form of eqs. 6.8 to 6.17 for the
whole flattened circuit, stamped from every transistor's gm, gds, gmbs and
charge derivatives as the noiseless transient saves them. It is integrated
along the noiseless trajectory, from the phasor steady state one period
ahead of the edges, instead of being frozen at each midpoint. A SKY130
stage is still switching when the next one starts, so a frozen network
with the stage input held (eqs. 6.16 to 6.19) reads two to three times the
rippled transient. That form is kept in the result as `chapter`.

A timing error is the noisy crossing time minus the noiseless one, so it
is positive for a late edge and equals -v / slope. Transistor body
resistors and junction leakage are left out of the network.
"""

import math
import os
import re
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

# one core a run, because BLAS threads on small solves stall a shared machine
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy import sparse  # noqa: E402
from scipy.sparse import linalg  # noqa: E402

from . import spice  # noqa: E402

SETTLE_PERIODS = 3
TAIL_PERIODS = 1
STEPS_PER_CYCLE = 200
DENSE_LIMIT = 120
MAX_STEP = 1e-12
DEFAULT_PHASES = np.arange(0.0, 360.0, 5.0)

_LISTING = re.compile(r"^\s*\d+\s*:\s*(.*\S)\s*$")
_MOS_VALUES = ("gm", "gds", "gmbs", "vds", "cgg", "cgd", "cgs", "cdg", "cdd", "cds",
               "cbg", "cbd", "cbs", "capbd", "capbs", "cgso", "cgdo")


class WaveformError(ValueError):
    pass


def _samples(time, voltage, name="waveform"):
    if time is None or voltage is None:
        raise WaveformError(f"{name}: waveform missing")
    try:
        t = np.asarray(time, dtype=float)
        v = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError) as exc:
        raise WaveformError(f"{name}: non-numeric samples ({exc})") from exc
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError(f"{name}: time and voltage must be one-dimensional")
    if t.size != v.size:
        raise WaveformError(f"{name}: {t.size} time points against {v.size} voltage points")
    if t.size < 2:
        raise WaveformError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{name}: samples contain nan or inf")
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"{name}: time does not increase")
    return t, v


def crossings(time, voltage, level, polarity="both", name="waveform"):
    """Midpoint crossings of a sampled waveform.

    Returns (times, slopes) as arrays in time order. A crossing time is
    interpolated linearly inside the sample interval that brackets `level`,
    and its slope (V/s, negative for a falling edge) is that interval's.
    `polarity` is "rising", "falling" or "both". A waveform with no
    crossing of the asked polarity raises WaveformError.
    """
    t, v = _samples(time, voltage, name)
    if polarity not in ("rising", "falling", "both"):
        raise ValueError(f"polarity {polarity!r}: use rising, falling or both")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if polarity == "rising":
        index = index[rising]
    elif polarity == "falling":
        index = index[~rising]
    if index.size == 0:
        raise WaveformError(f"{name}: no {polarity} crossing of {level:g} V")
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    slopes = (v1 - v0) / (t1 - t0)
    return t0 + (level - v0) / slopes, slopes


def timing_error(noise_voltage, slope):
    """Timing error of an edge from its noise voltage and slope, -v / slope (eq. 6.2)."""
    slope = np.asarray(slope, dtype=float)
    if np.any(slope == 0) or not np.all(np.isfinite(slope)):
        raise WaveformError("edge slope is zero or not finite")
    return -np.asarray(noise_voltage, dtype=float) / slope


def accumulate(increments):
    """Timing error of every stage from the stages' own errors (eqs. 6.18, 6.19).

    `increments` has the stage along its first axis, each stage's edge being
    caused by the same-index edge of the stage before. The sign of each
    increment already carries its edge's direction, so the errors are the
    running sum.
    """
    values = np.asarray(increments, dtype=float)
    if values.ndim == 0 or values.shape[0] == 0:
        raise WaveformError("no stage increments")
    if not np.all(np.isfinite(values)):
        raise WaveformError("stage increments contain nan or inf")
    return np.cumsum(values, axis=0)


def peak_to_peak(errors):
    """Spread of every node's timing error over its edges and the ripple's phase (eq. 6.20).

    `errors` maps a node to an array of any shape. Returns (spread per node,
    worst node).
    """
    if not errors:
        raise WaveformError("no timing errors")
    spread = {}
    for node, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise WaveformError(f"{node}: timing errors empty or not finite")
        spread[node] = float(values.max() - values.min())
    worst = max(spread, key=spread.get)
    return spread, worst


def start_phases(step_deg=20.0, count=6):
    """Ripple start phases, in degrees, for a run stepped `count` times."""
    if count < 1:
        raise ValueError("at least one start phase")
    return [step_deg * k for k in range(count)]


def edge_errors(noisy, clean, name="node"):
    """Noisy crossing times minus noiseless ones, edge by edge."""
    noisy = np.asarray(noisy, dtype=float)
    clean = np.asarray(clean, dtype=float)
    if noisy.size != clean.size:
        raise WaveformError(f"{name}: {noisy.size} noisy edges against {clean.size} noiseless")
    if noisy.size == 0:
        raise WaveformError(f"{name}: no edges")
    return noisy - clean


def read_raw(path):
    """Vectors of an ngspice binary raw file, as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: raw file missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("Flags:") and "complex" in line:
            raise spice.SimulationError(f"{path}: complex data, expected a transient")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [row.split()[1] for row in header[number + 1:number + 1 + count]]
    if not count or not names:
        raise spice.SimulationError(f"{path}: header lists no variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    rows = values.size // count
    if points is not None:
        rows = min(rows, points)
    values = values[:rows * count].reshape(rows, count)
    return {name.lower(): values[:, k].copy() for k, name in enumerate(names)}


@dataclass
class Netlist:
    nodes: list
    mosfets: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    sources: list = field(default_factory=list)


def parse_listing(text):
    """Flattened elements of an ngspice 'listing e' printout."""
    netlist = Netlist(nodes=[])
    index = {}

    def node(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return -1
        if name not in index:
            index[name] = len(netlist.nodes)
            netlist.nodes.append(name)
        return index[name]

    entries = [m.group(1) for m in map(_LISTING.match, text.splitlines()) if m]
    for line in entries[1:]:
        tokens = line.split()
        element = tokens[0].lower()
        if element.startswith((".", "*")):
            continue
        kind = element[0]
        if kind == "i":
            continue
        multiplier = re.search(r"\bm\s*=\s*(\S+)", line.lower())
        if multiplier and kind != "c" and float(multiplier.group(1)) != 1.0:
            raise spice.SimulationError(f"{element}: multiplier m is not supported here")
        if kind == "m":
            netlist.mosfets.append((element, [node(n) for n in tokens[1:5]]))
        elif kind == "c":
            netlist.capacitors.append((element, [node(n) for n in tokens[1:3]]))
        elif kind == "r":
            netlist.resistors.append((element, [node(n) for n in tokens[1:3]]))
        elif kind == "v":
            netlist.sources.append((element, [node(n) for n in tokens[1:3]]))
        else:
            raise spice.SimulationError(f"{element}: element kind {kind!r} has no small-signal model here")
    if not netlist.mosfets:
        raise spice.SimulationError("the listing holds no transistor")
    return netlist


def _saves(netlist, probes):
    vectors = [f"v({name})" for name in probes]
    for name, _ in netlist.mosfets:
        vectors += [f"@{name}[{value}]" for value in _MOS_VALUES]
    vectors += [f"@{name}[capacitance]" for name, _ in netlist.capacitors]
    vectors += [f"@{name}[resistance]" for name, _ in netlist.resistors]
    lines = []
    for start in range(0, len(vectors), 8):
        lines.append(".save " + " ".join(vectors[start:start + 8]))
    return "\n".join(lines)


def _vector(data, name):
    key = name.lower()
    if key not in data and key.startswith("@"):
        key = f"v({key})"
    if key not in data:
        raise spice.SimulationError(f"vector {name} missing from the transient")
    return data[key]


def _add(target, n, row, col, value):
    if row < 0 or col < 0:
        return
    key = row * n + col
    if key in target:
        target[key] = target[key] + value
    else:
        target[key] = value


class _Network:
    """Small-signal MNA matrices of the flattened circuit along the transient."""

    def __init__(self, netlist, data, supply, ground):
        self.size = len(netlist.nodes) + len(netlist.sources)
        self._reduced = {}
        self.nodes = {name: k for k, name in enumerate(netlist.nodes)}
        n = self.size
        g_target, c_target = {}, {}

        def two_terminal(target, a, b, value):
            for r, c, sign in ((a, a, 1), (a, b, -1), (b, a, -1), (b, b, 1)):
                _add(target, n, r, c, sign * value)

        # transistors
        for name, (d, g, s, b) in netlist.mosfets:
            v = {key: _vector(data, f"@{name}[{key}]") for key in _MOS_VALUES}
            forward = v["vds"] >= 0
            self._mos(g_target, c_target, n, v, forward, d, g, s, b)
            two_terminal(c_target, g, s, v["cgso"])
            two_terminal(c_target, g, d, v["cgdo"])
            two_terminal(c_target, d, b, v["capbd"])
            two_terminal(c_target, s, b, v["capbs"])

        # passives
        for name, (a, b) in netlist.capacitors:
            two_terminal(c_target, a, b, _vector(data, f"@{name}[capacitance]"))
        for name, (a, b) in netlist.resistors:
            resistance = _vector(data, f"@{name}[resistance]")
            if np.any(resistance <= 0):
                raise spice.SimulationError(f"{name}: resistance not positive")
            two_terminal(g_target, a, b, 1.0 / resistance)

        # voltage sources as branch rows
        self.source_rows = {}
        length = data["time"].size
        for k, (name, (plus, minus)) in enumerate(netlist.sources):
            row = len(netlist.nodes) + k
            self.source_rows[name] = row
            for node, sign in ((plus, 1.0), (minus, -1.0)):
                _add(g_target, n, node, row, np.full(length, sign))
                _add(g_target, n, row, node, np.full(length, sign))
        for name in (supply, ground):
            if name not in self.source_rows:
                raise spice.SimulationError(f"source {name} missing from the circuit")
        self.supply_row = self.source_rows[supply]
        self.ground_row = self.source_rows[ground]

        # time-major values, one column a matrix entry
        self.g_index = np.array(list(g_target), dtype=np.int64)
        self.c_index = np.array(list(c_target), dtype=np.int64)
        self.g_value = np.stack([np.broadcast_to(x, (length,)) for x in g_target.values()], axis=1)
        self.c_value = np.stack([np.broadcast_to(x, (length,)) for x in c_target.values()], axis=1)

    @staticmethod
    def _mos(g_target, c_target, n, v, forward, d, g, s, b):
        # reverse mode reports every value with drain and source exchanged
        for mode in (True, False):
            mask = forward if mode else ~forward
            dm, sm = (d, s) if mode else (s, d)

            gm, gds, gmbs = (np.where(mask, v[key], 0.0) for key in ("gm", "gds", "gmbs"))
            for row, sign in ((dm, 1.0), (sm, -1.0)):
                for col, value in ((g, gm), (dm, gds), (b, gmbs), (sm, -(gm + gds + gmbs))):
                    _add(g_target, n, row, col, sign * value)

            rows = {"g": ("cgg", "cgd", "cgs"), "d": ("cdg", "cdd", "cds"), "b": ("cbg", "cbd", "cbs")}
            matrix = {}
            for key, (cg, cd, cs) in rows.items():
                vg, vd, vs = (np.where(mask, v[x], 0.0) for x in (cg, cd, cs))
                matrix[key] = (vg, vd, vs, -(vg + vd + vs))
            matrix["s"] = tuple(-(matrix["g"][k] + matrix["d"][k] + matrix["b"][k]) for k in range(4))
            terminal = {"g": g, "d": dm, "s": sm, "b": b}
            for key, values in matrix.items():
                for col, value in zip((g, dm, sm, b), values):
                    _add(c_target, n, terminal[key], col, value)

    def reduced(self, held):
        """Entries of the network with the held unknowns removed."""
        key = tuple(sorted(held))
        if key not in self._reduced:
            self._reduced[key] = self._reduce(key)
        return self._reduced[key]

    def _reduce(self, held):
        free = np.ones(self.size, dtype=bool)
        free[list(held)] = False
        compact = np.cumsum(free) - 1
        parts = []
        for index, value in ((self.g_index, self.g_value), (self.c_index, self.c_value)):
            rows, cols = np.divmod(index, self.size)
            keep = free[rows] & free[cols]
            parts.append((compact[rows[keep]], compact[cols[keep]], value[:, keep]))
        return _Reduced(int(free.sum()), compact, free, *parts)


@dataclass
class _Reduced:
    size: int
    compact: np.ndarray
    free: np.ndarray
    g: tuple
    c: tuple

    def matrices(self, step):
        n = self.size
        if n <= DENSE_LIMIT:
            return tuple(np.bincount(rows * n + cols, values[step], minlength=n * n).reshape(n, n)
                         for rows, cols, values in (self.g, self.c))
        return tuple(sparse.csc_matrix((values[step], (rows, cols)), shape=(n, n))
                     for rows, cols, values in (self.g, self.c))

    def solver(self, matrix):
        if self.size <= DENSE_LIMIT:
            return lambda rhs: np.linalg.solve(matrix, rhs)
        return linalg.splu(matrix.tocsc()).solve


def _unit_sources(network, reduced):
    # columns: supply sin, supply cos, ground sin, ground cos
    if not (reduced.free[network.supply_row] and reduced.free[network.ground_row]):
        raise ValueError("the supply and ground sources can't be held")
    return reduced.compact[network.supply_row], reduced.compact[network.ground_row]


def _drive(network, reduced, times, omega):
    supply, ground = _unit_sources(network, reduced)
    drive = np.zeros((times.size, reduced.size, 4))
    drive[:, supply, 0] = drive[:, ground, 2] = np.sin(omega * times)
    drive[:, supply, 1] = drive[:, ground, 3] = np.cos(omega * times)
    return drive


def _phasor(network, reduced):
    supply, ground = _unit_sources(network, reduced)
    phasor = np.zeros((reduced.size, 4), dtype=complex)
    phasor[supply, 0] = phasor[ground, 2] = -1j
    phasor[supply, 1] = phasor[ground, 3] = 1.0
    return phasor


def tracked_response(network, times, omega, held, rows):
    """Small-signal voltages of `rows` along the transient with the `held` unknowns at zero.

    Returns an array (time, row, basis), integrated by the trapezoidal rule
    in charge form from the phasor steady state at the first sample.
    """
    reduced = network.reduced(held)
    if not np.all(reduced.free[rows]):
        raise ValueError("a node asked for is held")
    pick = reduced.compact[rows]
    drive = _drive(network, reduced, times, omega)
    g, c = reduced.matrices(0)
    start = reduced.solver(g + 1j * omega * c)
    state = np.real(start(_phasor(network, reduced)) * np.exp(1j * omega * times[0]))
    out = np.empty((times.size, len(rows), 4))
    out[0] = state[pick]
    for step in range(1, times.size):
        h = times[step] - times[step - 1]
        g_new, c_new = reduced.matrices(step)
        rhs = (c / h - g / 2) @ state + (drive[step] + drive[step - 1]) / 2
        state = reduced.solver(c_new / h + g_new / 2)(rhs)
        out[step] = state[pick]
        g, c = g_new, c_new
    return out


def frozen_response(network, step, omega, held, rows, time_point):
    """Small-signal voltages of `rows` with the network frozen at one sample (eqs. 6.16, 6.17)."""
    reduced = network.reduced(held)
    g, c = reduced.matrices(step)
    solved = reduced.solver(g + 1j * omega * c)(_phasor(network, reduced))
    return np.real(solved[reduced.compact[rows]] * np.exp(1j * omega * time_point))


def _interpolate(times, values, at):
    """Values (time, ...) at the given times, linearly."""
    index = np.clip(np.searchsorted(times, at) - 1, 0, times.size - 2)
    weight = (at - times[index]) / (times[index + 1] - times[index])
    weight = weight.reshape((-1,) + (1,) * (values.ndim - 1))
    return values[index] * (1 - weight) + values[index + 1] * weight


def combine(basis, supply_peak, ground_peak, ground_phase_deg, phases_deg):
    """Timing error against the ripple's start phase from the four unit responses.

    `basis` ends in (supply sin, supply cos, ground sin, ground cos). The
    ripple is peak * sin(w t + phase), with the ground's phase advanced by
    `ground_phase_deg`. The result gains a last axis over `phases_deg`.
    """
    basis = np.asarray(basis, dtype=float)
    phase = np.radians(np.asarray(phases_deg, dtype=float))
    ground = phase + math.radians(ground_phase_deg)
    out = (supply_peak * (basis[..., 0:1] * np.cos(phase) + basis[..., 1:2] * np.sin(phase))
           + ground_peak * (basis[..., 2:3] * np.cos(ground) + basis[..., 3:4] * np.sin(ground)))
    return out


@dataclass
class Estimate:
    nodes: list
    phases: np.ndarray
    edge_times: dict
    slopes: dict
    basis: dict
    increments: dict
    errors: dict
    chapter: dict
    jitter_pp: dict
    worst_node: str
    worst_pp: float
    seconds: float
    period: float
    ripple_hz: float
    supply_peak: float
    ground_peak: float
    ground_phase_deg: float

    def error_at(self, node, start_phase_deg):
        """Timing error of the node's edges for one ripple start phase, one value an edge."""
        return combine(self.basis[node], self.supply_peak, self.ground_peak,
                       self.ground_phase_deg, [start_phase_deg])[..., 0]


def _chains(nodes):
    if isinstance(nodes, str) or not nodes:
        raise ValueError("nodes must be a non-empty sequence of stage outputs")
    if all(isinstance(item, (str, tuple)) for item in nodes):
        return [list(nodes)]
    return [list(chain) for chain in nodes]


def _names(entry):
    group = (entry,) if isinstance(entry, str) else tuple(entry)
    return [name.lower() for name in group]


def estimate_deck(circuit, nodes, period, ripple_hz, supply_pp, ground_pp, ground_phase_deg,
                  folder, edges="both", phases=DEFAULT_PHASES, chapter=True,
                  settle_periods=SETTLE_PERIODS, max_step=MAX_STEP, options="method=trap", listing=None):
    """Slope-based supply and ground jitter of a chain, from one noiseless transient.

    circuit: deck text without analysis lines, holding its stimulus, a source
        `vsupply` from vdd to 0 and a source `vground` from vss to 0 at 0 V DC.
    nodes: stage outputs in chain order. An entry may be a tuple whose first
        name is the output and whose other names are its complements, which
        the chapter's form holds with it for the later stages. A list of
        such chains (lists) shares one transient.
    period: stimulus period (s). The transient settles for three periods
        (settle_periods), and the edges of the first stage in the next are
        followed down the chain.
    ripple_hz: ripple frequency.
    supply_pp, ground_pp: ripple peak-to-peak amplitudes (V).
    ground_phase_deg: phase of the ground ripple ahead of the supply's.
    folder: where the deck, log and raw file are written.
    edges: "both", "rising" or "falling", the first stage's edges followed.
    phases: ripple start phases (degrees) over which the errors are given.
    chapter: also give the chapter's frozen form, one small-signal solve
        an edge and node; a large circuit can leave it out.
    settle_periods, max_step: periods before the analysis window and the
        transient's largest step, which set the run's cost.
    options: the noiseless transient's .options line (klu for a large circuit).
    listing: the circuit's 'listing e' printout, when a run of the same circuit
        has printed it already; otherwise a run of its own prints it.

    Returns an Estimate. Its `errors[node]` holds the signed timing error
    (s) of each followed edge against the phase, `increments[node]` the
    stage's own share of it, `jitter_pp[node]` the peak-to-peak spread, and
    `worst_node`, `worst_pp` the largest. `basis[node]` holds the errors for
    unit ripple, from which `combine` gives any other amplitude or phase.
    """
    begun = clock.perf_counter()
    chains = _chains(nodes)
    if period <= 0 or ripple_hz <= 0:
        raise ValueError("period and ripple frequency must be positive")
    if edges not in ("both", "rising", "falling"):
        raise ValueError(f"edges {edges!r}: use both, rising or falling")
    if settle_periods < 1 or max_step <= 0:
        raise ValueError("at least one settling period and a positive step")
    folder = Path(folder)
    omega = 2 * math.pi * ripple_hz

    # flattened netlist
    if listing is None:
        _, listing = spice.run(f"psij listing\n{circuit}\n.control\nlisting e\nop\n.endc\n.end\n",
                               folder, name="listing")
    netlist = parse_listing(listing)
    probes = {name for chain in chains for entry in chain for name in _names(entry)}
    probes |= {"vdd", "vss"}
    missing = sorted(p for p in probes if p not in netlist.nodes)
    if missing:
        raise spice.SimulationError(f"nodes not in the circuit: {', '.join(missing)}")

    # noiseless transient
    start = (settle_periods - 1) * period
    stop = (settle_periods + 1 + TAIL_PERIODS) * period
    step = min(period, 1 / ripple_hz) / STEPS_PER_CYCLE
    deck = (f"psij noiseless\n{circuit}\n{_saves(netlist, sorted(probes))}\n"
            f".options {options}\n.control\nset filetype=binary\n"
            f"tran {step:.4g} {stop:.6g} {start:.6g} {min(step, max_step):.4g}\nwrite psij.raw\n.endc\n.end\n")
    spice.run(deck, folder, name="noiseless")
    # the raw file holds every device's small-signal values at every point, 40 to 300 MB a run,
    # and nothing reads it after this
    data = read_raw(folder / "psij.raw")
    (folder / "psij.raw").unlink()
    times = data["time"]
    keep = np.concatenate(([True], np.diff(times) > 0))
    data = {key: value[keep] for key, value in data.items()}
    times = data["time"]
    network = _Network(netlist, data, "vsupply", "vground")
    level = float(np.mean(data["v(vdd)"] + data["v(vss)"]) / 2)

    # edges followed down each chain
    window = (settle_periods * period, (settle_periods + 1) * period)
    followed = []
    for chain in chains:
        names = [_names(entry) for entry in chain]
        parent = None
        for k, group in enumerate(names):
            node = group[0]
            when, slope = crossings(times, data[f"v({node})"], level, name=node)
            if k == 0:
                pick = (when >= window[0]) & (when < window[1])
                if edges != "both":
                    pick &= (slope > 0) if edges == "rising" else (slope < 0)
                chosen = np.nonzero(pick)[0]
            else:
                chosen = np.searchsorted(when, parent)
                if np.any(chosen >= when.size):
                    raise WaveformError(f"{node}: an edge of {names[k - 1][0]} has no following "
                                        f"edge before the transient ends")
            if chosen.size == 0:
                raise WaveformError(f"{node}: no edge in the analysis window")
            held = [network.nodes[n] for earlier in names[:k] for n in earlier]
            followed.append((node, when[chosen], slope[chosen], held, k))
            parent = when[chosen]

    # tracked chain response
    rows = sorted({network.nodes[item[0]] for item in followed})
    series = tracked_response(network, times, omega, [], rows)
    response = {row: series[:, k, :] for k, row in enumerate(rows)}

    peak_s, peak_g = supply_pp / 2, ground_pp / 2
    result = dict(edge_times={}, slopes={}, basis={}, increments={}, errors={}, chapter={})
    previous = frozen_sum = None
    for node, when, slope, held, k in followed:
        row = network.nodes[node]
        error = timing_error(_interpolate(times, response[row], when), slope[:, None])

        # chapter's form: input held, network frozen at the midpoint
        if chapter:
            frozen = []
            for t_m in when:
                index = int(np.clip(np.searchsorted(times, t_m), 0, times.size - 1))
                frozen.append(frozen_response(network, index, omega, held, [row], t_m)[0])
            own = timing_error(np.array(frozen), slope[:, None])
            frozen_sum = own if k == 0 else accumulate([frozen_sum, own])[-1]
            result["chapter"][node] = combine(frozen_sum, peak_s, peak_g, ground_phase_deg, phases)

        share = error if k == 0 else error - previous
        previous = error
        result["edge_times"][node] = when
        result["slopes"][node] = slope
        result["basis"][node] = error
        result["increments"][node] = combine(share, peak_s, peak_g, ground_phase_deg, phases)
        result["errors"][node] = combine(error, peak_s, peak_g, ground_phase_deg, phases)

    spread, worst = peak_to_peak(result["errors"])
    order = list(dict.fromkeys(item[0] for item in followed))
    return Estimate(nodes=order, phases=np.asarray(phases, dtype=float), jitter_pp=spread,
                    worst_node=worst, worst_pp=spread[worst],
                    seconds=clock.perf_counter() - begun, period=period, ripple_hz=ripple_hz,
                    supply_peak=peak_s, ground_peak=peak_g, ground_phase_deg=ground_phase_deg,
                    **result)
