"""Self-checking logic bench: simq_logic closed around the fitted loop model, case by case."""

import copy
import math
import traceback

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import RisingEdge, Timer

import logic_plant
from simq import bringup

LOCK_LIMIT_US = 8.0
PHASE_TOLERANCE_DEG = 0.5
RATES = (500e6, 650e6, 800e6)
CORNERS = ("tt", "ss", "ff")
END_BAND_CASES = {("ss", 800e6): 0, ("ff", 500e6): 7}
OUT_OF_RANGE = (("ff", 400e6, 7), ("ss", 900e6, 0))
SLOW_DIE = 1.2
ID_VALUE = 0x53494D51
DEFAULTS = {"ID": ID_VALUE, "CTRL": 0, "BAND": 0x404, "TRIM": 0, "STATUS": 0,
            "TIMING": 0x40070C, "LOCK": 0x0840}
WRITABLE = {"CTRL": 0x3C, "BAND": 0x7, "TRIM": 0xF, "TIMING": 0xFF0FFF, "LOCK": 0xFFFF}
UNMAPPED = (0x1C, 0x20, 0x40, 0xFC, 0x02, 0x05)
LOSS_COUNTS = (8, 32, 33, 255)
WINDOW_DWELL = 32
# vctrl leaves the window after a lock in a middle band, or at an end band before the first lock
LOSS_AFTER_LOCK = {"above": ("tt", 500e6, 800e6), "below": ("tt", 650e6, 400e6)}
LOSS_AT_END_BAND = {"above": ("ss", 800e6, 900e6, 0), "below": ("ff", 500e6, 400e6, 7)}
MISSING_CYCLES = 50
# the highest and lowest pclk that the logic states, and twice the highest for margin
PCLK_CASES = ((200e6, 500e6, "the highest"), (400e6, 500e6, "twice the highest"),
              (25e6, 800e6, "the lowest"))
# bring-up polls, 1 us apart at the bench's 50 MHz pclk
BRINGUP_RATES = (500e6, 800e6)
BRINGUP_POLLS = 20
BRINGUP_POLL_CYCLES = 50
BRINGUP_SHORT_POLLS = 3
# lane 0's error that puts the trim crossing near code +13 at tt and 650 MHz, past the end code
TRIM_FAIL_ERROR_DEG = 6.0
CLOCK_STOP_AFTER_BAND_US = 1.0


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.crash = None

    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})

    def record(self, result, *names):
        for name in names:
            self.figures[name] = result[name]

    def as_dict(self):
        return {"name": self.name, "checks": self.checks, "figures": self.figures, "crash": self.crash}


def mhz(fin):
    return f"{fin / 1e6:.0f} MHz"


def window(fit):
    taps = fit["sensor"]["taps"]
    vdd = fit["vdd"]
    return {"low": taps["001"] * vdd, "high": taps["010"] * vdd,
            "inner_low": taps["011"] * vdd, "inner_high": taps["100"] * vdd}


def slow_die(fit, factor):
    slow = copy.deepcopy(fit)
    for key in ("rise_s", "fall_s"):
        slow["delay"][key] = [[value * factor for value in row] for row in slow["delay"][key]]
    return slow


def predicted_search(model, fit, fin):
    """Band that the search should pick and its lock point, from the model alone."""
    held = dict(trim=0, swap=0, preset=1, pd=0)
    warm = model.Loop(fit, fin)
    for _ in range(64):
        warm.clk8_cycle(band=4, dcc_en=1, sel=0, **held)
    decisions = {}
    for band in range(8):
        loop = copy.deepcopy(warm)
        for _ in range(24):
            decision = loop.clk8_cycle(band=band, dcc_en=1, sel=5, **held)
        decisions[band] = decision
    band = 0
    for bit in (4, 2, 1):
        band = band if decisions[band | bit] else band | bit
    return band, model.lock_vctrl(fit, fin, band)


def guard_setting(model, fit, fin, taps):
    """Highest search voltage below the fitted one at which the searched band lands below the inner taps."""
    start = fit["preset"]["search_v"]
    for step in range(1, 40):
        search = round(start - 0.02 * step, 3)
        if search < 0.3:
            break
        lowered = copy.deepcopy(fit)
        lowered["preset"]["search_v"] = search
        band, hold = predicted_search(model, lowered, fin)
        if hold is not None and hold < taps["inner_low"] - 0.01 and band < 7:
            return lowered, band, hold
    return None


def lsb_deg(model, fit, fin, band, vctrl):
    """Lock shift of one trim code, 90 deg * I_t / (I_cp g), at a lock point.

    g is the switched pump's slope against phase as a share of the static pump's (1 without a
    switched table), since the trim current is balanced by the settled switched pump.
    """
    loop = model.Loop(fit, fin, vctrl=vctrl)
    up, down = loop.pump(band, vctrl)
    return 90.0 * loop.trim_current(1, band, vctrl) / ((up + down) / 2) / model.switched_gain(loop, band, vctrl)


def lock_detail(result):
    return "" if result["lock_us"] is None else f"after {result['lock_us']:.3f} us"


def settle_cycles(value):
    return max(1, value & 0xFF)


def loss_cycles(count, settle):
    """Most clk8 cycles that count outside readings at one tap can take, with the taps alternating."""
    return (math.ceil(count / WINDOW_DWELL) + 1) * 2 * (WINDOW_DWELL + settle)


def outside(taps, side, vctrl):
    return vctrl > taps["high"] if side == "above" else vctrl < taps["low"]


def unset_reads(held, reads):
    """Reads that match no set of codes held at or after the previous read's, and before the read.

    held and reads are (time, codes) pairs in time order, so the reads must follow the held
    codes in order, skipping some but never going back or showing a mix of two sets.
    """
    torn = []
    index = 0
    for time, codes in reads:
        match = next((k for k in range(index, len(held)) if held[k][0] <= time and held[k][1] == codes), None)
        if match is None:
            torn.append((time, codes))
        else:
            index = match
    return torn


def check_lock(case, result, fit):
    taps = window(fit)
    case.check("locked", result["locked"], lock_detail(result))
    case.check("no band_fail", not result["band_fail"])
    case.check("no trim_fail", not result["trim_fail"], f"t0 {result['t0']}, t1 {result['t1']}")
    vctrl = result["landing_vctrl"]
    case.check("landing vctrl inside the window", taps["low"] < vctrl < taps["high"], f"{vctrl:.3f} V")


def check_phase(case, result, target=90.0):
    error = result["phase_deg"] - target
    case.check(f"phase after trim within {PHASE_TOLERANCE_DEG} deg of {target:.2f}",
               abs(error) <= PHASE_TOLERANCE_DEG, f"{result['phase_deg']:.3f} deg")


class Bench:
    def __init__(self, dut, model, fits, library):
        self.plant = logic_plant.Plant(dut)
        self.model = model
        self.fits = fits
        self.library = library
        self.cases = []
        self.cold = {}
        self.bringup_start_us = None

    def case(self, name):
        case = Case(name)
        self.cases.append(case)
        return case

    async def cold_start(self, fit, fin, **options):
        flags = options.pop("flags", ())
        settings = {k: options.pop(k) for k in list(options) if k in
                    ("settle_cycles", "decisions", "duty_wait", "lock_count", "loss_count", "band", "trim")}
        return await self.plant.cold_start(self.model.Loop, fit, fin, options, flags=flags, **settings)

    async def run(self, name, body):
        case = self.case(name)
        try:
            await body(case)
        except Exception:  # noqa: BLE001
            case.crash = traceback.format_exc()

    # cases

    async def cold_starts(self):
        for corner in ("tt", "ss", "ff"):
            for fin in RATES:
                async def body(case, corner=corner, fin=fin):
                    fit = self.fits[corner]
                    result = await self.cold_start(fit, fin)
                    self.cold[corner, fin] = result
                    case.record(result, "lock_us", "band", "trim", "t0", "t1", "landing_vctrl", "phase_deg")
                    check_lock(case, result, fit)
                    lock_us = result["lock_us"]
                    in_time = lock_us is not None and lock_us <= LOCK_LIMIT_US
                    case.check(f"lock within {LOCK_LIMIT_US} us", in_time,
                               "no lock" if lock_us is None else f"{lock_us:.3f} us")
                    check_phase(case, result)
                    if (corner, fin) in END_BAND_CASES:
                        band = END_BAND_CASES[corner, fin]
                        case.check(f"locks in end band {band}", result["band"] == band,
                                   f"band {result['band']}")
                await self.run(f"cold start {corner} {mhz(fin)}", body)

    async def starting_bands(self):
        fit = self.fits["ss"]
        fin = 800e6
        for start_band in range(8):
            async def body(case, start_band=start_band):
                plant = self.plant
                await plant.reset()
                plant.acquire_bands = []
                plant.attach(self.model.Loop(fit, fin), fin)
                await plant.configure(band=start_band)
                first = await plant.start("force_band")
                await plant.wait_done(first, 4.0)
                case.check(f"held in band {start_band} before the search",
                           int(plant.dut.band.value) == start_band, f"band {int(plant.dut.band.value)}")
                await plant.clear_status()
                begin = await plant.start()
                flags = await plant.wait_done(begin, 20.0)
                result = await plant.results(begin, flags)
                case.record(result, "lock_us", "band", "trim", "landing_vctrl")
                check_lock(case, result, fit)
                reference = self.cold.get(("ss", fin))
                if reference is not None:
                    case.check("same band as the cold start", result["band"] == reference["band"],
                               f"band {result['band']} against {reference['band']}")
            await self.run(f"ss {mhz(fin)} from starting band {start_band}", body)

    async def out_of_range(self):
        for corner, fin, end_band in OUT_OF_RANGE:
            async def body(case, corner=corner, fin=fin, end_band=end_band):
                fit = self.fits[corner]
                taps = window(fit)
                hold = self.model.lock_vctrl(fit, fin, end_band)
                outside = hold is None or not taps["low"] < hold < taps["high"]
                case.check(f"premise: band {end_band} holds outside the window",
                           outside, "no lock point" if hold is None else f"{hold:.3f} V")
                result = await self.cold_start(fit, fin)
                case.record(result, "band", "landing_vctrl")
                case.check("band_fail set", result["band_fail"])
                case.check("not locked", not result["locked"])
                case.check(f"ends in band {end_band}", result["band"] == end_band, f"band {result['band']}")
                status = await self.plant.status()
                case.check("sequence stopped", not status["busy"])
                await self.plant.write("STATUS", 0)
                case.check("a write of 0 keeps band_fail", (await self.plant.status())["band_fail"])
                await self.plant.write("STATUS", 1 << logic_plant.STATUS["band_fail"])
                status = await self.plant.status()
                case.check("a write of 1 clears band_fail", not status["band_fail"])
                case.check("band_done kept by that write", status["band_done"])
            await self.run(f"out of range {corner} {mhz(fin)}", body)

    async def trim_ends(self):
        fit = self.fits["tt"]
        fin = 650e6
        case = self.case(f"trim reference tt {mhz(fin)}")
        try:
            zero = await self.cold_start(fit, fin, flags=("force_trim",), trim=0)
            low = await self.cold_start(fit, fin, flags=("force_trim",), trim=-8)
            band = zero["band"]
            step = (zero["phase_deg"] - low["phase_deg"]) / -8
            fitted = lsb_deg(self.model, fit, fin, band, zero["landing_vctrl"])
            case.figures.update(phase_at_zero_deg=zero["phase_deg"], lsb_deg=step, band=band)
            case.check("forced trim runs lock", zero["locked"] and low["locked"])
            case.check("a larger code moves q earlier by about the fitted step",
                       abs(step - fitted) < 0.25 * fitted, f"{step:.3f} deg a code against {fitted:.3f}")
        except Exception:  # noqa: BLE001
            case.crash = traceback.format_exc()
            return

        # crossing x in codes: phase at zero + error - x * step = 90
        for label, crossing, fails, end in (("above +7", 9.0, True, 7), ("below -8", -9.5, True, -8),
                                            ("between -8 and -7", -7.5, False, -8)):
            async def body(case, crossing=crossing, fails=fails, end=end):
                error = 90.0 - zero["phase_deg"] + crossing * step
                result = await self.cold_start(fit, fin, lane0_error_deg=error)
                case.figures["lane0_error_deg"] = error
                case.record(result, "band", "trim", "t0", "t1", "phase_deg")
                case.check(f"both searches end at {end}", result["t0"] == end and result["t1"] == end,
                           f"t0 {result['t0']}, t1 {result['t1']}")
                if fails:
                    case.check("trim_fail set", result["trim_fail"])
                else:
                    case.check("no trim_fail at an inward end code", not result["trim_fail"])
                    case.check("trim set to the end code", result["trim"] == end, f"trim {result['trim']}")
                case.check("locked", result["locked"])
            await self.run(f"trim crossing {label}", body)

    async def sensor_offsets(self):
        fit = self.fits["tt"]
        fin = 650e6
        for error, offsets in ((-0.5, (1.2, -1.2)), (-1.0, (0.8, -0.4)), (0.0, (-1.6, 1.0))):
            async def body(case, error=error, offsets=offsets):
                result = await self.cold_start(fit, fin, lane0_error_deg=error, sensor_offset_deg=offsets)
                case.record(result, "band", "trim", "t0", "t1", "phase_deg")
                check_lock(case, result, fit)
                check_phase(case, result, 90.0 - (offsets[0] + offsets[1]) / 2)
                step = lsb_deg(self.model, fit, fin, result["band"], result["landing_vctrl"])
                spread = (offsets[0] - offsets[1]) / step
                case.check("t0 - t1 follows the offsets", abs(result["t0"] - result["t1"] - spread) <= 1.5,
                           f"{result['t0'] - result['t1']} codes against {spread:.1f}")
            await self.run(f"sensor offsets {offsets[0]:+.1f} and {offsets[1]:+.1f} deg, "
                           f"lane 0 error {error:+.1f} deg", body)

    async def guard_step(self):
        fit = slow_die(self.fits["tt"], SLOW_DIE)
        fin = 800e6

        async def body(case):
            taps = window(fit)
            result = await self.cold_start(fit, fin)
            case.record(result, "lock_us", "band", "trim", "landing_vctrl", "acquire_bands")
            check_lock(case, result, fit)
            vctrl = result["landing_vctrl"]
            case.check("landing vctrl inside the inner taps", taps["inner_low"] < vctrl < taps["inner_high"],
                       f"{vctrl:.3f} V")
        await self.run(f"guard step, tt delays x {SLOW_DIE} at {mhz(fin)}", body)

        async def moved(case, fin=650e6):
            base = self.fits["tt"]
            taps = window(base)
            found = guard_setting(self.model, base, fin, taps)
            case.check("premise: a lower search voltage lands the searched band below the inner taps",
                       found is not None)
            if found is None:
                return
            lowered, band, hold = found
            case.figures.update(search_v=lowered["preset"]["search_v"], predicted_band=band,
                                predicted_vctrl=hold)
            result = await self.cold_start(lowered, fin)
            case.record(result, "lock_us", "band", "landing_vctrl", "acquire_bands")
            bands = result["acquire_bands"]
            case.check("the search picks the predicted band", bands[:1] == [band], f"bands acquired {bands}")
            case.check("the guard step moves one band toward the middle",
                       len(bands) > 1 and bands[1] == band + 1, f"bands acquired {bands}")
            check_lock(case, result, lowered)
            vctrl = result["landing_vctrl"]
            case.check("landing vctrl inside the inner taps after the move",
                       taps["inner_low"] < vctrl < taps["inner_high"], f"{vctrl:.3f} V")
        await self.run("guard step move, search voltage lowered until the search lands low at 650 MHz", moved)

    async def loss_of_lock(self):
        fit = self.fits["tt"]
        before, after = 500e6, 800e6
        for restart in (True, False):
            async def body(case, restart=restart):
                plant = self.plant
                flags = ("auto_restart",) if restart else ()
                first = await self.cold_start(fit, before, flags=flags)
                case.check(f"locked at {mhz(before)}", first["locked"])
                taps = window(fit)
                hold = self.model.lock_vctrl(fit, after, first["band"])
                case.check(f"premise: band {first['band']} holds outside the window at {mhz(after)}",
                           hold is None or not taps["low"] < hold < taps["high"],
                           "no lock point" if hold is None else f"{hold:.3f} V")
                loop = plant.loop
                plant.lock_time_us = None
                step_us = logic_plant.now_us()
                plant.swap_loop(self.model.Loop(fit, after, vctrl=loop.vctrl, vdcc=loop.vdcc), after)
                await plant.wait_us(2.0)
                status = await plant.status()
                case.check("lol set", status["lol"])
                case.check("locked dropped", not status["locked"])
                if restart:
                    flags_now = await plant.wait_done(step_us, 20.0)
                    result = await plant.results(step_us, flags_now)
                    case.record(result, "lock_us", "band", "trim", "landing_vctrl")
                    case.check(f"relocked at {mhz(after)}", result["locked"], lock_detail(result))
                    case.check("a new band", result["band"] != first["band"],
                               f"band {first['band']} then {result['band']}")
                else:
                    await plant.wait_us(3.0)
                    status = await plant.status()
                    case.check("still searching for lock", status["busy"] and not status["locked"])
                    case.check("no band_fail", not status["band_fail"])
            await self.run(f"loss of lock, {mhz(before)} to {mhz(after)}, "
                           f"auto_restart {'on' if restart else 'off'}", body)

    async def clock_missing(self):
        fit = self.fits["tt"]
        fin = 650e6

        async def body(case):
            plant = self.plant
            first = await self.cold_start(fit, fin, flags=("auto_restart", "irq_en"))
            case.check("locked before the stop", first["locked"])
            case.check("no irq while locked", int(plant.dut.irq.value) == 0)
            loop = plant.loop
            plant.stop_loop()
            plant.stop_clk8()
            await plant.wait_us(0.6)
            status = await plant.status()
            case.check("no clk_missing after 0.6 us", not status["clk_missing"])
            await plant.wait_us(1.4)
            status = await plant.status()
            case.check("clk_missing set", status["clk_missing"])
            case.check("lol set", status["lol"])
            case.check("locked output low", int(plant.dut.locked.value) == 0)
            case.check("irq asserted", int(plant.dut.irq.value) == 1)
            plant.lock_time_us = None
            begin = logic_plant.now_us()
            plant.swap_loop(loop, fin)
            flags = await plant.wait_done(begin, 20.0)
            result = await plant.results(begin, flags)
            case.record(result, "lock_us", "band")
            case.check("relocked once clk8 returns", result["locked"], lock_detail(result))
            await plant.write("STATUS", 1 << logic_plant.STATUS["clk_missing"])
            status = await plant.status()
            case.check("a write of 1 clears clk_missing", not status["clk_missing"])
            case.check("lol kept by that write", status["lol"])
            await plant.write("STATUS", 0xFF)
            await plant.wait_pclk(2)
            case.check("irq released once cleared", int(plant.dut.irq.value) == 0)
        await self.run(f"clk8 stopped at tt {mhz(fin)}", body)

    async def loss_counts(self):
        settle = settle_cycles(DEFAULTS["TIMING"])
        for count in LOSS_COUNTS:
            for side, (corner, before, after) in LOSS_AFTER_LOCK.items():
                async def body(case, count=count, side=side, corner=corner, before=before, after=after):
                    plant = self.plant
                    fit = self.fits[corner]
                    taps = window(fit)
                    first = await self.cold_start(fit, before, loss_count=count)
                    case.check(f"locked at {mhz(before)}", first["locked"], lock_detail(first))
                    hold = self.model.lock_vctrl(fit, after, first["band"])
                    case.check(f"premise: band {first['band']} holds {side} the window at {mhz(after)}",
                               hold is None or outside(taps, side, hold),
                               "no lock point" if hold is None else f"{hold:.3f} V")
                    loop = plant.loop
                    begin = logic_plant.now_us()
                    plant.swap_loop(self.model.Loop(fit, after, vctrl=loop.vctrl, vdcc=loop.vdcc), after)
                    clk8_us = 8e6 / after
                    fired = await plant.wait_event("lol", loss_cycles(count, settle) * clk8_us)
                    vctrl = float(plant.loop.vctrl)
                    cycles = None if fired is None else (fired - begin) / clk8_us
                    case.figures.update(band=first["band"], vctrl_at_event=vctrl,
                                        cycles_to_lol=-1 if cycles is None else round(cycles))
                    case.check(f"lol within {loss_cycles(count, settle)} clk8 cycles", fired is not None)
                    if fired is None:
                        return
                    case.check(f"vctrl {side} the window at the loss", outside(taps, side, vctrl),
                               f"{vctrl:.3f} V")
                    case.check(f"no lol before {count} outside readings", cycles >= count,
                               f"{cycles:.0f} cycles")
                    await plant.wait_pclk(10)
                    status = await plant.status()
                    case.check("STATUS.lol set", status["lol"])
                    case.check("locked dropped", not status["locked"] and int(plant.dut.locked.value) == 0)
                    case.check("no band_fail after a lock", not status["band_fail"])
                await self.run(f"loss count {count}, vctrl {side} the window after a lock, "
                               f"{corner} {mhz(before)} to {mhz(after)}", body)

        for count in LOSS_COUNTS:
            for side, (corner, before, after, end_band) in LOSS_AT_END_BAND.items():
                async def body(case, count=count, side=side, corner=corner, before=before, after=after,
                               end_band=end_band):
                    plant = self.plant
                    fit = self.fits[corner]
                    taps = window(fit)
                    hold = self.model.lock_vctrl(fit, after, end_band)
                    case.check(f"premise: band {end_band} holds {side} the window at {mhz(after)}",
                               hold is None or outside(taps, side, hold),
                               "no lock point" if hold is None else f"{hold:.3f} V")
                    await plant.reset()
                    plant.cycles = 0
                    plant.acquire_bands = []
                    plant.attach(self.model.Loop(fit, before), before)
                    await plant.configure(loss_count=count, trim=0)
                    begin = await plant.start("force_trim")
                    found = await plant.wait_event("band_done", 20.0)
                    case.check("band search done", found is not None)
                    if found is None:
                        return
                    band = int(plant.dut.band.value)
                    case.check(f"premise: the search ends in band {end_band}", band == end_band,
                               f"band {band}")
                    loop = plant.loop
                    swapped = logic_plant.now_us()
                    plant.swap_loop(self.model.Loop(fit, after, vctrl=loop.vctrl, vdcc=loop.vdcc), after)
                    clk8_us = 8e6 / after
                    fired = await plant.wait_event("band_fail", loss_cycles(count, settle) * clk8_us)
                    vctrl = float(plant.loop.vctrl)
                    cycles = None if fired is None else (fired - swapped) / clk8_us
                    case.figures.update(band=band, vctrl_at_event=vctrl,
                                        cycles_to_band_fail=-1 if cycles is None else round(cycles))
                    case.check(f"band_fail within {loss_cycles(count, settle)} clk8 cycles",
                               fired is not None)
                    await plant.wait_pclk(10)
                    status = await plant.status()
                    case.check("never locked", plant.lock_time_us is None)
                    if fired is None:
                        return
                    case.check(f"vctrl {side} the window at the failure", outside(taps, side, vctrl),
                               f"{vctrl:.3f} V")
                    case.check(f"no band_fail before {count} outside readings", cycles >= count,
                               f"{cycles:.0f} cycles")
                    case.check("STATUS.band_fail set", status["band_fail"])
                    case.check("sequence stopped", not status["busy"])
                    case.check("preset held", int(plant.dut.preset.value) == 1)
                    result = await plant.results(begin, status)
                    case.check(f"BAND reads end band {end_band}", result["band"] == end_band,
                               f"band {result['band']}")
                await self.run(f"loss count {count}, vctrl {side} the window at end band {end_band} "
                               f"before the first lock, {corner} {mhz(before)} to {mhz(after)}", body)

    async def torn_reads(self):
        fit = self.fits["tt"]
        fin = 650e6

        async def body(case):
            plant = self.plant
            dut = plant.dut
            await plant.reset()
            plant.attach(self.model.Loop(fit, fin), fin)
            held = []
            done = []

            def codes():
                return (logic_plant.signed(int(dut.trim.value)), logic_plant.signed(int(dut.ctrl.t0.value)),
                        logic_plant.signed(int(dut.ctrl.t1.value)))

            async def watch():
                while True:
                    if not held or held[-1][1] != codes():
                        held.append((logic_plant.now_us(), codes()))
                    await RisingEdge(dut.clk8)
                    await Timer(1, "ns")
                    if int(dut.ctrl.trim_done.value):
                        done.append(logic_plant.now_us())

            watcher = cocotb.start_soon(watch())
            await plant.start()
            tail = []

            def finished():
                if done:
                    tail.append(1)
                return len(tail) > 40

            words = await plant.read_every_cycle("TRIM", finished, 20.0)
            watcher.cancel()
            reads = [(time, (logic_plant.signed((w >> 8) & 0xF), logic_plant.signed((w >> 16) & 0xF),
                             logic_plant.signed((w >> 24) & 0xF))) for time, w in words]
            torn = unset_reads(held, reads)
            case.figures.update(reads=len(reads), code_changes=len(held),
                                read_changes=sum(a[1] != b[1] for a, b in zip(reads, reads[1:])))
            case.check("trim search finished", bool(done))
            case.check("the search set at least 8 codes", len(held) >= 8, f"{len(held)} code sets")
            case.check("every read gives trim, t0 and t1 as they were set together, in order", not torn,
                       ", ".join(f"trim {t} t0 {a} t1 {b} at {time:.3f} us" for time, (t, a, b) in torn[:3]))
            final = codes()
            case.check("the last read gives the found codes", reads[-1:] and reads[-1][1] == final,
                       f"read {reads[-1][1] if reads else None} against {final}")
        await self.run(f"TRIM read in every pclk cycle through a trim search, tt {mhz(fin)}", body)

    async def pclk_range(self):
        fit = self.fits["tt"]
        for pclk_hz, fin, label in PCLK_CASES:
            async def body(case, pclk_hz=pclk_hz, fin=fin):
                plant = self.plant
                plant.set_pclk(1e12 / pclk_hz)
                try:
                    first = await self.cold_start(fit, fin)
                    case.check("locked", first["locked"], lock_detail(first))
                    await plant.wait_us(4.0)
                    status = await plant.status()
                    case.check("no clk_missing with clk8 running", not status["clk_missing"])
                    case.check("no lol", not status["lol"])
                    case.check("still locked after 4 us", status["locked"])
                    limit_us = 1e6 * MISSING_CYCLES / pclk_hz + 0.5
                    plant.stop_loop()
                    plant.stop_clk8()
                    await plant.wait_us(limit_us)
                    status = await plant.status()
                    case.check(f"clk_missing within {limit_us:.2f} us of a stopped clk8",
                               status["clk_missing"])
                    case.check("locked output low", int(plant.dut.locked.value) == 0)
                finally:
                    plant.set_pclk(logic_plant.PCLK_PS)
            await self.run(f"pclk {pclk_hz / 1e6:.0f} MHz ({label}), tt {mhz(fin)}", body)

    async def registers(self):
        async def body(case):
            plant = self.plant
            await plant.reset()
            plant.stop_clk8()
            plant.start_clk8(650e6)
            await plant.wait_pclk(10)
            for name, value in DEFAULTS.items():
                read = await plant.read(name)
                case.check(f"{name} reset value", read == value, f"0x{read:08x} against 0x{value:08x}")
            for name, mask in WRITABLE.items():
                for pattern in (0xFFFFFFFC, 0xA5A5A5A4, 0x5A5A5A58):
                    error = await plant.write(name, pattern)
                    read = await plant.read(name)
                    expected = (pattern & mask) | (DEFAULTS[name] & ~mask)
                    case.check(f"{name} reads back 0x{pattern:08x}", read == expected and not error,
                               f"0x{read:08x} against 0x{expected:08x}")
                await plant.write(name, DEFAULTS[name] if name != "BAND" else 4)
            for name in ("ID", "STATUS"):
                error = await plant.write(name, 0xFFFFFFFF)
                read = await plant.read(name)
                case.check(f"a write to {name} changes nothing", read == DEFAULTS[name] and not error,
                           f"0x{read:08x}")
            before = {name: await plant.read(name) for name in DEFAULTS}
            for address in UNMAPPED:
                error = await plant.write(address, 0xFFFFFFFF)
                case.check(f"write to 0x{address:02x} answers PSLVERR", error)
                value, error = await plant.read_error(address)
                case.check(f"read of 0x{address:02x} answers PSLVERR", error and value == 0, f"0x{value:08x}")
            after = {name: await plant.read(name) for name in DEFAULTS}
            case.check("unmapped accesses changed nothing", before == after,
                       ", ".join(f"{k} 0x{after[k]:08x}" for k in after if after[k] != before[k]))
            _, error = await plant.read_error("STATUS")
            case.check("a mapped read answers no PSLVERR", not error)
            case.check("pd high while disabled", int(plant.dut.pd.value) == 1)
            await plant.write("CTRL", 0x2)
            await plant.wait_pclk(20)
            case.check("start ignored while disabled", not (await plant.status())["busy"])
            await plant.write("CTRL", 0x1)
            await plant.wait_pclk(4)
            case.check("pd low once enabled", int(plant.dut.pd.value) == 0)
        await self.run("registers", body)

    async def forced(self):
        fit = self.fits["tt"]
        fin = 650e6

        async def body(case):
            reference = self.cold.get(("tt", fin))
            band = reference["band"] if reference else 4
            result = await self.cold_start(fit, fin, flags=("force_band", "force_trim"), band=band, trim=-2)
            case.record(result, "lock_us", "band", "trim", "t0", "t1")
            dut = self.plant.dut
            case.check("band output is the forced band", int(dut.band.value) == band,
                       f"band {int(dut.band.value)}")
            case.check("trim output is the forced code", logic_plant.signed(int(dut.trim.value)) == -2,
                       f"trim {logic_plant.signed(int(dut.trim.value))}")
            case.check("BAND and TRIM read the forced values", result["band"] == band and result["trim"] == -2)
            case.check("no search made", result["t0"] == 0 and result["t1"] == 0,
                       f"t0 {result['t0']}, t1 {result['t1']}")
            case.check("locked", result["locked"])
            status = await self.plant.status()
            case.check("band_done and trim_done set", status["band_done"] and status["trim_done"])
            control = await self.plant.read("CTRL")
            case.check("start cleared itself", not control & logic_plant.CTRL["start"], f"CTRL 0x{control:02x}")
        await self.run(f"forced band and trim at tt {mhz(fin)}", body)


    # bring-up code in C, its register calls run as APB transfers

    def bringup_host(self):
        plant = self.plant
        bus_write = resume(plant.write)

        def write(address, value):
            start = address == logic_plant.ADDRESS["CTRL"] and value & logic_plant.CTRL["start"]
            if start:
                plant.lock_time_us = None
                plant.lock_vctrl = None
            error = bus_write(address, value)
            if start:
                self.bringup_start_us = logic_plant.now_us()
            return error

        return bringup.Host(self.library, resume(plant.read_error), write, resume(plant.wait_pclk))

    async def bringup_run(self, fit, fin, polls=BRINGUP_POLLS, **loop_options):
        plant = self.plant
        await plant.reset()
        plant.cycles = 0
        plant.acquire_bands = []
        plant.attach(self.model.Loop(fit, fin, **loop_options), fin)
        self.bringup_start_us = None
        host = self.bringup_host()
        outcome = await bridge(host.calibrate)((), polls, BRINGUP_POLL_CYCLES)
        return host, outcome

    async def check_left_disabled(self, case, outcome, error, flag=None, start_pending=False):
        plant = self.plant
        case.check(f"returns {error}", outcome["error"] == error, outcome["error"])
        await plant.wait_pclk(4)
        control = await plant.read("CTRL")
        expected = logic_plant.CTRL["start"] if start_pending else 0
        case.check("CTRL left at 0" + (" but the pending start" if start_pending else ""), control == expected,
                   f"CTRL 0x{control:02x}")
        outputs = plant.outputs()
        case.check("pd high", outputs["pd"] == 1)
        case.check("preset held, dcc_en and swap low", outputs["preset"] == 1 and outputs["dcc_en"] == 0
                   and outputs["swap"] == 0, f"preset {outputs['preset']}, dcc_en {outputs['dcc_en']}")
        case.check("locked and irq low", int(plant.dut.locked.value) == 0 and int(plant.dut.irq.value) == 0)
        status = await plant.status()
        case.check("sequence stopped", not status["busy"])
        if flag is not None:
            case.check(f"STATUS.{flag} kept", status[flag])
        band = await plant.read("BAND")
        case.check("BAND read back as left", (band >> 8) & 0x7 == outcome["band"],
                   f"band {(band >> 8) & 0x7} against {outcome['band']}")

    async def bringup(self):
        for corner in CORNERS:
            for fin in BRINGUP_RATES:
                async def body(case, corner=corner, fin=fin):
                    plant = self.plant
                    dut = plant.dut
                    fit = self.fits[corner]
                    host, outcome = await self.bringup_run(fit, fin)
                    case.figures.update(error=outcome["error"], polls=outcome["polls"], band=outcome["band"],
                                        trim=outcome["trim"], t0=outcome["t0"], t1=outcome["t1"])
                    case.check("returns ok", outcome["error"] == "ok", outcome["error"])
                    case.check("STATUS read locked", outcome["status"] & (1 << logic_plant.STATUS["locked"]),
                               f"STATUS 0x{outcome['status']:02x}")
                    held = (int(dut.band.value), logic_plant.signed(int(dut.trim.value)),
                            logic_plant.signed(int(dut.ctrl.t0.value)), logic_plant.signed(int(dut.ctrl.t1.value)))
                    found = (outcome["band"], outcome["trim"], outcome["t0"], outcome["t1"])
                    case.check("band, trim, t0 and t1 as the sequencer holds them", found == held,
                               f"{found} against {held}")
                    status = await plant.status()
                    result = await plant.results(self.bringup_start_us, status)
                    case.record(result, "lock_us", "landing_vctrl", "phase_deg")
                    check_lock(case, result, fit)
                    lock_us = result["lock_us"]
                    case.check(f"lock within {LOCK_LIMIT_US} us", lock_us is not None and lock_us <= LOCK_LIMIT_US,
                               "no lock" if lock_us is None else f"{lock_us:.3f} us")
                    check_phase(case, result)
                    reference = self.cold.get((corner, fin))
                    if reference is not None:
                        case.check("same band and trim as the cold start",
                                   (reference["band"], reference["trim"]) == found[:2],
                                   f"band {found[0]} trim {found[1]} against {reference['band']} {reference['trim']}")
                    control = await plant.read("CTRL")
                    case.check("left enabled with no option", control == logic_plant.CTRL["enable"],
                               f"CTRL 0x{control:02x}")
                    case.check("pd low while locked", int(dut.pd.value) == 0)
                    error = await bridge(host.power_down)()
                    await plant.wait_pclk(4)
                    outputs = plant.outputs()
                    case.check("power-down returns ok", error == "ok", error)
                    case.check("power-down sets pd and preset and drops locked",
                               outputs["pd"] == 1 and outputs["preset"] == 1 and int(dut.locked.value) == 0)
                await self.run(f"bring-up calibration {corner} {mhz(fin)}", body)

        async def band_failure(case):
            corner, fin, end_band = OUT_OF_RANGE[0]
            _, outcome = await self.bringup_run(self.fits[corner], fin)
            case.figures.update(error=outcome["error"], polls=outcome["polls"], band=outcome["band"])
            await self.check_left_disabled(case, outcome, "band_fail", "band_fail")
            case.check(f"reports end band {end_band}", outcome["band"] == end_band, f"band {outcome['band']}")
        await self.run(f"bring-up band failure, ff {mhz(OUT_OF_RANGE[0][1])}", band_failure)

        async def trim_failure(case):
            fin = 650e6
            _, outcome = await self.bringup_run(self.fits["tt"], fin, lane0_error_deg=TRIM_FAIL_ERROR_DEG)
            case.figures.update(error=outcome["error"], polls=outcome["polls"], t0=outcome["t0"], t1=outcome["t1"])
            await self.check_left_disabled(case, outcome, "trim_fail", "trim_fail")
            case.check("t0 and t1 at +7", outcome["t0"] == 7 and outcome["t1"] == 7,
                       f"t0 {outcome['t0']}, t1 {outcome['t1']}")
        await self.run(f"bring-up trim failure, tt 650 MHz, lane 0 error {TRIM_FAIL_ERROR_DEG:+.1f} deg", trim_failure)

        async def clock_stop(case):
            plant = self.plant

            async def stop_in_trim():
                if await plant.wait_event("band_done", 20.0) is not None:
                    await plant.wait_us(CLOCK_STOP_AFTER_BAND_US)
                    plant.stop_loop()
                    plant.stop_clk8()

            stopper = cocotb.start_soon(stop_in_trim())
            _, outcome = await self.bringup_run(self.fits["tt"], 650e6)
            stopper.cancel()
            case.figures.update(error=outcome["error"], polls=outcome["polls"])
            case.check("clk8 stopped during the calibration", plant.clk8 is None)
            await self.check_left_disabled(case, outcome, "clk_missing", "clk_missing")
            status = await plant.status()
            case.check("STATUS.lol kept", status["lol"])
            case.check("band_done crossed before the stop", status["band_done"])
        await self.run(f"bring-up with clk8 stopped {CLOCK_STOP_AFTER_BAND_US} us after band_done, tt 650 MHz",
                       clock_stop)

        # a start that clk8 never took stays pending through the power-down and runs at the next enable
        async def clock_absent(case):
            plant = self.plant
            fin = 650e6
            await plant.reset()
            plant.stop_clk8()
            host = self.bringup_host()
            outcome = await bridge(host.calibrate)((), BRINGUP_POLLS, BRINGUP_POLL_CYCLES)
            case.figures.update(error=outcome["error"], polls=outcome["polls"])
            await self.check_left_disabled(case, outcome, "clk_missing", "clk_missing", start_pending=True)
            plant.attach(self.model.Loop(self.fits["tt"], fin), fin)
            await plant.wait_us(1.0)
            case.check("nothing runs while disabled", not (await plant.status())["busy"])
            error = await bridge(host.enable)()
            case.check("enable returns ok", error == "ok", error)
            outcome = await bridge(host.wait_lock)(BRINGUP_POLLS, BRINGUP_POLL_CYCLES)
            case.figures.update(relock=outcome["error"], relock_polls=outcome["polls"])
            case.check("the pending start runs at the enable and locks", outcome["error"] == "ok", outcome["error"])
        await self.run("bring-up with clk8 absent, then an enable with clk8 at tt 650 MHz", clock_absent)

        async def time_out(case):
            plant = self.plant
            _, outcome = await self.bringup_run(self.fits["tt"], 500e6, polls=BRINGUP_SHORT_POLLS)
            case.figures.update(error=outcome["error"], polls=outcome["polls"])
            await self.check_left_disabled(case, outcome, "timeout")
            case.check(f"gave up after exactly {BRINGUP_SHORT_POLLS} polls", outcome["polls"] == BRINGUP_SHORT_POLLS,
                       f"{outcome['polls']} polls")
            case.check("no lock before the time-out", plant.lock_time_us is None)
            status = await plant.status()
            case.check("no failure flag", not any(status[name] for name in
                                                  ("band_fail", "trim_fail", "clk_missing", "lol")))
        await self.run(f"bring-up with {BRINGUP_SHORT_POLLS} polls, tt 500 MHz", time_out)


@cocotb.test()
async def logic_bench(dut):
    job = logic_plant.job()
    model = logic_plant.model(job["model"])
    fits = {corner: model.load_fit(path) for corner, path in job["fits"].items()}
    bench = Bench(dut, model, fits, bringup.Library(job["bringup"]))
    for part in (bench.cold_starts, bench.starting_bands, bench.out_of_range, bench.trim_ends,
                 bench.sensor_offsets, bench.guard_step, bench.loss_of_lock, bench.loss_counts,
                 bench.clock_missing, bench.pclk_range, bench.torn_reads, bench.registers, bench.forced,
                 bench.bringup):
        await part()
        logic_plant.write_result({"cases": [case.as_dict() for case in bench.cases], "complete": False})
    logic_plant.write_result({"cases": [case.as_dict() for case in bench.cases], "complete": True})
