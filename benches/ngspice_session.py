import ctypes
import ctypes.util
import os
import re
from pathlib import Path

DEFAULTS = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

ERROR = re.compile(r"(?im)^(?:stderr )?(?:error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|undefined parameter|could not find a valid modelname|"
                   r"too (?:few|many) parameters for subcircuit|unknown subckt|"
                   r"mismatched xspice/co-simulator|d_cosim failed")


class SimulationError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class _Value(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("real", ctypes.c_double), ("imaginary", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _Point(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int), ("values", ctypes.POINTER(ctypes.POINTER(_Value)))]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_Point), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                           ctypes.c_int, ctypes.c_void_p)


def _library():
    path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
    try:
        return ctypes.CDLL(path)
    except OSError as error:
        raise SimulationError(f"libngspice can't be loaded: {error}") from None


class Session:
    """Load a deck once, then run commands. Every command's output is checked for errors.

    A source written as 'external' in the deck takes its value from source(name, time) while a run goes on,
    and listener, when set, gets every accepted point of a run as a dict of the saved vectors.
    """

    _live = None

    def __init__(self, deck, log=None):
        if Session._live is not None:
            raise SimulationError("libngspice holds one circuit a process; close the other session first")
        self.log = Path(log) if log else None
        self.lines = []
        self.exited = False
        self.source = None
        self.listener = None
        self._fault = None
        self._identity = ctypes.c_int(0)
        self._library = _library()
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit), _SEND_DATA(self._point),
                           _SEND_INIT(lambda *_: 0), _SOURCE(self._source))
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._library.ngSpice_Init(*self._callbacks[:5], None, None)
        self._library.ngSpice_Init_Sync(self._callbacks[5], None, None, ctypes.byref(self._identity), None)
        Session._live = self
        for line in self.startup():
            self.command(line)
        lines = [line for line in Path(deck).read_text().split("\n")]
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        if self._library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the deck: " + self._tail(start))
        self._check(start, f"loading {deck}")

    @staticmethod
    def startup():
        """The lines of the start-up file that batch ngspice reads, which the library ignores, or the project's defaults."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            return DEFAULTS
        path = Path(folder, ".spiceinit")
        if not path.is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR names {folder}, which holds no .spiceinit")
        lines = [line.strip() for line in path.read_text().split("\n")]
        return [line for line in lines if line and not line.startswith("*")]

    def _output(self, text, _identity, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            with open(self.log, "a") as stream:
                stream.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = True
        return 0

    def _point(self, point, _count, _identity, _user):
        # An exception can't cross the library, so the first one is kept and raised when the command returns.
        if self.listener is None or self._fault:
            return 0
        try:
            values = point.contents
            self.listener({values.values[index].contents.name.decode(): values.values[index].contents.real
                           for index in range(values.count)})
        except Exception as error:
            self._fault = error
        return 0

    def _source(self, volts, time, name, _identity, _user):
        volts[0] = 0.0
        if self._fault:
            return 0
        try:
            if self.source is None:
                raise SimulationError(f"source {name.decode()} is external, and no source function is set")
            volts[0] = self.source(name.decode().lower(), time)
        except Exception as error:
            self._fault = error
        return 0

    def _tail(self, start, count=6):
        return " | ".join(self.lines[start:][-count:])

    def _check(self, start, what):
        found = [line for line in self.lines[start:] if ERROR.search(line)]
        if found or self.exited:
            raise SimulationError(f"ngspice failed while {what}: {found[0] if found else 'it exited'}")

    def command(self, text):
        """Run one or more commands; return what they printed."""
        start = len(self.lines)
        self._fault = None
        for line in text.strip().split("\n"):
            if self._library.ngSpice_Command(line.strip().encode()) != 0:
                raise SimulationError(f"ngspice refused '{line.strip()}': {self._tail(start)}")
            if self._fault:
                raise self._fault
        self._check(start, f"running '{text.strip()[:80]}'")
        return "\n".join(self.lines[start:])

    def iterations(self):
        """Newton iterations of the loaded circuit so far, over all its analyses."""
        return iterations(self.command("rusage totiter"))

    def vector(self, name):
        """The real values of a vector of the current plot, as a list."""
        found = self._library.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.real:
            raise SimulationError(f"no real vector {name} in the current plot")
        return found.contents.real[:found.contents.length]

    def close(self):
        if Session._live is self:
            self._library.ngSpice_Command(b"remcirc")
            Session._live = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def iterations(text):
    """The total iteration count in what ngspice's rusage printed."""
    found = re.search(r"Total iterations = (\d+)\s*$", text, re.M)
    if found is None:
        raise SimulationError("ngspice printed no iteration count")
    return int(found.group(1))


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("crossings needs two equal series of two or more points")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def sample(times, values, at):
    """Values at given times, by linear interpolation inside the run."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("sample needs two equal series of two or more points")
    if any(later < earlier for earlier, later in zip(at, at[1:])):
        raise ValueError("sample takes its times in ascending order")
    result, index = [], 1
    for moment in at:
        if not times[0] <= moment <= times[-1]:
            raise ValueError(f"{moment:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
        while times[index] < moment:
            index += 1
        span = times[index] - times[index - 1]
        share = (moment - times[index - 1]) / span if span else 1.0
        result.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return result
