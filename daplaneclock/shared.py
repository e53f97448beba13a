"""A transient that runs until its bench says it has settled, through ngspice's shared library

The bench loads a deck whose .tran reaches the longest time it will allow,
runs it to a first check time, reads the vectors it needs, and resumes to
the next check time until it has what it needs.
"""

import ctypes
import ctypes.util
from pathlib import Path

import numpy as np

from .ngspice import ERROR_PATTERNS, SimulationError, with_operating_point

LIBRARY_PLACES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short), ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    found = ctypes.util.find_library("ngspice")
    for place in ((found,) if found else ()) + LIBRARY_PLACES:
        try:
            return ctypes.CDLL(place)
        except OSError:
            continue
    raise SimulationError("ngspice's shared library (libngspice) was not found")


class Transient:
    """One deck in ngspice's shared library, run in stretches. One per process."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log_path = self.folder / f"{name}.log"
        self.lines = []
        self.exited = None
        # keep the callbacks referenced for as long as the library may call them
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(lambda *_: 0),
                           CONTROLLED_EXIT(self._exit), THREAD_RUNNING(lambda *_: 0))
        self.library = _library()
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, self._callbacks[3], None)
        self.command("set num_threads=1")
        self._source(deck)

    def load(self, deck):
        """Drop the circuit and its vectors, and load another deck in their place."""
        self.command("destroy all")
        self.command("remcirc")
        self._source(deck)

    def _source(self, deck):
        deck_path = self.log_path.with_suffix(".sp")
        deck = with_operating_point(deck, self.folder, self.log_path.stem)
        deck_path.write_text(deck)
        self._started = False
        self.command(f"source {deck_path.resolve()}")

    def _print(self, text, _number, _data):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _number, _data):
        self.exited = status
        return 0

    def command(self, text):
        code = self.library.ngSpice_Command(text.encode())
        self.log_path.write_text("\n".join(self.lines) + "\n")
        if code != 0 or self.exited is not None:
            raise SimulationError(f"ngspice refused '{text}' (code {code}); see {self.log_path}")
        bad = ERROR_PATTERNS.search("\n".join(self.lines))
        if bad:
            raise SimulationError(f"'{bad.group(0).strip()}' after '{text}'; see {self.log_path}")

    def run_to(self, time):
        """Run, or resume, until the simulation time passes time."""
        # Clear the last stop only once the run has started. Before it, 'delete all' would
        # also drop the deck's .save list, and the run would keep every node.
        if self._started:
            self.command("delete all")
        self.command(f"stop when time > {time:g}")
        self.command("resume" if self._started else "run")
        self._started = True

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"no vector {name} in the shared transient; see {self.log_path}")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def table(self, names):
        columns = {name: self.vector(name) for name in names}
        lengths = {values.size for values in columns.values()}
        if len(lengths) != 1:
            raise SimulationError(f"vectors of unequal length in {self.log_path}")
        return columns
