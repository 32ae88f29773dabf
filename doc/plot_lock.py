#!/usr/bin/env python3
"""Draws the loop bench's settling run: plot_lock.py LOOP_FOLDER PNG, with the folder holding settle/."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import injection, lock, measure, spice, vcd  # noqa: E402

RATIO = 32
LOCKED = 4


def settling(folder):
    """Figures of the settling run from its first enabled pulse on: reference edges (s from that pulse), the clk_out
    phase after each (output cycles, from its final value), the fine code's changes (s from that pulse, with the
    code at the pulse first) and the time the logic last entered LOCKED (None if it did not)."""
    folder = Path(folder)
    table = spice.read_table(folder / "waves.txt")
    names = [name for name in table if "theta" in name]
    if len(names) != 1 or "v(ref_src)" not in table or "v(inj_pulse)" not in table:
        raise measure.MeasureError(f"{folder / 'waves.txt'} lacks the fitted phase, the reference or the pulse")
    t = table["time"]
    reference = table["v(ref_src)"]
    vdd = float(reference.max())
    ref_edges = measure.crossings(t, reference, vdd / 2, "rise")
    if ref_edges.size < 3:
        raise measure.MeasureError(f"only {ref_edges.size} reference edges in {folder}")

    changes = vcd.read((folder / "logic.vcd").read_text())
    enable_times, enable_values = vcd.bus(changes, ["inj_en"])
    enabled = [time for time, value in zip(enable_times, enable_values) if value == 1]
    if not enabled:
        raise measure.MeasureError(f"the logic never enabled injection in {folder}")
    centres, _ = injection.pulses(t, table["v(inj_pulse)"], vdd)
    centres = centres[centres > enabled[0]]
    if not centres.size:
        raise measure.MeasureError(f"no enabled pulse in {folder}")
    first = float(centres[0])

    f_ref = 1 / float(np.median(np.diff(ref_edges)))
    out_edges = injection.edges_from_phase(t, table[names[0]], RATIO * f_ref)
    ref_edges = ref_edges[(ref_edges > first) & (ref_edges < out_edges[-1])]
    if ref_edges.size < 2:
        raise measure.MeasureError(f"fewer than two reference edges after the first pulse in {folder}")
    phase = lock.phases(ref_edges, out_edges, RATIO) * RATIO * f_ref

    fine_times, fine_values = vcd.bus(changes, [f"fine{bit}" for bit in range(5, -1, -1)])
    fine_times, fine_values = np.asarray(fine_times), np.asarray(fine_values)
    before = fine_times <= first
    if not before.any():
        raise measure.MeasureError(f"the fine code is unknown at the first pulse in {folder}")
    fine_values = np.append(fine_values[before][-1], fine_values[~before])
    fine_times = np.append(first, fine_times[~before])

    state_times, state_values = vcd.bus(changes, ["state2", "state1", "state0"])
    locked_at = None
    if state_values and state_values[-1] == LOCKED:
        index = len(state_values) - 1
        while index > 0 and state_values[index - 1] == LOCKED:
            index -= 1
        locked_at = state_times[index] - first
    return ref_edges - first, phase - phase[-1], (fine_times - first, fine_values), locked_at


def plot(folder, png, title):
    ref_edges, phase, (fine_times, fine_values), locked_at = settling(folder)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    upper.plot(ref_edges * 1e6, phase * 360, marker=".", markersize=2, linewidth=0.7)
    upper.set_ylabel("clk_out lag from its\nfinal phase (deg)", fontsize=8)
    end = ref_edges[-1] * 1e6
    lower.step(np.append(fine_times, ref_edges[-1]) * 1e6, np.append(fine_values, fine_values[-1]), where="post")
    lower.set_ylabel("fine code", fontsize=8)
    lower.yaxis.set_major_locator(MaxNLocator(integer=True))
    lower.set_xlabel("time from the first enabled pulse (us)")
    for axes in (upper, lower):
        if locked_at is not None:
            axes.axvline(locked_at * 1e6, color="C3", linewidth=0.8, linestyle="--")
        axes.set_xlim(0, end)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    if locked_at is not None:
        upper.text(locked_at * 1e6, upper.get_ylim()[1], " LOCKED", color="C3", fontsize=7, va="top")
    if title:
        upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the loop bench's loop folder, or its settle folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    folder = options.folder / "settle" if (options.folder / "settle").is_dir() else options.folder
    try:
        plot(folder, options.png, options.title)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
