# ---------------------------------------------------------------------------
# session.py: one shared-library ngspice session for command benches
# ---------------------------------------------------------------------------
"""Holds one ngspice circuit in memory, so a bench can run analyses, change
sources and temperature, and keep one mismatch draw throughout."""

import ctypes
import os
import re
from pathlib import Path

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|singular matrix|"
                   r"Too (few|many) parameters for subcircuit|could not find a valid modelname", re.I)


class SimulationError(RuntimeError):
    """ngspice reported an error, so no figure of this session can be trusted."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice as a library. Every line it prints is echoed to log, and any error line raises."""

    def __init__(self, log=print, library="libngspice.so.0"):
        self.log = log
        self.lines = []
        self.exited = None
        self._lib = ctypes.CDLL(library)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._start_up_file()

    def _start_up_file(self):
        """The shared library reads no .spiceinit from SPICE_USERINIT_DIR, so its commands are run here."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = Path(folder, ".spiceinit") if folder else None
        if path is None or not path.is_file():
            return
        for line in path.read_text().split("\n"):
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _check(self, start, what):
        bad = [line for line in self.lines[start:] if ERROR.search(line)]
        if bad or self.exited:
            raise SimulationError(f"ngspice failed at {what}: {bad[0] if bad else f'exit {self.exited}'}")

    def load(self, text):
        lines = [line for line in text.split("\n") if line.strip()]
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self._lib.ngSpice_Circ(array):
            raise SimulationError("ngspice could not load the circuit")
        self._check(start, "loading the circuit")

    def command(self, text):
        start = len(self.lines)
        if self._lib.ngSpice_Command(text.encode()):
            raise SimulationError(f"ngspice refused the command {text!r}")
        self._check(start, text)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        return [info.contents.realdata[index] for index in range(info.contents.length)]

    def last(self, name):
        return self.vector(name)[-1]
