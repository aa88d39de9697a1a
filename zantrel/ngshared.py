# ==============================================================================
# ngshared.py  One ngspice session driven from Python
# ==============================================================================
"""The tester procedures need one ngspice session for a whole trim and sweep,
so that the mismatch sample drawn at load time stays the same throughout.
This wraps the shared library's few calls that they use.
"""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")


class SessionError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR = re.compile(r"^(stderr )?(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|Undefined parameter|Unable to open")


class Session:
    """ngspice as a library. Every command's printed lines are kept in log."""

    def __init__(self, log_path=None):
        self.lib = ctypes.CDLL(LIBRARY)
        self.log = []
        self.log_path = Path(log_path) if log_path else None
        self.exited = None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _DATA(lambda *_: 0), _INIT(lambda *_: 0), _RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init(*self._callbacks[:5], self._callbacks[5], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._start_up()

    def _start_up(self):
        """The library skips .spiceinit, so its lines (osdi models, one thread) are sent as commands."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise SessionError("SPICE_USERINIT_DIR holds no .spiceinit, so the kit's device models cannot be loaded")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.log.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def flush(self):
        if self.log_path:
            self.log_path.write_text("\n".join(self.log) + "\n")

    def command(self, text):
        start = len(self.log)
        self.lib.ngSpice_Command(text.encode())
        new = self.log[start:]
        errors = [line for line in new if ERROR.search(line.replace("stdout ", ""))]
        if errors or self.exited is not None:
            self.flush()
            raise SessionError(f"ngspice failed on '{text}': {errors[:3] or ['exit ' + str(self.exited)]}")
        return new

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SessionError(f"ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def value(self, name):
        """Last point of a vector, without copying the rest of a long transient."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SessionError(f"ngspice has no vector {name}")
        return info.contents.real[info.contents.length - 1]
