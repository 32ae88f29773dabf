"""Reference phase step on the injection model, and its agreement with the transistors."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .injection import phase_at, wrap
from .measure import MeasureError, crossings
from .spice import ROOT, SimulationError

TOP = "tvn_step_tb"
SOURCES = (ROOT / "model" / "tvn_inj_model.sv", ROOT / "model" / "tvn_step_tb.sv")
FIGURES = ("CORR_OFFSET", "CORR_SINE", "CORR_COSINE", "F_ZERO_GHZ", "PERIOD_PS", "WIDTH_PS", "PHASE_LOCK", "STEP_PS",
           "PULSES")


def arrivals(t, v, centres, frequency, before=(2.0e-9, 0.15e-9)):
    """Tank phase (cycles, modulo a half) at each pulse centre, from the zero crossings of v in the window before
    it, carried on at frequency, so the pulse's own correction does not enter."""
    zero = crossings(t, v, 0.0, "both")
    found = []
    for centre in np.asarray(centres, dtype=float):
        early = zero[(zero >= centre - before[0]) & (zero <= centre - before[1])]
        if early.size < 3:
            raise MeasureError(f"the pulse at {centre * 1e9:.3f} ns has {early.size} tank crossings before it")
        found.append(phase_at(centre, early, frequency))
    return np.array(found)


def model_command(figures, output):
    """The Icarus build of the step testbench with every measured figure set by a -P override."""
    missing = [name for name in FIGURES if name not in figures]
    unknown = [name for name in figures if name not in FIGURES]
    if missing or unknown:
        raise MeasureError(f"the step model needs {', '.join(FIGURES)}; missing {missing}, unknown {unknown}")
    overrides = []
    for name in FIGURES:
        value = figures[name]
        if name == "PULSES":
            if int(value) != value or value < 1:
                raise MeasureError(f"PULSES must be a whole number of at least 1, not {value}")
            text = str(int(value))
        else:
            if not math.isfinite(float(value)):
                raise MeasureError(f"{name} is {value}")
            text = f"{float(value):.12g}"
        overrides.append(f"-P{TOP}.{name}={text}")
    return ["iverilog", "-g2012", "-s", TOP, *overrides, "-o", str(output), *map(str, SOURCES)]


def _run(command, step, log, timeout):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{step} of the step model ran past {timeout} s") from error
    with log.open("a") as handle:
        handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise SimulationError(f"{step} of the step model failed (log {log})")
    return done.stdout


def run_model(figures, folder, timeout=120):
    """Build the step testbench with figures in folder and run it; returns what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "step_model.log"
    log.write_text("")
    compiled = folder / "step_model.vvp"
    _run(model_command(figures, compiled), "the build", log, timeout)
    return _run(["vvp", "-n", str(compiled)], "the run", log, timeout)


_LOCK = re.compile(r"lock_phase = (\S+)")
_STEP = re.compile(r"step_phase (\d+) = (\S+)")


def read_model(text, pulses):
    """(lock phase, phases at the pulses after the step), in cycles modulo a half, from the step testbench's output."""
    lock, phases = [], {}
    for line in text.splitlines():
        line = line.strip()
        found = _LOCK.fullmatch(line)
        if found:
            lock.append(found.group(1))
            continue
        found = _STEP.fullmatch(line)
        if found:
            index = int(found.group(1))
            if index in phases:
                raise MeasureError(f"the step model printed pulse {index} twice")
            phases[index] = found.group(2)
    if len(lock) != 1:
        raise MeasureError(f"the step model printed {len(lock)} lock phases, expected one")
    if sorted(phases) != list(range(1, pulses + 1)):
        raise MeasureError(f"the step model printed pulses {sorted(phases)}, expected 1 to {pulses}")
    try:
        values = np.array([float(lock[0])] + [float(phases[index]) for index in range(1, pulses + 1)])
    except ValueError as error:
        raise MeasureError(f"the step model printed a phase that is not a number: {error}") from error
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values >= 0.5):
        raise MeasureError("the step model printed a phase outside 0 to 0.5 cycles")
    return float(values[0]), values[1:]


def model_error(model, transistor, step):
    """Largest gap between model and transistor phase (cycles, modulo a half) over the pulses after the step, as a
    percentage of the step (cycles), and the pulse where it falls, counted from 1."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size < 1:
        raise MeasureError(f"model and transistor need one phase each at the same pulses, got {model.shape} "
                           f"and {transistor.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor)) and math.isfinite(step)) or step == 0:
        raise MeasureError("phases and step must be finite, and the step not zero")
    gaps = np.abs(wrap(model - transistor))
    worst = int(np.argmax(gaps))
    return float(100 * gaps[worst] / abs(step)), worst + 1
