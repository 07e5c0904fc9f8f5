"""ctypes binding of the C bring-up code in sw/, built by the Makefile's sw target."""

import ctypes
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ROOT / "sw" / "simq.h"
LIBRARY = "libsimq.so"

_DEFINE = re.compile(r"^#define\s+(SIMQ_\w+)(?:\s+(.*))?$")
_LITERAL = re.compile(r"\b(0[xX][0-9A-Fa-f]+|\d+)[uU]?\b")
_EXPRESSION = re.compile(r"^[0-9A-Fa-fxX()<>|&~+\- ]+$")


class BringupError(RuntimeError):
    pass


def header_constants(path=HEADER):
    """Every valued SIMQ_ macro of the header as an integer."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BringupError(f"{path}: {error.strerror}") from error
    constants = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _DEFINE.match(line.strip())
        if not match or match.group(2) is None:
            continue
        name, expression = match.group(1), match.group(2)
        for known in sorted(constants, key=len, reverse=True):
            expression = re.sub(rf"\b{known}\b", str(constants[known]), expression)
        expression = _LITERAL.sub(lambda literal: str(int(literal.group(1), 0)), expression)
        if not _EXPRESSION.match(expression):
            raise BringupError(f"{path}:{number}: can't evaluate {name} ({match.group(2)})")
        try:
            constants[name] = int(eval(expression, {"__builtins__": {}}))
        except (SyntaxError, TypeError, ValueError) as error:
            raise BringupError(f"{path}:{number}: can't evaluate {name} ({match.group(2)})") from error
    if "SIMQ_ID_VALUE" not in constants:
        raise BringupError(f"{path}: no SIMQ_ID_VALUE, not the bring-up header")
    return constants


def build(folder):
    """Compile the bring-up code from source into folder and return the library's path."""
    make = shutil.which("make")
    if make is None:
        raise BringupError("make is not installed")
    folder = Path(folder).resolve()
    run = subprocess.run([make, "-s", "-C", str(ROOT), "sw", f"SW_BUILD={folder}"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BringupError(f"the bring-up code did not build:\n{run.stdout}{run.stderr}")
    path = folder / LIBRARY
    if not path.is_file():
        raise BringupError(f"make sw wrote no {path}")
    return path


class Result(ctypes.Structure):
    _fields_ = [("status", ctypes.c_uint32), ("polls", ctypes.c_uint32), ("band", ctypes.c_uint32),
                ("trim", ctypes.c_int32), ("t0", ctypes.c_int32), ("t1", ctypes.c_int32)]


READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class HostCallbacks(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class Library:
    def __init__(self, path, header=HEADER):
        try:
            self.lib = ctypes.CDLL(str(path))
        except OSError as error:
            raise BringupError(f"can't load the bring-up library {path}: {error}") from error
        self.constants = header_constants(header)
        host = ctypes.POINTER(HostCallbacks)
        result = ctypes.POINTER(Result)
        u32 = ctypes.c_uint32
        prototypes = {
            "simq_check_id": [host],
            "simq_enable": [host],
            "simq_power_down": [host],
            "simq_start": [host, u32],
            "simq_wait_lock": [host, u32, u32, result],
            "simq_read_codes": [host, result],
            "simq_calibrate": [host, u32, u32, u32, result],
        }
        for name, arguments in prototypes.items():
            try:
                function = getattr(self.lib, name)
            except AttributeError as error:
                raise BringupError(f"{path} lacks {name}") from error
            function.argtypes = arguments
            function.restype = ctypes.c_int
        self.lib.simq_error_name.argtypes = [ctypes.c_int]
        self.lib.simq_error_name.restype = ctypes.c_char_p
        self.errors = {}
        for code in range(-32, 1):
            name = self.lib.simq_error_name(code).decode()
            if name != "unknown":
                self.errors[code] = name

    def error_name(self, code):
        if code not in self.errors:
            raise BringupError(f"the bring-up code returned {code}, which it does not name")
        return self.errors[code]

    def options(self, names):
        word = 0
        for name in names:
            key = f"SIMQ_CTRL_{name.upper()}"
            if key not in self.constants:
                raise BringupError(f"no CTRL bit {name}")
            word |= self.constants[key]
        return word


class Host:
    """Register access for the C code: read(address) -> (word, bus_error), write(address, word) -> bus_error,
    wait(pclk_cycles).

    An exception in a callback answers the C code with a bus error and is raised again once the
    call returns, so a crash never reads as a bring-up result.
    """

    def __init__(self, library, read, write, wait):
        self.library = library
        self.read = read
        self.write = write
        self.wait = wait
        self.failure = None
        self._callbacks = HostCallbacks(READ(self._read), WRITE(self._write), WAIT(self._wait), None)

    def _read(self, _context, address, word):
        try:
            value, error = self.read(address)
            word[0] = int(value) & 0xFFFFFFFF
            return 1 if error else 0
        except BaseException as exception:  # noqa: BLE001
            self.failure = self.failure or exception
            return 1

    def _write(self, _context, address, value):
        try:
            return 1 if self.write(address, value) else 0
        except BaseException as exception:  # noqa: BLE001
            self.failure = self.failure or exception
            return 1

    def _wait(self, _context, cycles):
        try:
            self.wait(cycles)
        except BaseException as exception:  # noqa: BLE001
            self.failure = self.failure or exception

    def _call(self, name, *arguments, result=None):
        self.failure = None
        pointer = [ctypes.byref(result)] if result is not None else []
        code = getattr(self.library.lib, name)(ctypes.byref(self._callbacks), *arguments, *pointer)
        if self.failure is not None:
            raise BringupError(f"{name}: a register callback failed: {self.failure!r}") from self.failure
        return self.library.error_name(code)

    @staticmethod
    def _outcome(error, result):
        return {"error": error, "status": result.status, "polls": result.polls, "band": result.band,
                "trim": result.trim, "t0": result.t0, "t1": result.t1}

    def check_id(self):
        return self._call("simq_check_id")

    def enable(self):
        return self._call("simq_enable")

    def power_down(self):
        return self._call("simq_power_down")

    def start(self, options=()):
        return self._call("simq_start", self.library.options(options))

    def read_codes(self):
        result = Result()
        return self._outcome(self._call("simq_read_codes", result=result), result)

    def wait_lock(self, polls, poll_cycles):
        result = Result()
        return self._outcome(self._call("simq_wait_lock", polls, poll_cycles, result=result), result)

    def calibrate(self, options=(), polls=20, poll_cycles=50):
        result = Result()
        error = self._call("simq_calibrate", self.library.options(options), polls, poll_cycles, result=result)
        return self._outcome(error, result)
