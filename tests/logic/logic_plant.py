"""cocotb plant around simq_logic: APB host, clocks and the sampled loop on clk8."""

import importlib
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange

PCLK_PS = 20000

ADDRESS = {"ID": 0x00, "CTRL": 0x04, "BAND": 0x08, "TRIM": 0x0C, "STATUS": 0x10,
           "TIMING": 0x14, "LOCK": 0x18}
CTRL = {"enable": 1 << 0, "start": 1 << 1, "auto_restart": 1 << 2, "force_band": 1 << 3,
        "force_trim": 1 << 4, "irq_en": 1 << 5}
STATUS = {"busy": 0, "band_done": 1, "trim_done": 2, "locked": 3, "lol": 4, "band_fail": 5,
          "trim_fail": 6, "clk_missing": 7}
STICKY = ("band_done", "trim_done", "lol", "band_fail", "trim_fail", "clk_missing")
ANALOG_OUTPUTS = ("band", "trim", "swap", "preset", "dcc_en", "sel", "pd")


def job():
    with open(os.environ["SIMQ_LOGIC_JOB"]) as handle:
        return json.load(handle)


def write_result(data):
    path = os.path.join(os.path.dirname(os.environ["SIMQ_LOGIC_JOB"]), "result.json")
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def model(name):
    return importlib.import_module(name)


def signed(code):
    return code - 16 if code >= 8 else code


def unsigned(code):
    return code & 0xF


def now_us():
    return cocotb.simtime.get_sim_time("ps") * 1e-6


def status_bits(word):
    return {name: bool((word >> bit) & 1) for name, bit in STATUS.items()}


class Plant:
    def __init__(self, dut):
        self.dut = dut
        self.clk8 = None
        self.loop = None
        self.loop_task = None
        self.loop_error = None
        self.lock_time_us = None
        self.lock_vctrl = None
        self.cycles = 0
        self.hold_while_preset = False
        self.acquire_bands = []
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        dut.PADDR.value = 0
        dut.PWDATA.value = 0
        dut.dec.value = 0
        dut.clk8.value = 0
        dut.PRESETn.value = 0
        self.pclk = None
        self.pclk_ps = None
        self.set_pclk(PCLK_PS)
        cocotb.start_soon(self._watch_lock())
        cocotb.start_soon(self._watch_acquire())
        cocotb.start_soon(self._watch_guard())

    def set_pclk(self, period_ps):
        if self.pclk is not None:
            self.pclk.stop()
        self.pclk_ps = 2 * round(period_ps / 2)
        self.pclk = Clock(self.dut.pclk, self.pclk_ps, unit="ps")
        self.pclk.start()

    # bus, driven a quarter period after each rising edge of pclk

    async def _drive_edge(self):
        await RisingEdge(self.dut.pclk)
        await Timer(self.pclk_ps // 4, "ps")

    async def _transfer(self, address, data=None):
        dut = self.dut
        await self._drive_edge()
        dut.PSEL.value = 1
        dut.PENABLE.value = 0
        dut.PWRITE.value = int(data is not None)
        dut.PADDR.value = address
        dut.PWDATA.value = 0 if data is None else data
        await self._drive_edge()
        dut.PENABLE.value = 1
        await FallingEdge(dut.pclk)
        value = int(dut.PRDATA.value)
        error = bool(int(dut.PSLVERR.value))
        await self._drive_edge()
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        return value, error

    async def write(self, name_or_address, data):
        address = ADDRESS.get(name_or_address, name_or_address)
        _, error = await self._transfer(address, data)
        return error

    async def read(self, name_or_address):
        address = ADDRESS.get(name_or_address, name_or_address)
        value, _ = await self._transfer(address)
        return value

    async def read_error(self, name_or_address):
        address = ADDRESS.get(name_or_address, name_or_address)
        return await self._transfer(address)

    async def status(self):
        return status_bits(await self.read("STATUS"))

    async def clear_status(self):
        await self.write("STATUS", 0xFF)

    async def wait_pclk(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.pclk)

    async def wait_us(self, microseconds):
        await Timer(round(microseconds * 1e6), "ps")

    async def read_every_cycle(self, name, until, timeout_us):
        """Back-to-back reads of one register, PRDATA taken in every pclk cycle.

        Reading stops once until() is true or after timeout_us. Returns (time in us, word) pairs.
        """
        dut = self.dut
        words = []
        begin = now_us()
        await self._drive_edge()
        dut.PSEL.value = 1
        dut.PWRITE.value = 0
        dut.PADDR.value = ADDRESS[name]
        dut.PENABLE.value = 0
        while not until() and now_us() - begin < timeout_us:
            await FallingEdge(dut.pclk)
            words.append((now_us(), int(dut.PRDATA.value)))
            await self._drive_edge()
            dut.PENABLE.value = 1 - int(dut.PENABLE.value)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        return words

    async def wait_event(self, name, timeout_us):
        """Time (us) of the sequencer's next pulse on name, or None after timeout_us."""
        pulse = getattr(self.dut.ctrl, name)
        timeout = Timer(round(timeout_us * 1e6), "ps")
        fired = await First(RisingEdge(pulse), timeout)
        return None if fired is timeout else now_us()

    # reset and clocks

    async def reset(self):
        self.stop_loop()
        self.dut.PRESETn.value = 0
        await self.wait_pclk(4)
        self.dut.PRESETn.value = 1
        await self.wait_pclk(2)

    def start_clk8(self, fin):
        self.stop_clk8()
        self.clk8 = Clock(self.dut.clk8, 2 * round(4e12 / fin), unit="ps")
        self.clk8.start(start_high=False)

    def stop_clk8(self):
        if self.clk8 is not None:
            self.clk8.stop()
            self.clk8 = None
            self.dut.clk8.value = 0

    # loop

    def attach(self, loop, fin):
        self.stop_loop()
        self.loop = loop
        self.loop_error = None
        self.start_clk8(fin)
        self.loop_task = cocotb.start_soon(self._run_loop())

    def swap_loop(self, loop, fin):
        # a new rate or state without a reset of the logic
        self.stop_loop()
        self.loop = loop
        self.start_clk8(fin)
        self.loop_task = cocotb.start_soon(self._run_loop())

    def stop_loop(self):
        if self.loop_task is not None:
            self.loop_task.cancel()
            self.loop_task = None

    def outputs(self):
        dut = self.dut
        values = {name: int(getattr(dut, name).value) for name in ANALOG_OUTPUTS}
        values["trim"] = signed(values["trim"])
        return values

    async def _run_loop(self):
        dut = self.dut
        try:
            while True:
                await FallingEdge(dut.clk8)
                outputs = self.outputs()
                # a trim search starts the model from a settled core at its forced band, so the
                # model is held while the logic still presets vctrl (at the reset band at first)
                if self.hold_while_preset and outputs["preset"]:
                    continue
                # the latch reading does not depend on i's duty, so a trim search may run on a fit
                # without the dcc table, with vdcc held where it started
                if self.hold_while_preset and "dcc" not in self.loop.fit:
                    outputs["dcc_en"] = 0
                decision = self.loop.clk8_cycle(**outputs)
                if decision not in (0, 1):
                    raise ValueError(f"loop decision {decision!r} is not 0 or 1")
                self.cycles += 1
                # the comparator decides on the rising edge, so the logic sees it one cycle later
                await RisingEdge(dut.clk8)
                await Timer(1, "ns")
                dut.dec.value = decision
        except Exception as error:  # noqa: BLE001
            self.loop_error = error
            raise

    async def _watch_lock(self):
        while True:
            await RisingEdge(self.dut.locked)
            if self.lock_time_us is None:
                self.lock_time_us = now_us()
                self.lock_vctrl = None if self.loop is None else float(self.loop.vctrl)

    async def _watch_acquire(self):
        while True:
            await FallingEdge(self.dut.preset)
            if self.dut.band.value.is_resolvable:
                self.acquire_bands.append(int(self.dut.band.value))

    async def _watch_guard(self):
        # the guard step moves the band with preset already released
        while True:
            await ValueChange(self.dut.band)
            if str(self.dut.preset.value) == "0" and self.dut.band.value.is_resolvable:
                self.acquire_bands.append(int(self.dut.band.value))

    def check_loop(self):
        if self.loop_error is not None:
            raise RuntimeError(f"loop model failed: {self.loop_error!r}")

    # bring-up

    async def configure(self, *, settle_cycles=None, decisions=None, duty_wait=None,
                        lock_count=None, loss_count=None, band=None, trim=None):
        timing = await self.read("TIMING")
        if settle_cycles is not None:
            timing = (timing & ~0xFF) | settle_cycles
        if decisions is not None:
            timing = (timing & ~0xF00) | (decisions << 8)
        if duty_wait is not None:
            timing = (timing & ~0xFF0000) | (duty_wait << 16)
        await self.write("TIMING", timing)
        lock = await self.read("LOCK")
        if lock_count is not None:
            lock = (lock & ~0xFF) | lock_count
        if loss_count is not None:
            lock = (lock & ~0xFF00) | (loss_count << 8)
        await self.write("LOCK", lock)
        if band is not None:
            await self.write("BAND", band)
        if trim is not None:
            await self.write("TRIM", unsigned(trim))

    async def start(self, *flags):
        word = CTRL["enable"] | CTRL["start"]
        for flag in flags:
            word |= CTRL[flag]
        self.lock_time_us = None
        self.lock_vctrl = None
        await self.write("CTRL", word)
        return now_us()

    async def wait_done(self, start_us, timeout_us, *, until="locked"):
        """Poll until locked (or trim_done), a stop of the sequence, or the time-out."""
        while now_us() - start_us < timeout_us:
            await self.wait_pclk(10)
            self.check_loop()
            flags = await self.status()
            if until == "locked" and flags["locked"]:
                return flags
            if until == "trim_done" and flags["trim_done"]:
                return flags
            control = await self.read("CTRL")
            if not flags["busy"] and not (control & CTRL["start"]) and now_us() - start_us > 1.0:
                return flags
        return await self.status()

    async def results(self, start_us, flags):
        band_word = await self.read("BAND")
        trim_word = await self.read("TRIM")
        locked = self.lock_time_us is not None and flags["locked"]
        loop = self.loop
        return {
            "lock_us": (self.lock_time_us - start_us) if locked else None,
            "band": (band_word >> 8) & 0x7,
            "trim": signed((trim_word >> 8) & 0xF),
            "t0": signed((trim_word >> 16) & 0xF),
            "t1": signed((trim_word >> 24) & 0xF),
            "locked": bool(flags["locked"]),
            "trim_done": bool(flags["trim_done"]),
            "band_fail": bool(flags["band_fail"]),
            "trim_fail": bool(flags["trim_fail"]),
            "lol": bool(flags["lol"]),
            "clk_missing": bool(flags["clk_missing"]),
            "landing_vctrl": self.lock_vctrl if locked else float(loop.vctrl),
            "vctrl": float(loop.vctrl),
            "vdcc": float(loop.vdcc),
            "phase_deg": float(loop.phase_deg),
            "cycles": self.cycles,
            "acquire_bands": list(self.acquire_bands),
        }

    async def cold_start(self, loop_class, fit, fin, loop_options, *, timeout_us=20.0,
                         flags=(), until="locked", hold_while_preset=False, **settings):
        await self.reset()
        self.cycles = 0
        self.hold_while_preset = hold_while_preset
        self.acquire_bands = []
        self.attach(loop_class(fit, fin, **loop_options), fin)
        await self.configure(**settings)
        start_us = await self.start(*flags)
        status = await self.wait_done(start_us, timeout_us, until=until)
        return await self.results(start_us, status)
