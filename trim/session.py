"""One ngspice session through libngspice, kept open for a whole trim run."""

import ctypes
import ctypes.util
import re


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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports trouble on stderr lines and in a few stdout phrases
_TROUBLE = re.compile(r"^stderr (Error|error|Fatal|FATAL)|simulation\(s\) aborted|Timestep too small|"
                      r"no such vector|Unable to open|singular matrix|Too (few|many) parameters|"
                      r"iteration limit reached|Gmin stepping failed|source stepping failed|doAnalyses: ")


class Session:
    """Sends commands to libngspice and reads real vectors back.

    Every command's output is kept in `lines`. A command that prints an
    error, or leaves ngspice wanting to exit, raises SimulationError.
    """

    def __init__(self, library=None, echo=None):
        name = library or ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(name)
        self.lines = []
        self.echo = echo
        self._exited = None
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.echo:
            self.echo(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        failed = self.library.ngSpice_Command(text.encode())
        trouble = [line for line in self.lines[start:] if _TROUBLE.search(line)]
        if failed or trouble or self._exited is not None:
            detail = "; ".join(trouble[:3]) or (f"exit status {self._exited}" if self._exited is not None else "command refused")
            raise SimulationError(f"ngspice failed on '{text}': {detail}")
        return self.lines[start:]

    def vector(self, name):
        """The real values of a vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no real vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SimulationError(f"vector {name} has {len(values)} points, not one")
        return values[0]
