#!/usr/bin/env python3
"""trim bench: delay, step and overlap figures of the trim codes in the deck, and the detector's decisions, from trim.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane.measure import MeasureError, crossings, nearest_after  # noqa: E402
from turvane.spice import SimulationError, read_columns  # noqa: E402

PERIOD = 8e-9
BITS = 8
FINE = 64
# Fine codes reached by a carry into each fine bit, at its first and at its last place in the fine range.
# The fine steps are judged at the top carries of coarse 0 and the bottom carries of coarse 3, where
# the smallest and the largest lie.
FIRST_CARRIES = [1 << bit for bit in range(6)]
LAST_CARRIES = [FINE - (1 << bit) for bit in range(6)]
CARRY_CODES = [*LAST_CARRIES, *(3 * FINE + code for code in FIRST_CARRIES)]
COLUMNS = ("v(vdd)", "v(ref_buf)", "v(samp_clk)", "v(early)", "v(div2_p)", "v(div2_n)",
           *(f"v(trim{bit})" for bit in range(BITS)))
# The logic captures early this long before the next reference edge.
CAPTURE = 10e-12


class TrimError(ValueError):
    """Waveforms or edge times that can't give the trim figures."""


def read_wave(path):
    """The deck's wrdata file as a dict of columns, with time under 'time'."""
    try:
        return read_columns(path, COLUMNS)
    except SimulationError as error:
        raise TrimError(f"can't read the waveform file: {error}") from error


def applied_codes(time, bits, marks, vdd):
    """The trim code that the block sees at each mark, from its bit waveforms (bit 0 first)."""
    codes = np.zeros(len(marks), dtype=int)
    for bit, wave in enumerate(bits):
        level = np.interp(marks, time, wave) / vdd
        if np.any((level > 0.1) & (level < 0.9)):
            raise TrimError(f"trim bit {bit} is still moving at a reference edge")
        codes += (level > 0.5).astype(int) << bit
    return codes


def last_of_each(codes):
    """Cycles that end a run of one code. The deck holds its first code for a few cycles to settle the
    blocks, and a code is measured in its last cycle."""
    codes = np.asarray(codes)
    return np.flatnonzero(np.append(codes[1:] != codes[:-1], True))


def edge_delays(ref_rises, samp_rises, period=PERIOD):
    """Delay from each reference edge to the first sample edge after it, checked to lie inside one period."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    found = nearest_after(samp_rises, ref_rises)
    delays = found - ref_rises
    if np.any(~np.isfinite(delays)):
        missing = int(np.sum(~np.isfinite(delays)))
        raise TrimError(f"{missing} reference edges have no sample edge after them")
    if np.any(delays >= period):
        raise TrimError(f"a sample edge came {delays.max() * 1e12:.0f} ps after its reference edge, a period or more")
    return delays


def trim_figures(codes, delays):
    """Range, step and offset figures in ps from the delay (s) measured at each trim code."""
    codes = [int(code) for code in codes]
    delays = np.asarray(delays, dtype=float)
    if len(codes) != delays.size:
        raise TrimError(f"{len(codes)} codes for {delays.size} delays")
    if len(set(codes)) != len(codes):
        raise TrimError("a trim code appears twice")
    table = dict(zip(codes, delays * 1e12))
    ends = [coarse + fine for coarse in range(0, 256, FINE) for fine in (0, FINE - 1)]
    for code in [*ends, *CARRY_CODES, *(code - 1 for code in CARRY_CODES)]:
        if code not in table:
            raise TrimError(f"trim code {code} was not measured")

    carry_steps = [table[code] - table[code - 1] for code in CARRY_CODES]
    mean_steps = [(table[coarse + FINE - 1] - table[coarse]) / (FINE - 1) for coarse in range(0, 256, FINE)]
    coarse_steps = [table[code] - table[code - FINE] for code in ends if code >= FINE]
    # how far the top of one coarse code's fine sweep reaches past the bottom of the next
    overlaps = [table[coarse + FINE - 1] - table[coarse + FINE] for coarse in range(0, 256 - FINE, FINE)]
    return {
        "range_ps": table[255] - table[0],
        "delay0_ps": table[0],
        "delay_max_ps": table[255],
        "coarse_step_min_ps": min(coarse_steps),
        "coarse_step_max_ps": max(coarse_steps),
        "fine_carry_step_min_ps": min(carry_steps),
        "fine_carry_step_max_ps": max(carry_steps),
        "fine_mean_step_min_ps": min(mean_steps),
        "fine_mean_step_max_ps": max(mean_steps),
        "overlap_min_ps": min(overlaps),
    }


def decisions(samp_rises, early_edges, early_levels, expected):
    """Worst settling time (ps) of early after each sample edge, and how many cycles ended on the wrong value.

    early_levels is early's value (0 or 1) just before the next reference edge, as the logic captures it.
    A cycle whose early edge is missing counts as wrong, so the figure needs early to toggle every cycle."""
    samp_rises = np.asarray(samp_rises, dtype=float)
    early_levels = np.asarray(early_levels)
    expected = np.asarray(expected)
    if not samp_rises.size == early_levels.size == expected.size:
        raise TrimError(f"{samp_rises.size} sample edges, {early_levels.size} captured values, {expected.size} expected")
    if samp_rises.size == 0:
        raise TrimError("no sample edges to judge the detector on")
    found = nearest_after(early_edges, samp_rises)
    following = np.append(samp_rises[1:], np.inf)
    settled = np.isfinite(found) & (found < following)
    wrong = int(np.sum(~settled | (early_levels != expected)))
    if not np.any(settled):
        raise TrimError("early never moved after a sample edge")
    return float(np.max((found - samp_rises)[settled]) * 1e12), wrong


def cycles(wave):
    """Supply (V), reference edges, the trim code and sample delay (s) of every cycle, and the cycles that end
    a code."""
    time = wave["time"]
    vdd = float(np.median(wave["v(vdd)"]))
    ref_rises = crossings(time, wave["v(ref_buf)"], vdd / 2, "rise")
    samp_rises = crossings(time, wave["v(samp_clk)"], vdd / 2, "rise")
    if ref_rises.size < 2:
        raise TrimError(f"{ref_rises.size} reference edges in the whole transient")
    spacing = np.diff(ref_rises)
    if np.any(np.abs(spacing - PERIOD) > 0.01 * PERIOD):
        raise TrimError(f"reference edges {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns apart, "
                        f"not one {PERIOD * 1e9:g} ns period")

    codes = applied_codes(time, [wave[f"v(trim{bit})"] for bit in range(BITS)], ref_rises, vdd)
    return vdd, ref_rises, codes, last_of_each(codes), edge_delays(ref_rises, samp_rises)


def detector(wave, vdd, ref_rises, delays, kept):
    """Worst decision time (ps) and wrong decisions over the kept cycles.

    The detector must follow the sign of its input at the reference edge, which the deck flips every cycle."""
    time = wave["time"]
    early_edges = crossings(time, wave["v(early)"], vdd / 2, "both")
    samp_used = ref_rises + delays
    sense = np.interp(ref_rises, time, wave["v(div2_p)"] - wave["v(div2_n)"])
    expected = (sense > 0).astype(int)
    capture = np.append(ref_rises[1:], time[-1]) - CAPTURE
    levels = (np.interp(capture, time, wave["v(early)"]) > vdd / 2).astype(int)
    return decisions(samp_used[kept], early_edges, levels[kept], expected[kept])


def analyse(wave):
    vdd, ref_rises, codes, kept, delays = cycles(wave)
    figures = trim_figures(codes[kept], delays[kept])
    figures["decide_ps"], figures["wrong_decisions"] = detector(wave, vdd, ref_rises, delays, kept)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(read_wave(Path(folder) / "trim.txt"))
    except (TrimError, MeasureError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
