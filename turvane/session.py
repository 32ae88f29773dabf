"""One transient in ngspice's shared library, paused and forked, so that several runs share one start."""

import ctypes
import os
import signal
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import spice

LIBRARY = "libngspice.so.0"

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class _Library:
    """ngspice's shared library, loaded and initialised once a process, with its output collected."""

    def __init__(self):
        try:
            self.handle = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise spice.SimulationError(f"ngspice's shared library {LIBRARY} can't be loaded: {error}") from error
        self.handle.ngSpice_Init.argtypes = [_PRINT, ctypes.c_void_p, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                             _RUNNING, ctypes.c_void_p]
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.lines = []
        self.exited = False
        # callbacks stay referenced for the life of the process
        self.callbacks = (_PRINT(self._print), _EXIT(self._exit), _RUNNING(lambda *_: 0))
        self.handle.ngSpice_Init(self.callbacks[0], None, self.callbacks[1], None, None, self.callbacks[2], None)
        self.session = None
        for command in init_commands():
            self.handle.ngSpice_Command(command.encode())
        bad = spice._ERROR.findall("\n".join(line.split(" ", 1)[-1] for line in self.lines))
        if bad:
            raise spice.SimulationError(f"ngspice refused its .spiceinit: {bad[0].strip()}")

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        self.lines.append(f"ngspice exited with status {status}")
        return 0


_loaded = []


def _library():
    if not _loaded:
        _loaded.append(_Library())
    return _loaded[0]


def without_control(deck):
    """A deck's text with its .control ... .endc block taken out."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) > 1 or len(starts) != len(ends) or (starts and ends[0] < starts[0]):
        raise spice.SimulationError("a session deck needs at most one whole .control block")
    if starts:
        lines = lines[:starts[0]] + lines[ends[0] + 1:]
    return "\n".join(lines)


def control(deck):
    """The commands of a deck's .control block, without quit."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise spice.SimulationError("the deck needs one whole .control block")
    commands = [line.strip() for line in lines[starts[0] + 1:ends[0]]]
    return [line for line in commands if line and not line.startswith("*") and line.lower() != "quit"]


def reference_alter(vdd, f_ref, start, edge=100e-12):
    """The alter command that makes a deck's Vref pulse source fall half a period before start and rise at
    start, with edges of the given length."""
    period = 1 / f_ref
    return (f"alter @vref[pulse] = [ {vdd:.12g} 0 {start - period / 2:.12g} {edge:.12g} {edge:.12g} "
            f"{period / 2 - edge:.12g} {period:.12g} ]")


def init_commands(environ=None):
    """The commands of the .spiceinit that the ngspice program reads and the library does not."""
    environ = os.environ if environ is None else environ
    folder = environ.get("SPICE_USERINIT_DIR") or environ.get("HOME")
    path = Path(folder) / ".spiceinit" if folder else None
    if path is None or not path.is_file():
        return []
    lines = path.read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


class Branch:
    """A forked copy of a paused session that runs on by itself and writes its waveforms."""

    def __init__(self, pid, folder, timeout):
        self.pid = pid
        self.folder = folder
        self.deadline = clock.monotonic() + timeout
        self.timeout = timeout
        self.cpu_s = None

    def finish(self, status):
        if not os.WIFEXITED(status) or os.WEXITSTATUS(status) != 0:
            log = self.folder / "run.log"
            text = log.read_text().strip() if log.is_file() else ""
            if text.splitlines() and text.splitlines()[-1].startswith("branch failed: "):
                raise spice.SimulationError(text.splitlines()[-1][len("branch failed: "):])
            raise spice.SimulationError(f"branch {self.folder} stopped without a reason (status {status}, log {log})")


class Session:
    """A transient that advances in steps and can be forked at any pause.

    Every fork continues from the same accepted time point with its integration history, so a branch is the
    run that the whole deck would have made with the branch's changes from that point on. One difference is
    that a source altered in a branch sets no breakpoints, so its corners fall between time points. A process
    holds one session at a time."""

    def __init__(self, deck, folder):
        self.library = _library()
        if self.library.session is not None:
            raise spice.SimulationError("ngspice's shared library holds one circuit, and a session is open")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        self.library.lines.clear()
        self.started = False
        text = without_control(deck).splitlines()
        circuit = (ctypes.c_char_p * (len(text) + 1))(*[line.encode() for line in text], None)
        self.library.session = self
        try:
            self.library.handle.ngSpice_Circ(circuit)
            self._check("loading the deck")
            for command in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames"):
                self.command(command)
        except spice.SimulationError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        """Remove the circuit and its data, so that the process can open another session."""
        if self.library.session is self:
            self.library.handle.ngSpice_Command(b"destroy all")
            self.library.handle.ngSpice_Command(b"remcirc")
            self.library.session = None

    def _check(self, step, since=0):
        lines = self.library.lines[since:]
        text = "\n".join(line.split(" ", 1)[-1] for line in lines)
        bad = spice._ERROR.findall(text)
        if self.library.exited or bad:
            reason = bad[0].strip() if bad else "ngspice exited"
            self.save_log()
            raise spice.SimulationError(f"{self.folder}: {reason} while {step} (log {self.folder / 'run.log'})")

    def save_log(self):
        (self.folder / "run.log").write_text("".join(line + "\n" for line in self.library.lines))

    def command(self, text):
        since = len(self.library.lines)
        if self.library.handle.ngSpice_Command(text.encode()) != 0:
            self.library.lines.append(f"command refused: {text}")
            self.save_log()
            raise spice.SimulationError(f"{self.folder}: ngspice refused '{text}' (log {self.folder / 'run.log'})")
        self._check(text, since)

    def now(self):
        """Time (s) of the last accepted point, or None before the run starts."""
        vector = self.library.handle.ngGet_Vec_Info(b"time")
        if not vector or vector.contents.length < 1:
            return None
        return float(vector.contents.real[vector.contents.length - 1])

    def advance(self, until):
        """Run on to the first accepted time point past until (s)."""
        self.command(f"stop when time > {until:.12g}")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command("delete all")
        reached = self.now()
        if reached is None or reached <= until:
            self.save_log()
            raise spice.SimulationError(f"{self.folder}: the transient ended at {reached} s, before {until:.6g} s")

    def approach(self, until, step):
        """Run on by as many time points as the deck's largest step (s) needs to reach until (s), which stops
        at or a little before it.

        A pause at a set time places a breakpoint there and restarts the step from a fraction of itself, which
        moves every later time point, so this pause counts points instead and the run goes on as if unpaused."""
        time = self.vectors(["time"])["time"]
        count = int(np.floor((until - time[-1]) / step))
        if count < 1:
            return
        self.command(f"stop after {time.size + count}")
        self.command("resume")
        self.command("delete all")
        if self.vectors(["time"])["time"].size != time.size + count:
            self.save_log()
            raise spice.SimulationError(f"{self.folder}: the transient ended at {self.now()} s, before {until:.6g} s")

    def write(self, path, expressions):
        """Write the expressions over the whole run so far into a wrdata table at path."""
        path = Path(path)
        self.command(f"wrdata {path} {' '.join(expressions)}")
        if not path.is_file():
            raise spice.SimulationError(f"ngspice wrote no {path}")
        return path

    def vectors(self, names):
        """Copies of the named vectors of the run so far, as arrays."""
        found = {}
        for name in names:
            vector = self.library.handle.ngGet_Vec_Info(name.encode())
            if not vector or not vector.contents.real or vector.contents.length < 1:
                raise spice.SimulationError(f"{self.folder}: no real vector {name}")
            found[name] = np.ctypeslib.as_array(vector.contents.real, shape=(vector.contents.length,)).copy()
        return found

    def branch(self, folder, commands, until, expressions, timeout=3600, checks=(), stop=None, step=None):
        """Fork, give the copy commands, run it on to until and write expressions into folder/waves.txt.

        With checks and stop, the copy pauses at or just before each of those times, found by counting time
        points of the deck's largest step, and calls stop with itself. A true answer ends the run there, so
        the waveforms then stop at that pause."""
        if checks and stop and not step:
            raise spice.SimulationError("pauses at checks need the deck's largest step")

        def body():
            for command in commands:
                self.command(command)
            pauses = sorted(moment for moment in checks if moment < until) if stop else []
            for moment in pauses:
                self.approach(moment, step)
                if stop(self):
                    self.library.lines.append(f"stopped at {self.now():.6g} s")
                    break
            else:
                self.advance(until)
            self.write(Path(folder) / "waves.txt", expressions)

        return self._fork(folder, body, timeout)

    def fork(self, folder, steps, timeout=3600):
        """Fork a copy that gives the commands of each (folder, commands) step in turn, from that folder, so
        that the commands' own writes land there. Nothing runs on in time unless the commands say so."""
        steps = [(Path(place).resolve(), list(commands)) for place, commands in steps]

        def body():
            for place, commands in steps:
                place.mkdir(parents=True, exist_ok=True)
                os.chdir(place)
                for command in commands:
                    self.command(command)

        return self._fork(folder, body, timeout)

    def _fork(self, folder, body, timeout):
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        sys.stdout.flush()
        sys.stderr.flush()
        pid = os.fork()
        if pid:
            return Branch(pid, folder, timeout)
        code = 1
        try:
            self.folder = folder
            self.library.lines.clear()
            body()
            code = 0
        except BaseException as error:
            self.library.lines.append(f"branch failed: {error}")
        finally:
            try:
                self.save_log()
            finally:
                os._exit(code)


def wait(branches):
    """Wait for any of branches and return it once it has finished well; a failed or late branch raises."""
    while True:
        for branch in branches:
            pid, status, usage = os.wait4(branch.pid, os.WNOHANG)
            if pid:
                branch.pid = None
                branch.cpu_s = usage.ru_utime + usage.ru_stime
                branch.finish(status)
                return branch
            if clock.monotonic() > branch.deadline:
                cancel([branch])
                raise spice.SimulationError(f"branch {branch.folder} ran past {branch.timeout} s")
        clock.sleep(0.2)


def cancel(branches):
    """Stop and reap every branch that is still running."""
    for branch in branches:
        if branch.pid:
            os.kill(branch.pid, signal.SIGKILL)
            _, _, usage = os.wait4(branch.pid, 0)
            branch.pid = None
            branch.cpu_s = usage.ru_utime + usage.ru_stime
