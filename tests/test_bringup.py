import re
from pathlib import Path

import pytest

from simq import bringup

ROOT = Path(__file__).resolve().parents[1]
ID, CTRL, BAND, TRIM, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10

BUSY, BAND_DONE, TRIM_DONE, LOCKED, LOL, BAND_FAIL, TRIM_FAIL, CLK_MISSING = (1 << bit for bit in range(8))
SEARCHING = [BUSY, BUSY | BAND_DONE]
LOCKED_WORD = BUSY | BAND_DONE | TRIM_DONE | LOCKED
# found band 6 over forced 5, and trim 3, t0 -8, t1 +7 over forced -1
BAND_WORD = 0x0605
TRIM_WORD = (0x7 << 24) | (0x8 << 16) | (0x3 << 8) | 0xF


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return bringup.Library(bringup.build(tmp_path_factory.mktemp("sw")))


class Registers:
    """SIMQ registers whose STATUS plays one scripted word a read, the last word repeating."""

    def __init__(self, statuses=(), *, ident=0x53494D51, band=BAND_WORD, trim=TRIM_WORD, bus_errors=()):
        self.words = {ID: ident, CTRL: 0, BAND: band, TRIM: trim, STATUS: 0, 0x14: 0x40070C, 0x18: 0x840}
        self.statuses = list(statuses)
        self.status_reads = 0
        self.bus_errors = set(bus_errors)
        self.writes = []
        self.waited = []

    def read(self, address):
        if address in self.bus_errors:
            return 0, True
        if address == STATUS:
            self.status_reads += 1
            return self.statuses[min(self.status_reads, len(self.statuses)) - 1], False
        return self.words[address], False

    def write(self, address, value):
        self.writes.append((address, value))
        if address in self.bus_errors:
            return True
        if address == CTRL:
            self.words[CTRL] = value & ~0x2
        return False

    def wait(self, cycles):
        self.waited.append(cycles)


def host(library, registers):
    return bringup.Host(library, registers.read, registers.write, registers.wait)


def test_a_calibration_that_locks_returns_the_found_codes(library):
    registers = Registers(SEARCHING + [BUSY | BAND_DONE | TRIM_DONE, LOCKED_WORD])
    outcome = host(library, registers).calibrate(polls=10, poll_cycles=50)
    assert outcome == {"error": "ok", "status": LOCKED_WORD, "polls": 4, "band": 6, "trim": 3, "t0": -8, "t1": 7}
    assert registers.writes == [(STATUS, 0xF6), (CTRL, 0x3)]
    assert registers.waited == [50] * 4


def test_start_options_reach_ctrl(library):
    registers = Registers([LOCKED_WORD])
    assert host(library, registers).calibrate(("auto_restart", "irq_en"))["error"] == "ok"
    assert registers.writes[-1] == (CTRL, 0x1 | 0x2 | 0x4 | 0x20)


def test_a_lock_without_this_run_trim_done_is_not_taken(library):
    stale = BUSY | LOCKED
    registers = Registers([stale, stale, BUSY | BAND_DONE, LOCKED_WORD])
    assert host(library, registers).calibrate()["polls"] == 4


@pytest.mark.parametrize("flags, error", [
    (BUSY | BAND_DONE | BAND_FAIL, "band_fail"),
    (BUSY | BAND_DONE | TRIM_DONE | TRIM_FAIL, "trim_fail"),
    (LOCKED_WORD | TRIM_FAIL, "trim_fail"),
    (BUSY | LOL | CLK_MISSING, "clk_missing"),
    (BAND_DONE | BAND_FAIL | LOL | CLK_MISSING, "clk_missing"),
])
def test_each_failure_returns_its_code_and_leaves_the_block_disabled(library, flags, error):
    registers = Registers(SEARCHING + [flags])
    outcome = host(library, registers).calibrate(polls=10)
    assert outcome["error"] == error
    assert outcome["status"] == flags and outcome["polls"] == 3
    assert (outcome["band"], outcome["trim"], outcome["t0"], outcome["t1"]) == (6, 3, -8, 7)
    assert registers.writes[-1] == (CTRL, 0) and registers.words[CTRL] == 0


@pytest.mark.parametrize("first, second, error", [(BAND_FAIL, CLK_MISSING, "band_fail"),
                                                  (CLK_MISSING, BAND_FAIL, "clk_missing")])
def test_the_first_flag_seen_is_reported(library, first, second, error):
    registers = Registers([BUSY, BUSY | first, BUSY | first | second])
    outcome = host(library, registers).calibrate()
    assert (outcome["error"], outcome["polls"]) == (error, 2)


def test_a_lock_later_than_the_polls_times_out_after_exactly_that_count(library):
    registers = Registers([BUSY] * 7 + [LOCKED_WORD])
    outcome = host(library, registers).calibrate(polls=7, poll_cycles=13)
    assert outcome["error"] == "timeout"
    assert outcome["polls"] == 7 and registers.status_reads == 7 and registers.waited == [13] * 7
    assert registers.writes[-1] == (CTRL, 0)
    assert host(library, Registers([BUSY] * 7 + [LOCKED_WORD])).calibrate(polls=8)["error"] == "ok"


@pytest.mark.parametrize("ident", [0x53494D50, 0x514D4953, 0xFFFFFFFF, 0])
def test_a_wrong_id_writes_nothing(library, ident):
    registers = Registers([LOCKED_WORD], ident=ident)
    assert host(library, registers).calibrate()["error"] == "id"
    assert host(library, registers).enable() == "id"
    assert registers.writes == [] and registers.status_reads == 0


@pytest.mark.parametrize("word", [0xFFFFFFFF, LOCKED_WORD | 0x100, LOCKED_WORD | 0x80000000])
def test_a_garbled_status_is_an_error(library, word):
    registers = Registers([BUSY, word])
    outcome = host(library, registers).calibrate()
    assert outcome["error"] == "garbled" and outcome["polls"] == 2
    assert registers.writes[-1] == (CTRL, 0)


@pytest.mark.parametrize("band, trim", [(BAND_WORD | 0x8000, TRIM_WORD), (BAND_WORD, TRIM_WORD | 0xF0000000)])
def test_garbled_codes_after_a_lock_are_an_error(library, band, trim):
    registers = Registers([LOCKED_WORD], band=band, trim=trim)
    assert host(library, registers).calibrate()["error"] == "garbled"
    assert registers.writes[-1] == (CTRL, 0)


def test_a_bus_error_while_polling_disables(library):
    registers = Registers([LOCKED_WORD], bus_errors={STATUS})
    assert host(library, registers).calibrate()["error"] == "bus"
    assert registers.writes[-1] == (CTRL, 0) and registers.words[CTRL] == 0


def test_codes_that_fail_to_read_are_left_at_zero(library):
    registers = Registers([BUSY | BAND_FAIL], bus_errors={BAND})
    device = host(library, registers)
    outcome = device.calibrate()
    assert outcome["error"] == "band_fail"
    assert (outcome["band"], outcome["trim"], outcome["t0"], outcome["t1"]) == (0, 0, 0, 0)
    assert registers.writes[-1] == (CTRL, 0)


def test_a_bus_error_on_the_id_writes_nothing(library):
    registers = Registers([LOCKED_WORD], bus_errors={ID})
    assert host(library, registers).calibrate()["error"] == "bus"
    assert registers.writes == []


@pytest.mark.parametrize("options, polls, poll_cycles", [((), 0, 50), ((), 10, 0), (("force_band",), 10, 50),
                                                         (("force_trim",), 10, 50), (("start",), 10, 50)])
def test_bad_arguments_touch_no_register(library, options, polls, poll_cycles):
    registers = Registers([LOCKED_WORD])
    assert host(library, registers).calibrate(options, polls, poll_cycles)["error"] == "argument"
    assert registers.writes == [] and registers.status_reads == 0 and registers.waited == []


def test_enable_clears_the_sticky_flags_and_power_down_writes_ctrl_alone(library):
    registers = Registers()
    device = host(library, registers)
    assert device.enable() == "ok" and registers.writes == [(STATUS, 0xF6), (CTRL, 0x1)]
    assert device.power_down() == "ok" and registers.writes[2:] == [(CTRL, 0)]


def test_wait_lock_alone_reads_codes_without_starting(library):
    registers = Registers([BUSY, LOCKED_WORD])
    outcome = host(library, registers).wait_lock(5, 20)
    assert (outcome["error"], outcome["polls"], outcome["band"]) == ("ok", 2, 6)
    assert registers.writes == []


def test_a_crash_in_a_callback_is_raised_not_read_as_a_result(library):
    def broken(address):
        raise KeyError(address)

    registers = Registers([LOCKED_WORD])
    device = bringup.Host(library, broken, registers.write, registers.wait)
    with pytest.raises(bringup.BringupError, match="callback failed"):
        device.calibrate()


def test_every_error_code_has_its_own_name(library):
    names = list(library.errors.values())
    assert len(set(names)) == len(names) == 9
    assert library.errors[0] == "ok"
    with pytest.raises(bringup.BringupError):
        library.error_name(-99)


def rtl_fields():
    text = (ROOT / "rtl" / "simq_regs.sv").read_text()
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam logic \[7:0\] ADDR_(\w+) = 8'h([0-9A-Fa-f]+);", text)}
    ident = int(re.search(r"ID_VALUE = 32'h([0-9A-Fa-f_]+);", text).group(1).replace("_", ""), 16)
    slices = {name: (int(high), int(low)) for high, low, name in
              re.findall(r"PRDATA\[(\d+):(\d+)\] = (\w+);", text)}
    bits = {}
    for register in ("CTRL", "STATUS"):
        names = re.search(rf"ADDR_{register}:\s*PRDATA\[\d+:0\] = \{{([^}}]+)\}};", text).group(1)
        for bit, name in enumerate(reversed([part.strip() for part in names.split(",")])):
            bits[name] = bit
    return addresses, ident, slices, bits


def test_header_matches_the_register_block():
    constants = bringup.header_constants()
    addresses, ident, slices, bits = rtl_fields()
    assert len(addresses) == 7
    for name, address in addresses.items():
        assert constants[f"SIMQ_{name}"] == address, name
    assert constants["SIMQ_ID_VALUE"] == ident == 0x53494D51

    fields = {"band_forced": "BAND_FORCED", "band_now": "BAND_FOUND", "trim_forced": "TRIM_FORCED",
              "trim_now": "TRIM_FOUND", "t0": "TRIM_T0", "t1": "TRIM_T1", "settle_cycles": "TIMING_SETTLE",
              "decisions": "TIMING_DECISIONS", "duty_wait": "TIMING_DUTY_WAIT", "lock_count": "LOCK_COUNT",
              "loss_count": "LOCK_LOSS"}
    assert set(slices) == set(fields)
    for signal, field in fields.items():
        high, low = slices[signal]
        assert constants[f"SIMQ_{field}_SHIFT"] == low, field
        assert constants[f"SIMQ_{field}_MASK"] == ((1 << (high - low + 1)) - 1) << low, field

    flags = {"enable": "CTRL_ENABLE", "start_pending": "CTRL_START", "auto_restart": "CTRL_AUTO_RESTART",
             "force_band": "CTRL_FORCE_BAND", "force_trim": "CTRL_FORCE_TRIM", "irq_en": "CTRL_IRQ_EN",
             "busy": "STATUS_BUSY", "band_done": "STATUS_BAND_DONE", "trim_done": "STATUS_TRIM_DONE",
             "locked": "STATUS_LOCKED", "lol": "STATUS_LOL", "band_fail": "STATUS_BAND_FAIL",
             "trim_fail": "STATUS_TRIM_FAIL", "clk_missing_sticky": "STATUS_CLK_MISSING"}
    assert set(bits) == set(flags)
    for signal, flag in flags.items():
        assert constants[f"SIMQ_{flag}"] == 1 << bits[signal], flag
    assert constants["SIMQ_STATUS_STICKY"] == sum(1 << bits[name] for name in
                                                  ("band_done", "trim_done", "lol", "band_fail", "trim_fail",
                                                   "clk_missing_sticky"))


def test_a_garbled_define_fails(tmp_path):
    path = tmp_path / "simq.h"
    path.write_text("#define SIMQ_ID_VALUE 0x53494D51u\n#define SIMQ_CTRL_ENABLE (1u << SIMQ_NOWHERE)\n")
    with pytest.raises(bringup.BringupError, match="SIMQ_CTRL_ENABLE"):
        bringup.header_constants(path)


def test_a_missing_header_or_library_fails(tmp_path):
    with pytest.raises(bringup.BringupError):
        bringup.header_constants(tmp_path / "simq.h")
    with pytest.raises(bringup.BringupError, match="can't load"):
        bringup.Library(tmp_path / "libsimq.so")


def test_a_build_without_make_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bringup.shutil, "which", lambda name: None)
    with pytest.raises(bringup.BringupError, match="make"):
        bringup.build(tmp_path)
