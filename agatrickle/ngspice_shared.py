import ctypes
import math
import os
import re

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

# LINES THAT VOID A RUN
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.I)

# A failed operating point is silently replaced by a transient one, which can leave latches
# metastable, so benches that start from the operating point look for its note.
FALLBACK = re.compile(r"transient op", re.I)


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def errors(lines):
    """The lines that make a simulation's results worthless."""
    return [line.strip() for line in lines if ERROR.search(line)]


def fell_back(lines):
    """True when ngspice replaced a failed operating point by a transient one."""
    return any(FALLBACK.search(line) for line in lines)


class Ngspice:
    """The library keeps global state, so a process holds exactly one of these."""

    def __init__(self, library=LIBRARY, log=None):
        self.lines = []
        self.exited = None
        self.log = log
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit),
                           SEND_DATA(lambda *_: 0), SEND_INIT_DATA(lambda *_: 0), BACKGROUND_RUNNING(lambda *_: 0))
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(*self._callbacks, None)
        self._start_up()

    def _start_up(self):
        # The shared library skips the user start-up file, which is where the sign-off tool
        # loads the OSDI models and sets one thread, so its lines are run here by hand.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = os.path.join(folder, ".spiceinit") if folder else None
        if not path or not os.path.exists(path):
            raise SimulationError("no ngspice start-up file: SPICE_USERINIT_DIR must name the folder of .spiceinit")
        with open(path) as startup:
            for line in startup:
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command and return what it printed. An error in its output raises SimulationError."""
        self.lines = []
        status = self.library.ngSpice_Command(text.encode())
        found = errors(self.lines)
        if status != 0 or found or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text}': " + "; ".join(found[:3] or [f"status {status}, exit {self.exited}"]))
        return list(self.lines)

    def vector(self, name):
        """The real values of a vector of the current plot, as a list."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length < 1:
            raise SimulationError(f"ngspice has no vector {name}")
        info = pointer.contents
        values = info.real[:info.length]
        if not all(map(math.isfinite, values)):
            raise SimulationError(f"vector {name} holds values that are not finite")
        return values
