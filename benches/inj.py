#!/usr/bin/env python3
"""Injection bench: pulse width and delay, free-running frequency and the lock range either side of it."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import measure, spice  # noqa: E402

RATIO = 32
F_REF = 125e6
COARSE = 16
FINE = 32

# lock runs: the decision looks at the last WINDOW of CYCLES reference periods
CYCLES = 26
WINDOW = 20
MAX_PPM = 10.0
SEARCH_LIMIT = 32e6
SEARCH_RUNS = 4

# free-running run
FREE_SETTLE = 5e-9
FREE_STOP = 25e-9

# 25 steps a tank cycle, to keep a corner near a quarter of an hour. Every run uses the same step, so the
# trapezoidal rule's small frequency shift is common to the free-running and the lock runs.
STEP = 10e-12
KICK = 30e-3
REF_START = 1e-9


class LockError(ValueError):
    """Edge times or search steps that can't give a lock decision."""


def lock_decision(ref_edges, tank_edges, ratio=RATIO, cycles=WINDOW, max_ppm=MAX_PPM):
    """(locked, frequency error in ppm) over the last cycles reference periods.

    Locked means every reference period in the window holds exactly ratio tank edges, so the phase
    never slipped, and the mean tank frequency is ratio times the reference within max_ppm."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    tank_edges = np.asarray(tank_edges, dtype=float)
    if ref_edges.ndim != 1 or tank_edges.ndim != 1:
        raise LockError("edge times must be 1-D")
    if ref_edges.size < cycles + 1:
        raise LockError(f"{ref_edges.size} reference edges, the window needs {cycles + 1}")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(tank_edges))):
        raise LockError("edge times hold NaN or infinite values")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(tank_edges) <= 0):
        raise LockError("edge times must rise strictly")
    window = ref_edges[-cycles - 1:]
    if tank_edges.size < 3 or tank_edges[0] > window[0] or tank_edges[-1] < window[-1]:
        raise LockError("the tank edges do not cover the last reference cycles")

    counts = np.diff(np.searchsorted(tank_edges, window))
    inside = tank_edges[(tank_edges >= window[0]) & (tank_edges < window[-1])]
    ref_period = (window[-1] - window[0]) / cycles
    error_ppm = (ref_period / (ratio * measure.period(inside)) - 1) * 1e6
    locked = bool(np.all(counts == ratio) and abs(error_ppm) <= max_ppm)
    return locked, float(error_ppm)


class Search:
    """Bisection for the largest locked offset on one side of the free-running frequency, in a fixed count of runs.

    Offsets are magnitudes in Hz. Zero counts as locked and limit as unlocked, so the answer (locked)
    is the largest offset seen locked, at most limit / 2**runs below the true edge."""

    def __init__(self, limit, runs):
        if not limit > 0 or runs < 1:
            raise LockError(f"a search needs a positive limit and at least one run, not {limit} and {runs}")
        self.locked = 0.0
        self.unlocked = float(limit)
        self.left = int(runs)

    @property
    def done(self):
        return self.left == 0

    def next_offset(self):
        if self.done:
            raise LockError("the search has used all its runs")
        return (self.locked + self.unlocked) / 2

    def record(self, offset, locked):
        if self.done:
            raise LockError("the search has used all its runs")
        if not self.locked < offset < self.unlocked:
            raise LockError(f"offset {offset:g} lies outside the open interval ({self.locked:g}, {self.unlocked:g})")
        if locked:
            self.locked = float(offset)
        else:
            self.unlocked = float(offset)
        self.left -= 1


def pulse_figures(time, ref_buf, pulse, vdd):
    """Mean inj_pulse width at half swing, and mean delay from a ref_buf rise to the centre of the pulse after it, in s."""
    half = vdd / 2
    starts = measure.crossings(time, pulse, half, "rise")
    ends = measure.nearest_after(measure.crossings(time, pulse, half, "fall"), starts)
    whole = np.isfinite(ends)
    if not np.any(whole):
        raise LockError("inj_pulse never made a whole pulse above half the supply")
    starts, ends = starts[whole], ends[whole]
    centres = (starts + ends) / 2
    references = measure.crossings(time, ref_buf, half, "rise")
    before = np.searchsorted(references, centres) - 1
    if np.any(before < 0):
        raise LockError("an injection pulse came before the first ref_buf edge")
    return float(np.mean(ends - starts)), float(np.mean(centres - references[before]))


def code_sources(prefix, code, width):
    """Bus nets (MSB first) and their DC sources for one code."""
    nets = [f"{prefix}{bit}" for bit in reversed(range(width))]
    sources = [f"V{net} {net} vss {'{vdd}' if (code >> int(net[len(prefix):])) & 1 else '0'}" for net in nets]
    return " ".join(nets), sources


def deck(corner, name, f_ref, inject, stop):
    """One kicked transient of the oscillator with its loads, the bias and the reference path."""
    coarse, coarse_sources = code_sources("coarse", COARSE, 5)
    fine, fine_sources = code_sources("fine", FINE, 6)
    period = 1 / f_ref
    lines = [
        f"Turvane injection bench, {name}",
        corner.includes(),
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Xbias vdd vss vbn_core vbn_cml vbp tvn_bias",
        "",
        "* oscillator and its loads",
        "Xcore tank_p tank_n vdd vss vbn_core tvn_core",
        "Xline tank_p tank_n t2_p t2_n tvn_line",
        f"Xcoarse tank_p tank_n {coarse} vdd vss tvn_bank_coarse",
        f"Xfine t2_p t2_n {fine} vdd vss tvn_bank_fine",
        "Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml",
        "Xoutbuf tank_p tank_n clk_out vdd vss tvn_outbuf",
        "Cclk_out clk_out vss 30f",
        *coarse_sources,
        *fine_sources,
        "",
        "* injection",
        "Xinj tank_p tank_n inj_pulse vss tvn_inj",
        "Xrefbuf vdd vss ref_in inj_en inj_pulse ref_buf tvn_refbuf",
        f"Vinj_en inj_en vss {'{vdd}' if inject else '0'}",
        "* sample trim, retimer and logic on ref_buf",
        "Cref_buf ref_buf vss 30f",
        "",
        "* reference through 50 ohm with 100 ps edges",
        "* It starts high, so the first falling edge loads the pulse gate before the first rising edge.",
        f"Vref ref_source vss PULSE({{vdd}} 0 {REF_START:g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "Rref ref_source ref_in 50",
        "",
        "* kick",
        "* A current pulse rather than .ic, which would also force the tank's common mode. The tank",
        "* starts near its final swing, so the lock runs can stay short.",
        f"Ikick tank_n tank_p PULSE(0 {KICK:g} 10p 20p 20p 80p 1)",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save tank_p tank_n ref_buf inj_pulse",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"wrdata {name}.txt v(tank_p)-v(tank_n) v(ref_buf) v(inj_pulse)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def waves(folder, name):
    """time, tank differential, ref_buf and inj_pulse of one run."""
    wave = spice.read_table(folder / f"{name}.txt")
    columns = list(wave)
    if len(columns) != 4:
        raise LockError(f"{name}.txt holds {len(columns)} columns, expected 4")
    return [wave[column] for column in columns]


def free_running(corner, folder):
    spice.run(deck(corner, "free", F_REF, False, FREE_STOP), folder, "free")
    time, tank, _, _ = waves(folder, "free")
    edges = measure.crossings(time, tank, 0.0, "rise")
    return 1 / measure.period(edges[edges > FREE_SETTLE])


def search(corner, folder, free):
    """Largest locked offsets below and above free (Hz), whether free itself locks, and the pulse figures of every run.

    The bisection takes zero offset as locked, so a run at zero offset checks that; where it does not lock,
    both offsets are 0, since no range around the free-running frequency locks."""
    sides = {"low": -1, "high": 1}
    searches = {side: Search(SEARCH_LIMIT, SEARCH_RUNS) for side in sides}
    pulses = []
    zero_locked = None
    for step in range(SEARCH_RUNS):
        decks, offsets = {}, {}
        if step == 0:
            decks["zero"] = deck(corner, "zero", free / RATIO, True, REF_START + (CYCLES + 0.7) * RATIO / free)
        for side, sign in sides.items():
            offsets[side] = searches[side].next_offset()
            f_ref = (free + sign * offsets[side]) / RATIO
            stop = REF_START + (CYCLES + 0.7) / f_ref
            decks[f"{side}_{step}"] = deck(corner, f"{side}_{step}", f_ref, True, stop)
        spice.run_many(decks, folder)
        if step == 0:
            time, tank, ref_buf, pulse = waves(folder, "zero")
            references = measure.crossings(time, ref_buf, corner.vdd / 2, "rise")
            zero_locked, _ = lock_decision(references, measure.crossings(time, tank, 0.0, "rise"))
            pulses.append(pulse_figures(time, ref_buf, pulse, corner.vdd))
        for side in sides:
            time, tank, ref_buf, pulse = waves(folder, f"{side}_{step}")
            references = measure.crossings(time, ref_buf, corner.vdd / 2, "rise")
            locked, _ = lock_decision(references, measure.crossings(time, tank, 0.0, "rise"))
            searches[side].record(offsets[side], locked)
            pulses.append(pulse_figures(time, ref_buf, pulse, corner.vdd))
    if not zero_locked:
        return 0.0, 0.0, False, pulses
    return searches["low"].locked, searches["high"].locked, True, pulses


def figures(free, low, high, pulses):
    """The printed figures from the free-running frequency, both lock offsets (Hz) and the runs' pulse figures (s)."""
    if not pulses:
        raise LockError("no run gave pulse figures")
    widths, delays = zip(*pulses)
    return {
        "free_ghz": free / 1e9,
        "lock_low_mhz": low / 1e6,
        "lock_high_mhz": high / 1e6,
        "lock_range_mhz": min(low, high) / 1e6,
        "pulse_ps": float(np.mean(widths)) * 1e12,
        "pulse_delay_ps": float(np.mean(delays)) * 1e12,
    }


def main():
    corner = spice.Corner()
    folder = corner.folder / "inj"
    free = free_running(corner, folder)
    low, high, zero_locked, pulses = search(corner, folder, free)
    print(f"locked_at_free = {int(zero_locked)}")
    for name, value in figures(free, low, high, pulses).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, LockError, measure.MeasureError) as error:
        print(f"inj bench failed: {error}", file=sys.stderr)
        sys.exit(1)
