"""Free-running oscillator deck (tank, core, banks, bias and loads) and its frequency at given codes."""

from pathlib import Path

import numpy as np

from turvane import measure
from turvane.spice import SimulationError, jobs, read_table, run_many

COARSE_BITS = 5
FINE_BITS = 6

# transient per code: the kick leaves the tank near its final swing, so a short settle is enough
SETTLE = 2.5e-9
WINDOW = 1.5e-9
STEP = 5e-12
KICK = 30e-3

CIRCUIT = """\
Vdd vdd 0 {{vdd}}
Vcore vdd_core 0 {{vdd}}
Vss vss 0 0
Xbias vdd vss vbn_core vbn_cml vbp tvn_bias
Xcore tank_p tank_n vdd_core vss vbn_core tvn_core
Xline tank_p tank_n t2_p t2_n tvn_line
Xcoarse tank_p tank_n {coarse} vdd vss tvn_bank_coarse
Xfine t2_p t2_n {fine} vdd vss tvn_bank_fine
Xinj tank_p tank_n inj_pulse vss tvn_inj
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml
Xoutbuf tank_p tank_n clk_out vdd vss tvn_outbuf

* bench loads and pulse hold
Cclk_out clk_out vss 30f
Vinj_hold inj_hold vss 0
Rinj_hold inj_hold inj_pulse 1k

* code bits
{sources}

* KLU finds the operating point at ff_cold where Sparse's gmin and source stepping both fail
.option klu

* kick
* A current pulse rather than .ic, because .ic on the tank would also force its common mode, which
* the core sets only at run time. About 3 pC leaves the tank near its final swing.
Ikick tank_n tank_p PULSE(0 {kick} 10p 20p 20p 80p 1)
"""


def code_bits(coarse, fine):
    """{source name: 0 or 1} for one (coarse, fine) code."""
    if not (0 <= coarse < 2 ** COARSE_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise ValueError(f"code ({coarse}, {fine}) is out of range")
    bits = {f"vcoarse{bit}": (coarse >> bit) & 1 for bit in range(COARSE_BITS)}
    bits.update({f"vfine{bit}": (fine >> bit) & 1 for bit in range(FINE_BITS)})
    return bits


def deck(corner, codes, name, step=STEP, settle=SETTLE, window=WINDOW):
    """One ngspice deck that runs a short kicked transient at each code and writes name_<index>.txt."""
    coarse = " ".join(f"coarse{bit}" for bit in reversed(range(COARSE_BITS)))
    fine = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
    sources = [f"V{net} {net} vss 0" for net in coarse.split() + fine.split()]
    text = [f"Turvane oscillator at {len(codes)} codes", corner.includes(), "",
            CIRCUIT.format(coarse=coarse, fine=fine, sources="\n".join(sources), kick=KICK),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save tank_p tank_n vcore#branch"]
    for index, (coarse_code, fine_code) in enumerate(codes):
        text.append(f"* code {coarse_code} {fine_code}")
        for source, bit in code_bits(coarse_code, fine_code).items():
            text.append(f"alter {source} dc = {bit * corner.vdd:g}")
        text += [f"tran {step:g} {settle + window:g} {settle:g} {step:g}",
                 f"wrdata {name}_{index}.txt v(tank_p)-v(tank_n) i(vcore)", "destroy all"]
    text += ["quit", ".endc", ".end", ""]
    return "\n".join(text)


def trapezoidal_correction(frequency, time):
    """Frequency corrected for the phase lag that trapezoidal integration adds on the time points given.

    Each step h of the trapezoidal rule turns a resonator by 2*atan(w*h/2), short of w*h by (w*h)**3/12,
    so the simulated frequency is low by w**2 * sum(h**3) / (12 * T). Removing it lets a coarse step
    give the frequency of a fine one, and removes the scatter from steps that differ between runs.
    """
    steps = np.diff(np.asarray(time, dtype=float))
    omega = 2 * np.pi * frequency
    return frequency / (1 - omega ** 2 * np.sum(steps ** 3) / (12 * np.sum(steps)))


def waveform_figures(table, path=""):
    """Frequency (Hz), differential peak (V) and supply current (A) from one code's written table."""
    columns = list(table)
    if len(columns) < 3:
        raise SimulationError(f"{path} holds {len(columns)} columns, expected time, voltage and current")
    time, voltage, current = table[columns[0]], table[columns[1]], table[columns[2]]
    try:
        # both edges of the differential swing, so half a period apart
        frequency = 0.5 / measure.period(measure.crossings(time, voltage, 0.0, edge="both"))
    except measure.MeasureError as error:
        raise SimulationError(f"{path}: no oscillation ({error})") from error
    frequency = trapezoidal_correction(frequency, time)
    swing = (np.max(voltage) - np.min(voltage)) / 2
    return frequency, float(swing), float(-np.mean(current))


def simulate(corner, folder, codes, batches=None, **timing):
    """[(frequency, swing, current)] for each code, run in batches of one ngspice process each."""
    folder = Path(folder)
    codes = list(codes)
    batches = min(len(codes), batches or jobs())
    groups = [list(range(len(codes)))[start::batches] for start in range(batches)]
    decks = {f"osc_{number}": deck(corner, [codes[index] for index in group], f"osc_{number}", **timing)
             for number, group in enumerate(groups)}
    run_many(decks, folder)
    results = [None] * len(codes)
    for number, group in enumerate(groups):
        for position, index in enumerate(group):
            path = folder / f"osc_{number}_{position}.txt"
            results[index] = waveform_figures(read_table(path), path)
    return results


def frequencies(corner, folder, codes):
    """Free-running frequency in Hz at each (coarse, fine) code, from the osc bench's own deck."""
    return [figures[0] for figures in simulate(corner, folder, codes)]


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
