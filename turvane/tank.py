"""Free-running oscillator runs (tank, core, banks, bias and loads) and the tuning figures from them."""

import concurrent.futures
from pathlib import Path

import numpy as np

from turvane import measure, stress
from turvane.spice import ROOT, SimulationError, jobs, read_table, run_deck

COARSE_BITS = 5
FINE_BITS = 6
DECK = ROOT / "benches" / "osc.spice"

# transient per code: the kick leaves the tank near its final swing, but the core tail's gate filter takes
# about 3.5 ns to follow the swing, and a 2.5 ns settle read one fine step 30% short at ff_cold
SETTLE = 5e-9
WINDOW = 1.5e-9
STEP = 5e-12

# long runs at one code, for the late drift and the supply pushing
LONG_SETTLE = 40e-9
LONG_WINDOW = 20e-9
PUSH_VOLTS = 10e-3

# a code whose swing falls this much over its window, or whose core current lies outside this range, is dead
DECAY_LIMIT = 0.8
CORE_AMPS = (1.0e-3, 5.0e-3)


def check_code(coarse, fine):
    if not (0 <= coarse < 2 ** COARSE_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise ValueError(f"code ({coarse}, {fine}) is out of range")


def run_codes(corner, folder, first, stride, count, settle=SETTLE, window=WINDOW, step=STEP, dvdd=0.0, nodes=False):
    """Written tables of kicked transients at count codes from first, each stride (coarse, fine) on from the one before,
    all in one ngspice process and folder, each from its own operating point.

    With nodes, the run also writes every node voltage of its last code to nodes.txt in its folder."""
    last = (first[0] + (count - 1) * stride[0], first[1] + (count - 1) * stride[1])
    check_code(*first)
    check_code(*last)
    name = (f"osc_{first[0]}_{first[1]}" + (f"_to_{last[0]}_{last[1]}" if count > 1 else "")
            + (f"_{dvdd * 1e3:+.0f}mv" if dvdd else "") + ("_nodes" if nodes else ""))
    values = {"coarse": first[0], "fine": first[1], "coarse_step": stride[0], "fine_step": stride[1], "count": count,
              "settle": settle, "window": window, "step": step, "dvdd": dvdd, "stress": int(nodes)}
    run = run_deck(DECK, corner, values, Path(folder) / name)
    paths = [run / f"waves_{index}" for index in range(count)]
    return [(read_table(path), path) for path in paths]


def run_code(corner, folder, code, settle=SETTLE, window=WINDOW, step=STEP, dvdd=0.0, nodes=False):
    """Written table of one kicked transient at a (coarse, fine) code, in a folder of its own."""
    return run_codes(corner, folder, code, (0, 0), 1, settle, window, step, dvdd, nodes)[0]


def linear_runs(codes, longest):
    """codes cut into (first, stride, count) runs of at most longest codes, each with one stride between its codes."""
    runs = []
    index = 0
    while index < len(codes):
        first = codes[index]
        count = 1
        stride = (0, 0)
        if index + 1 < len(codes):
            stride = (codes[index + 1][0] - first[0], codes[index + 1][1] - first[1])
            while (count < longest and index + count < len(codes)
                   and codes[index + count] == (first[0] + count * stride[0], first[1] + count * stride[1])):
                count += 1
        if count == 1:
            stride = (0, 0)
        runs.append((first, stride, count))
        index += count
    return runs


def trapezoidal_correction(frequency, time):
    """Frequency corrected for the phase lag that trapezoidal integration adds on the time points given.

    Each step h of the trapezoidal rule turns a resonator by 2*atan(w*h/2), short of w*h by (w*h)**3/12,
    so the simulated frequency is low by w**2 * sum(h**3) / (12 * T). Removing it lets a coarse step
    give the frequency of a fine one, and removes the scatter from steps that differ between runs.
    """
    steps = np.diff(np.asarray(time, dtype=float))
    omega = 2 * np.pi * frequency
    return frequency / (1 - omega ** 2 * np.sum(steps ** 3) / (12 * np.sum(steps)))


def waveform_figures(table, path="", correct=True):
    """Frequency (Hz), differential peak (V) and core supply current (A) from one code's written table.

    A code whose ring decays over the window, or whose core current is out of range, fails: a dead
    oscillator still rings from its kick for a few nanoseconds."""
    columns = list(table)
    if len(columns) < 3:
        raise SimulationError(f"{path} holds {len(columns)} columns, expected time, voltage and current")
    time, voltage, current = table[columns[0]], table[columns[1]], table[columns[2]]
    try:
        # both edges of the differential swing, so half a period apart
        frequency = 0.5 / measure.period(measure.crossings(time, voltage, 0.0, edge="both"))
    except measure.MeasureError as error:
        raise SimulationError(f"{path}: no oscillation ({error})") from error
    if correct:
        frequency = trapezoidal_correction(frequency, time)
    third = (time[-1] - time[0]) / 3
    first = np.ptp(voltage[time <= time[0] + third]) / 2
    last = np.ptp(voltage[time >= time[-1] - third]) / 2
    if last < DECAY_LIMIT * first:
        raise SimulationError(f"{path}: the swing decays from {first:.3f} V to {last:.3f} V over the window")
    core = float(-np.mean(current))
    if not CORE_AMPS[0] <= core <= CORE_AMPS[1]:
        raise SimulationError(f"{path}: core current {core * 1e3:.3f} mA is outside {CORE_AMPS[0] * 1e3:g} to "
                              f"{CORE_AMPS[1] * 1e3:g} mA")
    swing = (np.max(voltage) - np.min(voltage)) / 2
    return frequency, float(swing), core


def simulate(corner, folder, codes, **timing):
    """[(frequency, swing, current)] for each code, in runs of codes side by side."""
    codes = list(codes)
    longest = max(1, -(-len(codes) // (2 * jobs())))

    def one(run):
        return [waveform_figures(table, path) for table, path in run_codes(corner, folder, *run, **timing)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        return [figures for part in pool.map(one, linear_runs(codes, longest)) for figures in part]


def late_drift(table, path=""):
    """Frequency change (Hz) from the first to the second half of a long run's window, raw."""
    time, voltage = table[list(table)[0]], table[list(table)[1]]
    middle = (time[0] + time[-1]) / 2
    early, late = time <= middle, time >= middle
    try:
        first = 0.5 / measure.period(measure.crossings(time[early], voltage[early], 0.0, edge="both"))
        second = 0.5 / measure.period(measure.crossings(time[late], voltage[late], 0.0, edge="both"))
    except measure.MeasureError as error:
        raise SimulationError(f"{path}: no oscillation ({error})") from error
    return second - first


def long_figures(corner, folder, code):
    """Late drift (Hz), supply pushing (Hz per 10 mV, from vdd down by 10 mV), the long run's frequency, and the
    largest voltage across two terminals of a core or bank device (V) with that device's name."""
    timing = {"settle": LONG_SETTLE, "window": LONG_WINDOW}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        nominal, low = pool.map(lambda dvdd: run_code(corner, folder, code, dvdd=dvdd, nodes=not dvdd, **timing),
                                (0.0, -PUSH_VOLTS))
    f_nominal = waveform_figures(*nominal, correct=False)[0]
    f_low = waveform_figures(*low, correct=False)[0]
    cells = stress.library(corner.netlist.read_text())
    instances = [line for line in DECK.read_text().splitlines() if line.split()[:1] in (["Xcore"], ["Xcoarse"], ["Xfine"])]
    found = [device for line in instances for device in stress.devices(cells, line)]
    volts, device = stress.largest(read_table(nominal[1].parent / "nodes.txt"), found)
    return late_drift(*nominal), f_nominal - f_low, f_nominal, volts, device




FINE_SWEEP_COARSE = (1, 16, 30)
MID_CODE = (16, 32)


def sweep_codes():
    """The osc bench's codes: every coarse code at fine 0, coarse 30 at fine 63, and full fine sweeps."""
    codes = [(coarse, 0) for coarse in range(2 ** COARSE_BITS)] + [(30, 2 ** FINE_BITS - 1)]
    for coarse in FINE_SWEEP_COARSE:
        codes += [(coarse, fine) for fine in range(1, 2 ** FINE_BITS)]
    codes.append(MID_CODE)
    return list(dict.fromkeys(codes))


def tuning_figures(table):
    """Tuning figures from {(coarse, fine): frequency in Hz}, as printed by the osc bench."""
    needed = sweep_codes()
    missing = [code for code in needed if code not in table]
    if missing:
        raise ValueError(f"no frequency for codes {missing[:4]}{' and more' if len(missing) > 4 else ''}")
    frequency = {}
    for code in needed:
        try:
            value = float(table[code])
        except (TypeError, ValueError) as error:
            raise ValueError(f"frequency at code {code} is not a number: {table[code]!r}") from error
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"frequency at code {code} is {value}, not a positive number")
        frequency[code] = value

    last_fine = 2 ** FINE_BITS - 1
    coarse_steps = [frequency[(coarse, 0)] - frequency[(coarse + 1, 0)] for coarse in range(2 ** COARSE_BITS - 1)]
    span_ratios, fine_steps, fine_ratios = [], [], []
    for coarse in FINE_SWEEP_COARSE:
        coarse_step = frequency[(coarse, 0)] - frequency[(coarse + 1, 0)]
        if coarse_step <= 0:
            raise ValueError(f"coarse step at code {coarse} is {coarse_step / 1e6:.3f} MHz, not a decrease")
        steps = [frequency[(coarse, fine)] - frequency[(coarse, fine + 1)] for fine in range(last_fine)]
        span_ratios.append((frequency[(coarse, 0)] - frequency[(coarse, last_fine)]) / coarse_step)
        fine_steps += steps
        fine_ratios.append(max(steps) / coarse_step)

    return {
        "f_min_ghz": frequency[(30, last_fine)] / 1e9,
        "f_max_ghz": frequency[(1, 0)] / 1e9,
        "span_ratio_min": min(span_ratios),
        "fine_step_min_mhz": min(fine_steps) / 1e6,
        "fine_step_max_mhz": max(fine_steps) / 1e6,
        "fine_to_coarse_max": max(fine_ratios),
        "coarse_step_min_mhz": min(coarse_steps) / 1e6,
        "coarse_step_max_mhz": max(coarse_steps) / 1e6,
        "f_mid_ghz": frequency[MID_CODE] / 1e9,
    }
