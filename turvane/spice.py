"""Running ngspice decks for the benches, inside the corner's header and netlist."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """An ngspice run that failed, or left no usable output."""


class Corner:
    """The corner that signoff hands a command bench through its SIGNOFF_ variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: run the bench through 'signoff sim' or 'signoff run'")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(environ.get("SIGNOFF_TEMP", "25"))
        self.line_q = float(environ.get("SIGNOFF_LINE_Q", "11"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def includes(self, *more):
        """The lines that load models, cells and the project's upper-level netlists."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / name}"' for name in more]
        return "\n".join(lines)


_PARAM = re.compile(r"(?i)^\s*\.param\b")


def compose(path, corner, values=None):
    """A deck file of the project made ready to run at the corner.

    The corner's header and netlist go in after the title line, every .param named in values takes that
    value (a name that the deck does not define is an error), and $ROOT and $PDK_ROOT become paths."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no deck {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise SimulationError(f"{path} has no title line")
    values = dict(values or {})
    unused = set(values)
    for index, line in enumerate(lines):
        if not _PARAM.match(line):
            continue
        for name in list(values):
            pattern = re.compile(rf"(?i)(\b{re.escape(name)}\s*=\s*)([^\s]+)")
            if pattern.search(line):
                line = pattern.sub(lambda found: found.group(1) + _number(values[name]), line, count=1)
                unused.discard(name)
        lines[index] = line
    if unused:
        raise SimulationError(f"{path} defines no .param {', '.join(sorted(unused))}")
    text = "\n".join([lines[0], corner.includes(), *lines[1:]]) + "\n"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk)


def _number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.12g}"


def run_deck(path, corner, values, folder, timeout=3600):
    """Run a project deck with its parameters in a folder of its own. Returns the folder."""
    folder = Path(folder)
    run(compose(path, corner, values), folder, "deck", timeout)
    return folder


def cpu_seconds():
    """User and system CPU seconds of this process and the ngspice runs it waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def jobs():
    """ngspice runs at once for one bench: a third of the cores, since signoff runs corners side by side."""
    given = os.environ.get("TURVANE_JOBS")
    if given:
        return max(1, int(given))
    return max(1, len(os.sched_getaffinity(0)) // 3)


_ERROR = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*no such vector.*|"
                    r".*unable to open.*|.*could not find a valid modelname.*|.*failed to load.*|"
                    r".*cannot open shared.*|.*mismatched .*co-simulator.*)$")


def run(deck, folder, name, timeout=3600):
    """Run one deck in batch mode. Returns the log text; raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = _ERROR.findall(text)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {reason} (log {log})")
    return text




def read_table(path):
    """Columns of an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path} is empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path} has an unreadable row: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    # ngspice can write one time point more than once at a breakpoint; the last copy is kept
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    data = data[np.append(np.diff(time) > 0, True)]
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_columns(path, columns, least_rows=100):
    """read_table, checked to hold a time column, every named column and at least least_rows rows."""
    table = read_table(path)
    missing = [name for name in ("time", *columns) if name not in table]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    if table["time"].size < least_rows:
        raise SimulationError(f"{path} holds {table['time'].size} rows, expected a full transient")
    return table
