"""ngspice session"""

import ctypes
import ctypes.util
import os
import re

import numpy as np

# Keep each ngspice to one core: libngspice's OpenMP threads otherwise spin against every other run
os.environ.setdefault("OMP_NUM_THREADS", "1")

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|could not find a valid modelname", re.I)


class SimulationError(RuntimeError):
    """ngspice refused the deck or a run failed."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One libngspice instance: load a deck once, then alter sources and rerun."""

    def __init__(self, log=None):
        path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(path)
        self.lines = []
        self.log = log
        self.exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda text, ident, user: 0), _EXIT(self._exit),
                           _DATA(0), _INIT(0), _RUNNING(0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one ngspice command and return what it printed; raise on an error line."""
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        bad = [line for line in printed if ERROR.search(line)]
        if bad or self.exited:
            raise SimulationError(f"{text!r}: {bad[0] if bad else 'ngspice exited'}")
        return printed

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
