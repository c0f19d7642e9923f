"""One ngspice session per sample, through the shared library: load the bench once, then alter and solve."""

import ctypes
import math
import time
from pathlib import Path

from mazetta import runs
from mazetta.calibration import testbench

LIBRARY = Path("/usr/local/lib/libngspice.so")

# Set again after start-up, in case ngspice read another start-up file than the folder's.
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")

ERROR = runs.ERROR

SUPPLY_TOLERANCE_V = 1e-3


class SimulationError(runs.RunError):
    """ngspice reported an error, or a value we need is missing or not finite."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_started = False


class Session:
    """The offset bench of one sample.

    The shared library holds one simulator per process, so a process opens one session.
    Everything ngspice prints goes to `transcript`, and to log_path when one is given.
    """

    def __init__(self, deck_path, vdd, log_path=None, library=LIBRARY):
        global _started
        if _started:
            raise SimulationError("this process already ran an ngspice session; open one per process")
        self.vdd = float(vdd)
        self.transcript = []
        self._log = open(log_path, "w") if log_path else None
        self._exited = None
        self._pending = []
        try:
            self._library = ctypes.CDLL(str(library))
        except OSError as error:
            raise SimulationError(f"cannot load {library}: {error}") from None
        _started = True

        self._library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                               _BACKGROUND, ctypes.c_void_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.restype = ctypes.c_int
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        # ctypes drops a callback that Python no longer holds
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda text, ident, data: 0),
                           _EXIT(self._exit), _BACKGROUND(lambda running, ident, data: 0))
        send_char, send_stat, exit_, background = self._callbacks
        self._library.ngSpice_Init(send_char, send_stat, exit_, None, None, background, None)
        self._check("start-up", self._take())

        for setting in SETTINGS:
            self.command(setting)
        self.command(f"source {Path(deck_path).absolute()}")

    def _print(self, text, ident, data):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._pending.append(line)
        self.transcript.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _exit(self, status, unload, quit_, ident, data):
        self._exited = status
        return 0

    def _take(self):
        lines, self._pending = self._pending, []
        return lines

    def _run(self, text):
        """Send one command; return its return code and the lines it printed."""
        status = self._library.ngSpice_Command(text.encode())
        lines = self._take()
        if self._exited is not None:
            said = [line.strip() for line in lines if ERROR.search(line)] or [line.strip() for line in lines[-1:]]
            raise SimulationError(f"ngspice quit (status {self._exited}) on {text!r}: {'; '.join(said)}")
        return status, lines

    def _data(self, name):
        """The real values of a vector of the current plot, or None."""
        info = self._library.ngGet_Vec_Info(name.encode())
        self._take()
        if not info or not info.contents.v_realdata:
            return None
        vector = info.contents
        return [vector.v_realdata[index] for index in range(vector.v_length)]

    def _check(self, text, lines):
        bad = [line.strip() for line in lines if ERROR.search(line)]
        if bad:
            raise SimulationError(f"ngspice on {text!r}: {bad[0]}")

    def command(self, text):
        status, lines = self._run(text)
        self._check(text, lines)
        if status:
            raise SimulationError(f"ngspice returned {status} on {text!r}")
        return lines

    def value(self, name):
        """The one finite value of a vector of the last operating point."""
        data = self._data(name)
        if data is None:
            raise SimulationError(f"no vector {name} after the operating point")
        if len(data) != 1:
            raise SimulationError(f"vector {name} holds {len(data)} values, not one")
        if not math.isfinite(data[0]):
            raise SimulationError(f"vector {name} is {data[0]}")
        return data[0]

    def set_code(self, code):
        if not 0 <= code < 1 << testbench.TRIM_BITS:
            raise ValueError(f"trim code {code} outside 0..{(1 << testbench.TRIM_BITS) - 1}")
        for bit, name in zip(reversed(range(testbench.TRIM_BITS)), testbench.TRIM_SOURCES):
            self.command(f"alter {name} dc = {self.vdd if code >> bit & 1 else 0:g}")

    def levels(self, lo_split):
        """V(OUTP) and V(OUTN) in volts with the LO held at a differential split (V)."""
        self.command(f"alter {testbench.LO_SOURCE} dc = {lo_split:g}")
        self.command("op")
        supply = self.value("vdd")
        if abs(supply - self.vdd) > SUPPLY_TOLERANCE_V:
            raise SimulationError(f"the supply node sits at {supply:.4f} V, not the {self.vdd:g} V asked for")
        outputs = self.value("outp"), self.value("outn")
        self.command("destroy all")
        return outputs

    def output_mv(self, lo_split):
        """V(OUTP) - V(OUTN) in mV with the LO held at a differential split (V)."""
        outp, outn = self.levels(lo_split)
        return (outp - outn) * 1e3

    def offset_mv(self, code):
        """The switched-state offset: the mean output at the two template peaks."""
        self.set_code(code)
        high = self.output_mv(testbench.LO_PEAK_V)
        low = self.output_mv(-testbench.LO_PEAK_V)
        return (high + low) / 2

    def waveforms(self, names):
        """Vectors of the current plot, each finite and as long as its time."""
        table = {}
        for name in ("time", *names):
            data = self._data(name)
            if data is None:
                raise SimulationError(f"no vector {name} after the transient")
            if not all(math.isfinite(value) for value in data):
                raise SimulationError(f"vector {name} holds values that are not finite")
            table[name] = data
        if len({len(data) for data in table.values()}) != 1:
            raise SimulationError(f"the vectors hold {[len(data) for data in table.values()]} points, not one count")
        return table

    def transient(self, start, step_s, stop_s):
        """V(OUTP), V(OUTN), V(INTP) and V(INTN) over a transient with the template clock, from start levels (V).

        Returns the waveforms by node name, with time, and the processor seconds the run took.
        """
        if set(start) != set(testbench.START_NODES):
            raise ValueError(f"start levels for {sorted(start)}, not {sorted(testbench.START_NODES)}")
        for node, level in start.items():
            self.command(f"alter vstart_{node} dc = {level:.9g}")
        began = time.process_time()
        step = testbench.picoseconds(step_s)
        self.command(f"option reltol={testbench.TRANSIENT_RELTOL:g}")
        self.command(f"tran {step} {testbench.picoseconds(stop_s)} 0 {step}")
        table = self.waveforms(testbench.START_NODES)
        self.command("destroy all")
        self.command(f"option reltol={testbench.OP_RELTOL:g}")
        return table, time.process_time() - began

    def close(self):
        if self._log:
            self._log.close()
            self._log = None
