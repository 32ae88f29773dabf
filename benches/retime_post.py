#!/usr/bin/env python3
"""retime bench: clk_log cycles without a reference, the shortest cycle a sync leaves, and device stress."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import stress  # noqa: E402
from turvane.measure import MeasureError, crossings  # noqa: E402
from turvane.spice import SimulationError, read_columns, read_table  # noqa: E402

WINDOW = 300e-9
PHASES = 8
COLUMNS = ("v(vdd)", "v(div2)", "v(ref_buf)", "v(sync_req)", "v(rst)", "v(clk_log)")
STRESSED = ("xretime", "xdiv4", "xdiv8", "xdiv16", "xdiv32", "xdiv64")


def read_case(folder, name):
    """One case's wrdata file as a dict of columns, with time under 'time'."""
    try:
        return read_columns(Path(folder) / name, COLUMNS)
    except SimulationError as error:
        raise MeasureError(f"can't read {name}: {error}") from error


def supply(wave):
    """The settled supply, from the last tenth of the run."""
    vdd = wave["v(vdd)"]
    return float(np.median(vdd[-max(1, vdd.size // 10):]))


def cycles_in(t, clock, level, start, length=WINDOW):
    """Rising crossings of level in [start, start + length); the run must reach past the window."""
    if t[-1] < start + length:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before its window ends at "
                           f"{(start + length) * 1e9:.1f} ns")
    rises = crossings(t, clock, level, "rise")
    return int(np.count_nonzero((rises >= start) & (rises < start + length)))


def ramp_cycles(wave):
    """clk_log cycles in the window that starts when the supply ramp reaches 98% of its final value."""
    t, vdd = wave["time"], supply(wave)
    up = np.flatnonzero(wave["v(vdd)"] >= 0.98 * vdd)
    if up.size == 0:
        raise MeasureError("the supply never reaches its final value")
    return cycles_in(t, wave["v(clk_log)"], vdd / 2, t[up[0]])


def stopped_cycles(wave):
    """clk_log cycles in the window that starts at the last reference rise, which takes the sync request."""
    t, vdd = wave["time"], supply(wave)
    rises = crossings(t, wave["v(ref_buf)"], vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("the reference never rises")
    last = rises[-1]
    if np.interp(last, t, wave["v(sync_req)"]) < vdd / 2:
        raise MeasureError("sync_req is low at the last reference rise, so no sync was requested")
    return cycles_in(t, wave["v(clk_log)"], vdd / 2, last)


def sync_figures(wave):
    """(shortest clk_log cycle, shortest high time, length of the second reset) in seconds.

    Cycles count from the end of the first reset, which aligned the chain, so the start-up from the
    operating point is left out. The second reset must come and end within the run.
    """
    t, vdd = wave["time"], supply(wave)
    rst_rises = crossings(t, wave["v(rst)"], vdd / 2, "rise")
    rst_falls = crossings(t, wave["v(rst)"], vdd / 2, "fall")
    if rst_falls.size == 0:
        raise MeasureError("the first sync reset never ends")
    start = rst_falls[0]
    second = rst_rises[rst_rises > start]
    if second.size == 0:
        raise MeasureError("the second sync request made no reset")
    ends = rst_falls[rst_falls > second[0]]
    if ends.size == 0:
        raise MeasureError("the second sync reset never ends")
    clock = wave["v(clk_log)"]
    rises = crossings(t, clock, vdd / 2, "rise")
    falls = crossings(t, clock, vdd / 2, "fall")
    rises = rises[rises > start]
    if rises.size < 3 or rises[-1] < ends[0]:
        raise MeasureError("clk_log does not run on after the second reset")
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    return float(np.min(np.diff(rises))), float(np.min(highs)), float(ends[0] - second[0])


def terminal_voltage(folder):
    """(volts, device) of the largest voltage across two terminals of a retimer or TSPC device."""
    folder = Path(folder)
    try:
        cells = stress.library((folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text())
        instances = [line for line in (folder / "run.sp").read_text().splitlines()
                     if line.split()[:1] and line.split()[0].lower() in STRESSED]
        found = [device for line in instances for device in stress.devices(cells, line)]
        return stress.largest(read_table(folder / "nodes.txt"), found)
    except (OSError, SimulationError) as error:
        raise MeasureError(f"can't read the node voltages or the netlist: {error}") from error


def analyse(folder):
    figures = {
        "ramp_cycles": ramp_cycles(read_case(folder, "ramp.txt")),
        "stopped_cycles": stopped_cycles(read_case(folder, "stopped.txt")),
    }
    results = [sync_figures(read_case(folder, f"phase_{phase}")) for phase in range(PHASES)]
    cycles, highs, resets = (np.array(column) for column in zip(*results))
    figures["sync_cycle_min_ns"] = float(cycles.min() * 1e9)
    figures["sync_high_min_ns"] = float(highs.min() * 1e9)
    figures["sync_reset_min_ns"] = float(resets.min() * 1e9)
    figures["sync_reset_max_ns"] = float(resets.max() * 1e9)
    volts, device = terminal_voltage(folder)
    figures["terminal_max_v"] = volts
    return figures, device, cycles


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("retime bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, device, cycles = analyse(folder)
    except MeasureError as error:
        print(f"retime bench failed: {error}", file=sys.stderr)
        return 1
    print("shortest cycle at each phase (ns): " + " ".join(f"{value * 1e9:.2f}" for value in cycles))
    print(f"largest terminal voltage on {device}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
