"""Sampled model of the SIMQ loop, one update a half period, on tables fitted to block benches."""

import bisect
import json
import math
from pathlib import Path

BANDS = range(8)
TRIM_CODES = list(range(-8, 8))
SENSOR_TAPS = ("001", "010", "011", "100")
HALVES_PER_CLK8 = 16
RESET_BAND = 4

# a measured delay may rise this much between neighbouring vctrl points before the table counts
# as garbled, because the line bench's edge interpolation scatters by a few ps near the rails
DELAY_SCATTER = 0.01


class ModelError(ValueError):
    pass


class RingingError(ModelError):
    pass


def _item(path):
    return "fit item " + ".".join(str(part) for part in path)


def _number(value, path, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{_item(path)} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{_item(path)} is not finite ({value!r})")
    if low is not None and value < low:
        raise ModelError(f"{_item(path)} is {value:g}, below {low:g}")
    if high is not None and value > high:
        raise ModelError(f"{_item(path)} is {value:g}, above {high:g}")
    return value


def _get(table, key, path):
    if not isinstance(table, dict):
        raise ModelError(f"{_item(path)} is not a table")
    if key not in table:
        raise ModelError(f"{_item(path + [key])} is missing")
    return table[key]


def _numbers(values, path, length=None, low=None, high=None):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{_item(path)} is not a list")
    if length is not None and len(values) != length:
        raise ModelError(f"{_item(path)} holds {len(values)} values, expected {length}")
    return [_number(v, path + [k], low, high) for k, v in enumerate(values)]


def _axis(values, path, minimum=2):
    values = _numbers(values, path)
    if len(values) < minimum:
        raise ModelError(f"{_item(path)} holds {len(values)} points, at least {minimum} needed")
    for k in range(1, len(values)):
        if values[k] <= values[k - 1]:
            raise ModelError(f"{_item(path + [k])} does not rise ({values[k - 1]:g} then {values[k]:g})")
    return values


def _bands(values, path):
    if not isinstance(values, (list, tuple)) or not values:
        raise ModelError(f"{_item(path)} is not a list of bands")
    for k, band in enumerate(values):
        if isinstance(band, bool) or not isinstance(band, int) or band not in BANDS:
            raise ModelError(f"{_item(path + [k])} is not a band from 0 to 7 ({band!r})")
        if k and band <= values[k - 1]:
            raise ModelError(f"{_item(path + [k])} does not rise")
    return list(values)


def _grid(table, key, path, bands, points, low=None, high=None):
    rows = _get(table, key, path)
    if not isinstance(rows, (list, tuple)):
        raise ModelError(f"{_item(path + [key])} is not a list")
    if len(rows) != len(bands):
        raise ModelError(f"{_item(path + [key])} holds {len(rows)} bands, expected {len(bands)}")
    return [_numbers(row, path + [key, k], len(points), low, high) for k, row in enumerate(rows)]


def _check_delay(table, vdd):
    path = ["delay"]
    bands = _bands(_get(table, "bands", path), path + ["bands"])
    points = _axis(_get(table, "vctrl_v", path), path + ["vctrl_v"])
    _numbers(points, path + ["vctrl_v"], low=-0.01, high=vdd + 0.01)
    rise = _grid(table, "rise_s", path, bands, points, low=1e-13, high=1e-7)
    fall = _grid(table, "fall_s", path, bands, points, low=1e-13, high=1e-7)
    mean = [[(r + f) / 2 for r, f in zip(rows_r, rows_f)] for rows_r, rows_f in zip(rise, fall)]
    for b, row in enumerate(mean):
        for k in range(1, len(row)):
            if row[k] > row[k - 1] * (1 + DELAY_SCATTER):
                raise ModelError(f"{_item(path + ['band ' + str(bands[b])])}: delay rises with vctrl "
                                 f"from {points[k - 1]:g} to {points[k]:g} V")
    for b in range(1, len(bands)):
        for k, point in enumerate(points):
            if mean[b][k] <= mean[b - 1][k]:
                raise ModelError(f"{_item(path + ['band ' + str(bands[b])])}: delay at {point:g} V is not "
                                 f"longer than band {bands[b - 1]}'s")
    return {"bands": bands, "vctrl_v": points, "rise_s": rise, "fall_s": fall}


def _check_pump(table, vdd):
    path = ["pump"]
    bands = _bands(_get(table, "bands", path), path + ["bands"])
    points = _axis(_get(table, "vctrl_v", path), path + ["vctrl_v"])
    _numbers(points, path + ["vctrl_v"], low=-0.01, high=vdd + 0.01)
    up = _grid(table, "up_a", path, bands, points, low=-1e-5, high=1e-2)
    down = _grid(table, "down_a", path, bands, points, low=-1e-5, high=1e-2)
    for name, grid in (("up_a", up), ("down_a", down)):
        for b, row in enumerate(grid):
            if max(row) <= 0:
                raise ModelError(f"{_item(path + [name, b])} holds no positive current")
    return {"bands": bands, "vctrl_v": points, "up_a": up, "down_a": down}


def _check_trim(table, vdd):
    path = ["trim"]
    bands = _bands(_get(table, "bands", path), path + ["bands"])
    codes = _get(table, "codes", path)
    if list(codes) != TRIM_CODES:
        raise ModelError(f"{_item(path + ['codes'])} must be -8 to 7 in order")
    vctrl = _number(_get(table, "vctrl_v", path), path + ["vctrl_v"], 0.0, vdd)
    current = _grid(table, "current_a", path, bands, codes, low=-1e-3, high=1e-3)
    icp = _numbers(_get(table, "icp_a", path), path + ["icp_a"], len(bands), low=1e-9)
    # a DAC with mismatch may hold or dip by a fraction of a step at a carry (a dead code); the
    # table must rise from end to end and no step may fall by more than half the mean step
    for b, row in enumerate(current):
        if row[-1] <= row[0]:
            raise ModelError(f"{_item(path + ['current_a', b])}: trim current does not rise "
                             f"from code {codes[0]} to {codes[-1]}")
        mean_step = (row[-1] - row[0]) / (len(row) - 1)
        for k in range(1, len(row)):
            if row[k] - row[k - 1] < -0.5 * mean_step:
                raise ModelError(f"{_item(path + ['current_a', b, k])}: trim current falls by more than "
                                 f"half a mean step from code {codes[k - 1]} to {codes[k]}")
    return {"bands": bands, "codes": list(codes), "vctrl_v": vctrl, "current_a": current, "icp_a": icp}


def _check_preset(table, vdd):
    path = ["preset"]
    return {
        "search_v": _number(_get(table, "search_v", path), path + ["search_v"], 0.0, vdd),
        "tau_s": _number(_get(table, "tau_s", path), path + ["tau_s"], 1e-12, 1e-5),
        "release_step_v": _number(_get(table, "release_step_v", path), path + ["release_step_v"], -vdd, vdd),
    }


def _check_capacitor(table, vdd):
    path = ["loop_capacitor"]
    return {
        "capacitance_f": _number(_get(table, "capacitance_f", path), path + ["capacitance_f"], 1e-15, 1e-9),
        "vctrl_v": _number(_get(table, "vctrl_v", path), path + ["vctrl_v"], 0.0, vdd),
    }


def _check_detector(table, vdd):
    path = ["detector"]
    rates = _axis(_get(table, "fin_hz", path), path + ["fin_hz"], minimum=1)
    _numbers(rates, path + ["fin_hz"], low=1e6)
    offsets = _numbers(_get(table, "offset_deg", path), path + ["offset_deg"], len(rates), -45.0, 45.0)
    return {"fin_hz": rates, "offset_deg": offsets}


def _check_dcc(table, vdd):
    path = ["dcc"]
    rates = _axis(_get(table, "fin_hz", path), path + ["fin_hz"], minimum=1)
    points = _axis(_get(table, "vdcc_v", path), path + ["vdcc_v"])
    duty = _get(table, "duty", path)
    if not isinstance(duty, (list, tuple)) or len(duty) != len(rates):
        raise ModelError(f"{_item(path + ['duty'])} must hold one row a rate ({len(rates)})")
    rows = [_numbers(row, path + ["duty", k], len(points), 0.0, 1.0) for k, row in enumerate(duty)]
    for r, row in enumerate(rows):
        for k in range(1, len(row)):
            if row[k] <= row[k - 1]:
                raise ModelError(f"{_item(path + ['duty', r, k])}: duty does not rise with vdcc")
    rate = _number(_get(table, "rate_v_per_s", path), path + ["rate_v_per_s"])
    if rate >= 0:
        raise ModelError(f"{_item(path + ['rate_v_per_s'])} must be negative, the integrator sinks "
                         f"while lane 0's i is high")
    return {
        "fin_hz": rates,
        "vdcc_v": points,
        "duty": rows,
        "duty_in": _number(_get(table, "duty_in", path), path + ["duty_in"], 0.0, 1.0),
        "input_gain": _numbers(_get(table, "input_gain", path), path + ["input_gain"], len(rates), -5.0, 5.0),
        "rate_v_per_s": rate,
        "balance_duty": _number(_get(table, "balance_duty", path), path + ["balance_duty"], 0.3, 0.7),
        "preset_v": _number(_get(table, "preset_v", path), path + ["preset_v"], 0.0, vdd),
    }


def _check_sensor(table, vdd):
    path = ["sensor"]
    checked = {}
    for name in ("latch_poles_s", "xor_poles_s"):
        checked[name] = _numbers(_get(table, name, path), path + [name], 2, 1e-12, 1e-5)
    checked["vctrl_pole_s"] = _number(_get(table, "vctrl_pole_s", path), path + ["vctrl_pole_s"], 1e-12, 1e-5)
    taps = _get(table, "taps", path)
    if not isinstance(taps, dict):
        raise ModelError(f"{_item(path + ['taps'])} is not a table")
    checked["taps"] = {code: _number(_get(taps, code, path + ["taps"]), path + ["taps", code], 0.0, 1.0)
                       for code in SENSOR_TAPS}
    checked["nominal"] = bool(table.get("nominal", False))
    return checked


def _check_line_lag(table, vdd):
    path = ["line_lag"]
    bands = _bands(_get(table, "bands", path), path + ["bands"])
    points = _axis(_get(table, "vctrl_v", path), path + ["vctrl_v"], minimum=1)
    _numbers(points, path + ["vctrl_v"], low=0.0, high=vdd)
    checked = {"bands": bands, "vctrl_v": points,
               "tau_s": _grid(table, "tau_s", path, bands, points, low=1e-12, high=1e-6)}
    # a share grows large where an edge's instant and lagging parts nearly cancel, as for the fall
    # at band 7 and 0.65 V (-24 at tt on the 1.25x stage, a 0.42 ps net change with a 10 ps
    # lagging part), so only a wild value is refused
    for key in ("rise_share", "fall_share"):
        checked[key] = _grid(table, key, path, bands, points, low=-100.0, high=100.0)
    return checked


def _check_switched(table, vdd):
    path = ["switched"]
    band = _get(table, "band", path)
    if isinstance(band, bool) or not isinstance(band, int) or band not in BANDS:
        raise ModelError(f"{_item(path + ['band'])} is not a band from 0 to 7 ({band!r})")
    rates = _axis(_get(table, "fin_hz", path), path + ["fin_hz"], minimum=1)
    _numbers(rates, path + ["fin_hz"], low=1e6)
    points = _axis(_get(table, "vctrl_v", path), path + ["vctrl_v"], minimum=1)
    _numbers(points, path + ["vctrl_v"], low=0.0, high=vdd)
    phases = _axis(_get(table, "phase_deg", path), path + ["phase_deg"])
    _numbers(phases, path + ["phase_deg"], low=1.0, high=179.0)
    checked = {"band": band, "fin_hz": rates, "vctrl_v": points, "phase_deg": phases}
    for key, low, high in (("tau_s", 1e-12, 1e-6), ("static_up_a", 1e-9, 1e-2), ("static_down_a", 1e-9, 1e-2),
                           ("dump_gain_a_per_v", -1e-2, 1e-2)):
        rows = _get(table, key, path)
        if not isinstance(rows, (list, tuple)) or len(rows) != len(rates):
            raise ModelError(f"{_item(path + [key])} must hold one row a rate ({len(rates)})")
        checked[key] = [_numbers(row, path + [key, r], len(points), low, high) for r, row in enumerate(rows)]
    rows = _get(table, "current_a", path)
    if not isinstance(rows, (list, tuple)) or len(rows) != len(rates):
        raise ModelError(f"{_item(path + ['current_a'])} must hold one row a rate ({len(rates)})")
    current = []
    for r, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != len(points):
            raise ModelError(f"{_item(path + ['current_a', r])} must hold one row a vctrl point ({len(points)})")
        current.append([_numbers(values, path + ["current_a", r, k], len(phases), -1e-2, 1e-2)
                        for k, values in enumerate(row)])
        for k, values in enumerate(current[-1]):
            for n in range(1, len(values)):
                if values[n] <= values[n - 1]:
                    raise ModelError(f"{_item(path + ['current_a', r, k, n])}: current does not rise with phase")
    checked["current_a"] = current
    rows = _get(table, "dump_offset_v", path)
    if not isinstance(rows, (list, tuple)) or len(rows) != len(rates):
        raise ModelError(f"{_item(path + ['dump_offset_v'])} must hold one row a rate ({len(rates)})")
    checked["dump_offset_v"] = []
    for r, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != len(points):
            raise ModelError(f"{_item(path + ['dump_offset_v', r])} must hold one row a vctrl point ({len(points)})")
        checked["dump_offset_v"].append([_numbers(values, path + ["dump_offset_v", r, k], len(phases), -vdd, vdd)
                                         for k, values in enumerate(row)])
    return checked


PARTS = {
    "delay": _check_delay,
    "line_lag": _check_line_lag,
    "pump": _check_pump,
    "trim": _check_trim,
    "preset": _check_preset,
    "loop_capacitor": _check_capacitor,
    "switched": _check_switched,
    "detector": _check_detector,
    "dcc": _check_dcc,
    "sensor": _check_sensor,
}


def load_fit(source):
    """A fit from a JSON path or a dict, every table of every part it holds checked."""
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise ModelError(f"fit file {path} is missing")
        try:
            source = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise ModelError(f"fit file {path} is not JSON: {exc}") from exc
    if not isinstance(source, dict):
        raise ModelError("a fit must be a table")
    fit = {}
    for key in ("corner", "source", "run"):
        value = _get(source, key, [])
        if not isinstance(value, str) or not value:
            raise ModelError(f"{_item([key])} is not a name")
        fit[key] = value
    fit["vdd"] = _number(_get(source, "vdd", []), ["vdd"], 0.5, 5.0)
    for key in ("temp", "note"):
        if key in source:
            fit[key] = source[key]

    # tables written by hand for tests come from no netlist; every other fit must name the view of
    # the line it simulated and carry a digest of each file it simulated
    from simq.line_measure import EXTRACTED, SCHEMATIC
    if fit["source"] not in ("hand-written", "ideal"):
        view = source.get("view")
        if view not in (EXTRACTED, SCHEMATIC):
            raise ModelError(f"fit item view is {view!r}, not {EXTRACTED!r} or {SCHEMATIC!r}; a fit made "
                             f"before it recorded its view and netlists must be made again (make fits)")
        record = source.get("netlists")
        if not isinstance(record, dict) or not record:
            raise ModelError("fit item netlists is missing or empty, so the fit can't be matched with the "
                             "tree; make it again (make fits)")
        for name, value in record.items():
            digest = isinstance(value, str) and len(value) == 64 and all(c in "0123456789abcdef" for c in value)
            if not (isinstance(name, str) and name and not name.startswith("/") and digest):
                raise ModelError(f"fit item netlists.{name} is not a path with a sha256 digest: {value!r}")
        fit["view"], fit["netlists"] = view, dict(record)
    present = [name for name in PARTS if name in source]
    if not present:
        raise ModelError("the fit holds none of the parts " + ", ".join(PARTS))
    for name in present:
        fit[name] = PARTS[name](source[name], fit["vdd"])
    fit["parts"] = present
    return fit


def _need(fit, part, what):
    if part not in fit:
        raise ModelError(f"fit item {part} is missing, and {what} needs it "
                         f"(the fit holds {', '.join(fit['parts'])})")
    return fit[part]


class Curve:
    """Monotone cubic through table points, so that the delay gain is continuous."""

    def __init__(self, xs, ys, name):
        self.xs, self.ys, self.name = list(xs), list(ys), name
        count = len(xs)
        steps = [(ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]) for k in range(count - 1)]
        slopes = [steps[0]] + [0.0] * (count - 2) + [steps[-1]]
        for k in range(1, count - 1):
            if steps[k - 1] * steps[k] > 0:
                left = xs[k] - xs[k - 1]
                right = xs[k + 1] - xs[k]
                slopes[k] = 3 * (left + right) / ((2 * right + left) / steps[k - 1]
                                                  + (right + 2 * left) / steps[k])
        self.slopes = slopes

    def _place(self, x):
        slack = 1e-9
        if not self.xs[0] - slack <= x <= self.xs[-1] + slack:
            raise ModelError(f"{self.name} covers {self.xs[0]:g} to {self.xs[-1]:g} V, "
                             f"and {x:.4g} V was asked")
        k = min(max(bisect.bisect_right(self.xs, x) - 1, 0), len(self.xs) - 2)
        width = self.xs[k + 1] - self.xs[k]
        return k, width, (x - self.xs[k]) / width

    def __call__(self, x):
        k, width, s = self._place(x)
        h00 = (1 + 2 * s) * (1 - s) ** 2
        h10 = s * (1 - s) ** 2
        h01 = s * s * (3 - 2 * s)
        h11 = s * s * (s - 1)
        return (h00 * self.ys[k] + h10 * width * self.slopes[k]
                + h01 * self.ys[k + 1] + h11 * width * self.slopes[k + 1])

    def slope(self, x):
        k, width, s = self._place(x)
        d00 = 6 * s * s - 6 * s
        d10 = 3 * s * s - 4 * s + 1
        d01 = -d00
        d11 = 3 * s * s - 2 * s
        return (d00 * self.ys[k] / width + d10 * self.slopes[k]
                + d01 * self.ys[k + 1] / width + d11 * self.slopes[k + 1])


def _interpolate(xs, ys, x):
    """Linear between points, held beyond the ends."""
    if len(xs) == 1 or x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    share = (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[k] + share * (ys[k + 1] - ys[k])


def latch_duty(sets, resets, period):
    """High share of an edge-set, edge-reset latch driven by periodic edges."""
    events = sorted([(t % period, 1) for t in sets] + [(t % period, 0) for t in resets])
    state = events[-1][1]
    high = 0.0
    previous = 0.0
    for time, level in events:
        if state:
            high += time - previous
        state, previous = level, time
    if state:
        high += period - previous
    return high / period


def _overlap(start_a, length_a, start_b, length_b, period):
    start_a %= period
    start_b %= period
    total = 0.0
    for shift in (-period, 0.0, period):
        low = max(start_a, start_b + shift)
        high = min(start_a + length_a, start_b + shift + length_b)
        total += max(0.0, high - low)
    return total


def xor_duty(rise_a, fall_a, rise_b, fall_b, period):
    """High share of the XOR of two periodic clocks given by their rising and falling times."""
    length_a = (fall_a - rise_a) % period
    length_b = (fall_b - rise_b) % period
    shared = _overlap(rise_a, length_a, rise_b, length_b, period)
    return (length_a + length_b - 2 * shared) / period


def _flag(value, name):
    if value not in (0, 1, True, False):
        raise ValueError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def _code(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    return value


class Loop:
    """The loop, detector, pump, DCC and sensor at one input rate, stepped a half period at a time.

    A sensor offset o_s in swap state s makes the sensor read lane 0's mean quadrature interval as
    phase_deg + o_s, after the logic has inverted the swapped decision back. A comparator offset
    common to both states therefore shows as o_1 = -o_0 and cancels in the mean of t0 and t1.
    """

    def __init__(self, fit, fin, *, vctrl=None, vdcc=None, lane0_error_deg=0.0,
                 sensor_offset_deg=(0.0, 0.0), duty_in=0.45):
        self.fit = load_fit(fit)
        self.fin = _number(fin, ["fin"], 1e6, 1e11)
        self.period = 1.0 / self.fin
        self.vdd = self.fit["vdd"]
        self.lane0_error_deg = _number(lane0_error_deg, ["lane0_error_deg"], -90.0, 90.0)
        if not isinstance(sensor_offset_deg, (list, tuple)) or len(sensor_offset_deg) != 2:
            raise ValueError("sensor_offset_deg must be a pair, swap 0 then swap 1")
        self.sensor_offset_deg = tuple(_number(v, ["sensor_offset_deg", k], -90.0, 90.0)
                                       for k, v in enumerate(sensor_offset_deg))
        self.duty_in = _number(duty_in, ["duty_in"], 0.05, 0.95)
        self._curves = {}

        if vctrl is None:
            vctrl = _need(self.fit, "preset", "the default starting vctrl")["search_v"]
        self.vctrl = _number(vctrl, ["vctrl"], 0.0, self.vdd)
        if vdcc is None:
            vdcc = self.fit["dcc"]["preset_v"] if "dcc" in self.fit else self.vdd / 2
        self.vdcc = _number(vdcc, ["vdcc"], 0.0, self.vdd)

        # the line's lagging node starts settled, and the pump as it would be in lock
        self.lag_vctrl = self.vctrl
        self.pump_memory = self.dump_offset(90.0) if "switched" in self.fit else None

        self.time = 0.0
        self.dec = 0
        self.halves = 0
        self.band = RESET_BAND
        if "delay" in self.fit and RESET_BAND not in self.fit["delay"]["bands"]:
            self.band = self.fit["delay"]["bands"][0]
        self.swap = 0
        self._preset = None

        # filters start settled on the starting state
        inputs = self._sensor_inputs() if "delay" in self.fit else {"latch": 0.5, "xor": 0.5}
        self._latch = [[inputs["latch"]] * 2, [1 - inputs["latch"]] * 2]
        self._xor = [[inputs["xor"]] * 2, [1 - inputs["xor"]] * 2]
        self._vctrl_filtered = self.vctrl

    # tables

    def _curve(self, part, key, band):
        name = (part, key, band)
        if name not in self._curves:
            table = _need(self.fit, part, f"{part}.{key}")
            if band not in table["bands"]:
                raise ModelError(f"fit item {part}.{key} has no band {band} "
                                 f"(measured: {', '.join(map(str, table['bands']))})")
            row = table[key][table["bands"].index(band)]
            self._curves[name] = Curve(table["vctrl_v"], row, f"fit item {part}.{key} of band {band}")
        return self._curves[name]

    def delays(self, band=None, vctrl=None):
        """Stage 1's rise and fall delays (s), settled at a given vctrl, else on the loop's own state."""
        band = self.band if band is None else band
        rise_curve, fall_curve = self._curve("delay", "rise_s", band), self._curve("delay", "fall_s", band)
        if vctrl is not None or "line_lag" not in self.fit:
            vctrl = self.vctrl if vctrl is None else vctrl
            return rise_curve(vctrl), fall_curve(vctrl)
        _, rise_share, fall_share = self.line_lag(band)
        result = []
        for curve, share in ((rise_curve, rise_share), (fall_curve, fall_share)):
            now = curve(self.vctrl)
            result.append(now + share * (curve(self.lag_vctrl) - now))
        return tuple(result)

    def line_lag(self, band=None, vctrl=None):
        """Time constant (s) of the line's lagging node and the shares of the rise and fall delays that follow it."""
        band = self.band if band is None else band
        vctrl = self.vctrl if vctrl is None else vctrl
        table = _need(self.fit, "line_lag", "the line's lag")
        values = []
        for key in ("tau_s", "rise_share", "fall_share"):
            rows = [_interpolate(table["vctrl_v"], row, vctrl) for row in table[key]]
            values.append(_interpolate(table["bands"], rows, band))
        return tuple(values)

    def switched_deviation(self, phase, vctrl=None):
        """Settled switched pump current less the static pump's, in degrees of the static slope.

        The static pump gives (I_up + I_dn) / 180 a degree of phase. Beyond the measured phases the
        deviation falls linearly to zero at 0 and 180 degrees, where one current flows alone.
        """
        table = _need(self.fit, "switched", "the switched pump")
        vctrl = self.vctrl if vctrl is None else vctrl
        phases = [0.0] + table["phase_deg"] + [180.0]
        by_rate = []
        for r in range(len(table["fin_hz"])):
            by_point = []
            for k in range(len(table["vctrl_v"])):
                up, down = table["static_up_a"][r][k], table["static_down_a"][r][k]
                total = up + down
                deviations = [0.0] + [180 * current / total - (angle - 180 * down / total)
                                      for angle, current in zip(table["phase_deg"], table["current_a"][r][k])] + [0.0]
                by_point.append(_interpolate(phases, deviations, phase))
            by_rate.append(_interpolate(table["vctrl_v"], by_point, vctrl))
        return _interpolate(table["fin_hz"], by_rate, self.fin)

    def _switched_value(self, key, vctrl, phase=None):
        table = _need(self.fit, "switched", "the switched pump")
        vctrl = self.vctrl if vctrl is None else vctrl
        by_rate = []
        for r, row in enumerate(table[key]):
            if phase is not None:
                row = [_interpolate(table["phase_deg"], values, phase) for values in row]
            elif key == "dump_gain_a_per_v":
                row = [180 * gain / (up + down) for gain, up, down
                       in zip(row, table["static_up_a"][r], table["static_down_a"][r])]
            by_rate.append(_interpolate(table["vctrl_v"], row, vctrl))
        return _interpolate(table["fin_hz"], by_rate, self.fin)

    def switched_tau(self, vctrl=None):
        """Time constant (s) of the pump's dump node."""
        return self._switched_value("tau_s", vctrl)

    def dump_offset(self, phase, vctrl=None):
        """Settled dump node less vctrl (V) at a phase, held beyond the measured phases."""
        return self._switched_value("dump_offset_v", vctrl, phase)

    def dump_gain(self, vctrl=None):
        """Gain of the pump current on the dump offset, in degrees of the static slope a volt."""
        return self._switched_value("dump_gain_a_per_v", vctrl)

    def pump_charge(self, lag, step, band=None, vctrl=None, memory=None):
        """Charge (C) of one half period whose xor pulse follows i's edge by lag, and the pump memory after it.

        Without a switched table this is the static pump with the detector's offset. With one, the
        current is the settled switched current at this phase plus the dump gain times the dump
        node's distance from its settled offset. memory is the dump offset (V), which relaxes
        toward the settled offset of this phase; None gives the settled pump.
        """
        band = self.band if band is None else band
        up, down = self.pump(band, vctrl)
        if "switched" not in self.fit:
            lag = (lag - self.detector_offset_s()) % self.period
            width = min(lag, self.period - lag)
            return up * width - down * (step - width), memory
        lag %= self.period
        width = min(lag, self.period - lag)
        phase = 180.0 * width / step
        deviation = self.switched_deviation(phase, vctrl)
        if memory is not None:
            target = self.dump_offset(phase, vctrl)
            tau = self.switched_tau(vctrl)
            decay = math.exp(-step / tau)
            mean = target + (memory - target) * tau / step * (1 - decay)
            deviation += self.dump_gain(vctrl) * (mean - target)
            memory = target + (memory - target) * decay
        return up * width - down * (step - width) + (up + down) / 180.0 * deviation * step, memory

    def pump(self, band=None, vctrl=None):
        """Up (sourced) and down (sunk) pump currents (A), both positive."""
        band = self.band if band is None else band
        vctrl = self.vctrl if vctrl is None else vctrl
        return self._curve("pump", "up_a", band)(vctrl), self._curve("pump", "down_a", band)(vctrl)

    def trim_current(self, trim, band=None, vctrl=None):
        """Current (A) that the trim DAC sources into vctrl, a share of I_cp fitted per band."""
        if trim == 0:
            return 0.0
        band = self.band if band is None else band
        table = _need(self.fit, "trim", f"trim code {trim}")
        ratios = [row[trim + 8] / icp for row, icp in zip(table["current_a"], table["icp_a"])]
        bands = table["bands"]
        if not bands[0] <= band <= bands[-1]:
            raise ModelError(f"fit item trim has no band {band} (measured: {', '.join(map(str, bands))})")
        up, down = self.pump(band, vctrl)
        return _interpolate(bands, ratios, band) * (up + down) / 2

    def detector_offset_s(self):
        table = _need(self.fit, "detector", "the detector's balance")
        seconds = [deg / 360.0 / rate for deg, rate in zip(table["offset_deg"], table["fin_hz"])]
        return _interpolate(table["fin_hz"], seconds, self.fin)

    def capacitance(self):
        return _need(self.fit, "loop_capacitor", "the vctrl update")["capacitance_f"]

    def lane_duty(self, vdcc=None):
        """Duty of lane 0's i (share) at this vdcc and input duty."""
        table = _need(self.fit, "dcc", "the duty of lane 0's i")
        vdcc = self.vdcc if vdcc is None else vdcc
        if not table["vdcc_v"][0] - 1e-9 <= vdcc <= table["vdcc_v"][-1] + 1e-9:
            raise ModelError(f"fit item dcc.duty covers vdcc {table['vdcc_v'][0]:g} to "
                             f"{table['vdcc_v'][-1]:g} V, and {vdcc:.4g} V was asked")
        if "dcc" not in self._curves:
            self._curves["dcc"] = [Curve(table["vdcc_v"], row, "fit item dcc.duty") for row in table["duty"]]
        rows = [curve(vdcc) for curve in self._curves["dcc"]]
        duty = _interpolate(table["fin_hz"], rows, self.fin)
        gain = _interpolate(table["fin_hz"], table["input_gain"], self.fin)
        return duty + gain * (self.duty_in - table["duty_in"])

    # state

    @property
    def delay(self):
        rise, fall = self.delays()
        return (rise + fall) / 2

    @property
    def phase_deg(self):
        return 360.0 * self.delay / self.period + self.lane0_error_deg

    @property
    def duty(self):
        return self.lane_duty()

    def _sensor_inputs(self, swap=0):
        """Latch and XOR duties that reach the sensor's filters."""
        period = self.period
        rise, fall = self.delays()
        error = self.lane0_error_deg / 360.0 * period
        offset = self.sensor_offset_deg[swap] / 360.0 * period
        duty = self.lane_duty() if "dcc" in self.fit else self.duty_in
        i_rise, ib_rise = 0.0, duty * period
        q_rise = rise + error
        qb_rise = ib_rise + fall + error
        if swap:
            # rotated by one phase, and read as if q were o_1 later once the logic inverts it back
            latch = latch_duty([q_rise + offset, qb_rise + offset], [ib_rise, i_rise + period], period)
        else:
            latch = latch_duty([i_rise, ib_rise], [q_rise + offset, qb_rise + offset], period)
        xor = xor_duty(i_rise, ib_rise, q_rise, qb_rise, period)
        return {"latch": latch, "xor": xor}

    # updates

    def half_period(self, *, band, trim, swap, preset, dcc_en, sel, pd):
        """Advance the loop by half an input period with the logic's outputs held."""
        band = _code(band, "band", 0, 7)
        trim = _code(trim, "trim", -8, 7)
        swap = _flag(swap, "swap")
        preset = _flag(preset, "preset")
        dcc_en = _flag(dcc_en, "dcc_en")
        pd = _flag(pd, "pd")
        _code(sel, "sel", 0, 7)
        step = self.period / 2
        self.band, self.swap = band, swap

        # vctrl
        before = self.vctrl
        if preset:
            table = _need(self.fit, "preset", "preset")
            self.vctrl += (table["search_v"] - self.vctrl) * (1 - math.exp(-step / table["tau_s"]))
        else:
            if self._preset == 1:
                self.vctrl += _need(self.fit, "preset", "the release of preset")["release_step_v"]
                self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
            if not pd:
                rise, fall = self.delays()
                charge, self.pump_memory = self.pump_charge(rise if self.halves % 2 == 0 else fall, step,
                                                        memory=self.pump_memory)
                self.vctrl += (charge + self.trim_current(trim) * step) / self.capacitance()
        self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
        self._preset = preset

        # line's lagging node
        if "line_lag" in self.fit:
            tau = self.line_lag(band, (before + self.vctrl) / 2)[0]
            self.lag_vctrl += ((before + self.vctrl) / 2 - self.lag_vctrl) * (1 - math.exp(-step / tau))

        # vdcc
        if not dcc_en:
            if "dcc" in self.fit:
                self.vdcc = self.fit["dcc"]["preset_v"]
        elif not pd:
            table = _need(self.fit, "dcc", "dcc_en = 1")
            self.vdcc += table["rate_v_per_s"] * (self.duty - table["balance_duty"]) * step
            self.vdcc = min(max(self.vdcc, table["vdcc_v"][0]), table["vdcc_v"][-1])

        # sensor filters
        if "sensor" in self.fit:
            self._filter(swap, step)

        self.time += step
        self.halves += 1

    def _filter(self, swap, step):
        sensor = self.fit["sensor"]
        inputs = self._sensor_inputs(swap)
        for state, key, poles in ((self._latch, "latch", sensor["latch_poles_s"]),
                                  (self._xor, "xor", sensor["xor_poles_s"])):
            for side, level in ((0, inputs[key]), (1, 1 - inputs[key])):
                first, second = state[side]
                first += (level - first) * (1 - math.exp(-step / poles[0]))
                second += (first - second) * (1 - math.exp(-step / poles[1]))
                state[side] = [first, second]
        self._vctrl_filtered += ((self.vctrl - self._vctrl_filtered)
                                 * (1 - math.exp(-step / sensor["vctrl_pole_s"])))

    def decide(self, sel):
        """The comparator's decision for this sel code on the present filter states."""
        sel = _code(sel, "sel", 0, 7)
        code = format(sel, "03b")
        sensor = _need(self.fit, "sensor", "a decision")
        if code in SENSOR_TAPS:
            tap = sensor["taps"][code]
            return int(self._vctrl_filtered > tap * self.vdd)
        state = self._xor if code == "101" else self._latch
        return int(state[0][1] > state[1][1])

    def clk8_cycle(self, *, band, trim, swap, preset, dcc_en, sel, pd):
        """Sixteen half periods, then the decision latched on clk8's rising edge (0 or 1)."""
        for _ in range(HALVES_PER_CLK8):
            self.half_period(band=band, trim=trim, swap=swap, preset=preset, dcc_en=dcc_en,
                             sel=sel, pd=pd)
        self.dec = self.decide(sel)
        return self.dec

    def run(self, halves, *, band, trim=0, swap=0, preset=0, dcc_en=0, sel=0, pd=0):
        for _ in range(halves):
            self.half_period(band=band, trim=trim, swap=swap, preset=preset, dcc_en=dcc_en,
                             sel=sel, pd=pd)


def net_charge(loop, band, vctrl, trim=0):
    """Charge (C) into vctrl over one input period at a held vctrl, with the pump settled."""
    period = loop.period
    charge = loop.trim_current(trim, band, vctrl) * period
    for delay in loop.delays(band, vctrl):
        charge += loop.pump_charge(delay, period / 2, band, vctrl)[0]
    return charge


def switched_gain(loop, band, vctrl, span_deg=0.5):
    """Settled switched pump's slope against phase at a held vctrl, as a share of the static pump's."""
    if "switched" not in loop.fit:
        return 1.0
    gains = []
    for delay in loop.delays(band, vctrl):
        phase = 180.0 * min(delay % loop.period, loop.period - delay % loop.period) / (loop.period / 2)
        rise = loop.switched_deviation(phase + span_deg, vctrl) - loop.switched_deviation(phase - span_deg, vctrl)
        gains.append(1.0 + rise / (2 * span_deg))
    return sum(gains) / len(gains)


def lock_vctrl(fit, fin, band, trim=0, steps=400):
    """vctrl at which the loop holds, from the fast end of the tables, or None where the band cannot lock."""
    loop = Loop(fit, fin, vctrl=_need(load_fit(fit), "delay", "the lock point")["vctrl_v"][0])
    low = max(loop.fit["delay"]["vctrl_v"][0], loop.fit["pump"]["vctrl_v"][0], 0.0)
    high = min(loop.fit["delay"]["vctrl_v"][-1], loop.fit["pump"]["vctrl_v"][-1], loop.vdd)
    grid = [high - (high - low) * k / steps for k in range(steps + 1)]
    above = grid[0]
    if net_charge(loop, band, above, trim) >= 0:
        return None
    for below in grid[1:]:
        if net_charge(loop, band, below, trim) >= 0:
            for _ in range(60):
                middle = (above + below) / 2
                if net_charge(loop, band, middle, trim) >= 0:
                    below = middle
                else:
                    above = middle
            return (above + below) / 2
        above = below
    return None


def trim_step_deg(fit, fin, band, code):
    """Degrees that lane 0's mean interval moves a code, between the locks at code 0 and at code."""
    if not isinstance(code, int) or code == 0:
        raise ModelError(f"a trim step needs a code other than 0, not {code!r}")
    zero = lock_vctrl(fit, fin, band, 0)
    stepped = lock_vctrl(fit, fin, band, code)
    if zero is None or stepped is None:
        raise ModelError(f"band {band} does not lock at codes 0 and {code} in the fitted tables")
    loop = Loop(fit, fin, vctrl=zero)

    def phase(vctrl):
        return 360.0 * sum(loop.delays(band, vctrl)) / 2 / loop.period

    return (phase(stepped) - phase(zero)) / code


def bandwidth_ratio(fit, fin, band, vctrl):
    """Small-signal f_bw / f_in = (2 / pi) K_dl I_cp / C_loop at one lock point."""
    loop = Loop(fit, fin, vctrl=vctrl)
    gain = -(loop._curve("delay", "rise_s", band).slope(vctrl)
             + loop._curve("delay", "fall_s", band).slope(vctrl)) / 2
    up, down = loop.pump(band, vctrl)
    return 2 / math.pi * gain * switched_gain(loop, band, vctrl) * (up + down) / 2 / loop.capacitance()


def measured_bandwidth_ratio(fit, fin, band, vctrl=None, *, trim=0, step_deg=0.2, cycles=12,
                             settle_cycles=200):
    """f_bw / f_in from the model's own response to a small phase step about its lock.

    The error is sampled once a period against an unstepped copy, its decay a period fitted as a,
    and the half-period loop gain 1 - sqrt(a) gives f_bw / f_in = (1 - sqrt(a)) / pi, which equals
    the small-signal figure for a loop with constant K_dl and I_cp.
    """
    if vctrl is None:
        vctrl = lock_vctrl(fit, fin, band, trim)
        if vctrl is None:
            raise ModelError(f"band {band} does not lock at {fin / 1e6:.1f} MHz in the fitted tables")
    controls = dict(band=band, trim=trim, swap=0, preset=0, dcc_en=0, sel=0, pd=0)
    reference = Loop(fit, fin, vctrl=vctrl)
    reference.run(2 * settle_cycles, **controls)
    held = reference.vctrl
    gain = -(reference._curve("delay", "rise_s", band).slope(held)
             + reference._curve("delay", "fall_s", band).slope(held)) / 2
    if gain <= 0:
        raise ModelError(f"band {band} has no delay gain at {held:.3f} V")
    stepped = Loop(fit, fin, vctrl=held - step_deg / 360.0 * reference.period / gain)
    stepped.halves, stepped.band = reference.halves, band
    errors = []
    for _ in range(cycles + 1):
        errors.append(stepped.delay - reference.delay)
        stepped.run(2, **controls)
        reference.run(2, **controls)
    if any(e == 0 or e * errors[0] <= 0 for e in errors):
        raise RingingError(f"the step response at band {band} crosses zero, so no decay can be fitted")
    count = len(errors)
    logs = [math.log(abs(e)) for e in errors]
    mean_n = (count - 1) / 2
    mean_log = sum(logs) / count
    slope = (sum((n - mean_n) * (y - mean_log) for n, y in enumerate(logs))
             / sum((n - mean_n) ** 2 for n in range(count)))
    return (1 - math.sqrt(math.exp(slope))) / math.pi
