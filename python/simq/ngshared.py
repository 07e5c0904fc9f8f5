"""One ngspice run held open through libngspice, so that a bench can stop, alter and resume it."""

import _ctypes
import ctypes
import os
import re
from pathlib import Path

import numpy as np

from simq import spice

LIBRARY = os.environ.get("SIMQ_NGSPICE_LIBRARY", "libngspice.so")

_ERRORS = ("error", "fatal", "singular matrix", "timestep too small", "could not find",
           "unknown subckt", "cannot recover", "no such", "not found", "unknown parameter",
           "measure failed")
_HALTED = ("simulation interrupted", "pause requested", "condition met")


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """A deck sourced into its own copy of libngspice, run in the folder given.

    Every line that ngspice prints goes to the session's log, and a line that reads as an
    error fails the command that caused it. The library is opened afresh for each session
    and closed with it, because ngspice keeps global state that a failed deck can leave
    unusable.
    """

    def __init__(self, folder, library=LIBRARY, allow=()):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.allow = tuple(word.lower() for word in allow)
        self.log = []
        self._log_file = open(self.folder / "ngspice.log", "w")
        self._mark = 0
        self._exited = None
        self._started = False
        self._home = os.getcwd()
        if not (self.folder / ".spiceinit").exists():
            spice.write_spiceinit(self.folder)

        # ngspice reads .spiceinit from the working folder while it initialises
        os.chdir(self.folder)
        try:
            self._lib = ctypes.CDLL(library, mode=ctypes.RTLD_LOCAL)
        except OSError as exc:
            os.chdir(self._home)
            self._log_file.close()
            raise NgspiceError(f"cannot load {library}: {exc}") from exc
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._callbacks = (_SendChar(self._print), _SendStat(self._status),
                           _ControlledExit(self._exit), _BackgroundRunning(self._background))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, self._callbacks[3], None)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.append(line)
        self._log_file.write(line + "\n")
        self._log_file.flush()
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self._exited = status
        return 0

    def _background(self, running, ident, user):
        return 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self._lib is None:
            return
        handle = self._lib._handle
        self._lib = None
        try:
            _ctypes.dlclose(handle)
        finally:
            self._log_file.close()
            os.chdir(self._home)

    def _check(self, text, status):
        fresh = self.log[self._mark:]
        self._mark = len(self.log)
        for line in fresh:
            body = re.sub(r"^(stdout|stderr)\s?", "", line)
            low = body.lower()
            if spice._FIGURE.match(body) or any(word in low for word in _HALTED):
                continue
            if any(word in low for word in _ERRORS) and not any(word in low for word in self.allow):
                raise NgspiceError(f"{text!r}: {body.strip()} (log in {self.folder}/ngspice.log)")
        if self._exited is not None:
            raise NgspiceError(f"{text!r}: ngspice asked to exit with status {self._exited}")
        if status != 0:
            raise NgspiceError(f"{text!r}: ngspice returned {status}")
        return fresh

    def command(self, text):
        """Run one command and return what it printed."""
        if self._lib is None:
            raise NgspiceError(f"{text!r}: the session is closed")
        if self._exited is not None:
            raise NgspiceError(f"{text!r}: ngspice has already exited")
        status = self._lib.ngSpice_Command(text.encode())
        return self._check(text, status)

    def source(self, deck):
        deck = Path(self._home, deck).resolve()
        if not deck.is_file():
            raise NgspiceError(f"{deck}: deck missing")
        printed = self.command(f"source {deck}")
        if not any("circuit:" in line.lower() for line in printed):
            raise NgspiceError(f"{deck}: ngspice read no circuit")

    def save(self, names):
        self.command("save " + " ".join(names))

    def run_until(self, stop, condition=None):
        """Start the deck's transient, or resume it, and halt once time passes stop.

        condition, such as "v(out) > 0.9", halts it earlier. The transient must still run
        when it halts, so the deck's own stop time has to lie beyond every stop asked for.
        """
        self.command("delete all")
        self.command(f"stop when time > {stop:.9g}")
        if condition:
            self.command(f"stop when {condition}")
        self.command("resume" if self._started else "run")
        self._started = True
        reached = self.time()
        if condition is None and reached < stop:
            raise NgspiceError(f"transient ended at {reached:.6g} s before {stop:.6g} s")
        return reached

    def time(self):
        values = self.vector("time")
        return float(values[-1])

    def vector(self, name):
        """A copy of a vector of the current plot."""
        if self._lib is None:
            raise NgspiceError(f"{name}: the session is closed")
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        self._mark = len(self.log)
        if not pointer:
            raise NgspiceError(f"vector {name} is not in the current plot")
        info = pointer.contents
        if info.length < 1 or not info.real:
            raise NgspiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(info.real, (info.length,)).copy()

    def alter(self, device, value, parameter=None):
        """Set a device's value (a source's dc level by default) for the rest of the run."""
        target = f"{parameter}={value:.9g}" if parameter else f"dc={value:.9g}"
        self.command(f"alter {device} {target}")

    def alter_param(self, name, value):
        """Set a deck parameter; ngspice rebuilds the circuit, so use it only before the run."""
        if self._started:
            raise NgspiceError(f"alterparam {name} would reset the running transient")
        self.command(f"alterparam {name}={value:.9g}")
        self.command("reset")
