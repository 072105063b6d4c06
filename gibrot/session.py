"""ngspice shared-library session"""

import ctypes
import glob
import os
import re

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
ERROR = re.compile(r"(?i)^(stderr )?(error|fatal)|\berror:|could not find|unknown (model|subckt)|"
                   r"timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
                   r"gmin stepping failed|source stepping failed|iteration limit reached|no convergence")


class SpiceError(RuntimeError):
    """The simulator reported an error, so no figure from this run stands."""


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def osdi_models():
    """The kit's compiled device models, which the shared library does not load by itself."""
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    found = sorted(glob.glob(os.path.join(folder, "*.osdi")))
    if not found:
        raise SpiceError(f"no compiled device models in {folder}")
    return found


class Session:
    """One ngspice instance in this process. Every reported error raises SpiceError."""

    def __init__(self, log_path=None, library=LIBRARY):
        self.lines, self.errors, self.exited = [], [], None
        self.log = open(log_path, "w") if log_path else None
        self.spice = ctypes.CDLL(library)
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _DATA(lambda *_: 0), _INIT(lambda *_: 0), _RUNNING(lambda *_: 0))
        self.spice.ngSpice_Init(*self._callbacks, None)
        self.spice.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.spice.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.spice.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")
        for path in osdi_models():
            self.command(f"osdi '{path}'")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = line[7:] if line.startswith("stdout ") else line
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        if ERROR.search(line) and "warning" not in line.lower():
            self.errors.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command, and raise on any error that it reported."""
        start = len(self.errors)
        self.spice.ngSpice_Command(text.encode())
        if self.exited is not None:
            raise SpiceError(f"ngspice exited with status {self.exited} after: {text}")
        if len(self.errors) > start:
            raise SpiceError(f"ngspice reported '{self.errors[start]}' after: {text}")

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        """A vector of the current plot, as a numpy array (complex for AC)."""
        info = self.spice.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in the current plot")
        info = info.contents
        if info.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.complex:
            data = np.array([(info.complex[k].real, info.complex[k].imag) for k in range(info.length)])
            values = data[:, 0] + 1j * data[:, 1]
        elif info.real:
            values = np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        else:
            raise SpiceError(f"vector {name} holds no data")
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"vector {name} holds a value that is not finite")
        return values

    def close(self):
        if self.log:
            self.log.close()
