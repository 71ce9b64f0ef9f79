"""One ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Messages that mean the last command did not do what it was asked, even
# though ngspice carries on. A failed transient, a missing node and a bad
# alter all end up here.
_FAILURE_MARKS = (
    "error",
    "timestep too small",
    "singular matrix",
    "no such vector",
    "unknown parameter",
    "could not find",
    "no convergence",
    "simulation(s) aborted",
)


class Session:
    """Loads libngspice once, sources one deck and runs commands on it."""

    def __init__(self, log_path=None, library=None):
        name = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice was not found")
        self._lib = ctypes.CDLL(name)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._log = open(log_path, "w") if log_path else None
        self._lines = []
        self.exited = False

        # keep the callbacks referenced, ngspice holds raw pointers to them
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STAT(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(self._on_exit),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        send_char, send_stat, controlled_exit, bg_running = self._callbacks
        status = self._lib.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, bg_running, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self._lines.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text, check=True):
        """Runs one command and returns what it printed."""
        if self.exited:
            raise SimulationError("ngspice has exited")
        self._lines = []
        if self._log:
            self._log.write(f"> {text}\n")
        status = self._lib.ngSpice_Command(text.encode())
        output = list(self._lines)
        if check:
            failed = [line for line in output if any(mark in line.lower() for mark in _FAILURE_MARKS)]
            if status != 0 or failed or self.exited:
                detail = "; ".join(failed) or f"status {status}"
                raise SimulationError(f"'{text}' failed: {detail}")
        return output

    def vector(self, name):
        """A real vector of the current plot, copied out."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        if length <= 0 or not info.contents.real:
            raise SimulationError(f"vector {name} is empty or not real")
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def close(self):
        if self._log:
            self._log.close()
            self._log = None
