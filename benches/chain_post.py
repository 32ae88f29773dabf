#!/usr/bin/env python3
"""chain bench: clk_log's period in tank cycles, shortest and longest, after the chain has started."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane.measure import MeasureError, crossings  # noqa: E402
from turvane.spice import SimulationError, read_columns  # noqa: E402

COLUMNS = ("v(tank_p)", "v(tank_n)", "v(vdd)", "v(rst)", "v(clk_log)")
START = 40e-9
LEAST_CYCLES = 4


def divisions(t, tank, clock, vdd, start=START):
    """clk_log periods after start, each in tank periods (the tank's mean period over the same span)."""
    tank_rises = crossings(t, tank, 0.0, "rise")
    clock_rises = crossings(t, clock, vdd / 2, "rise")
    tank_rises = tank_rises[tank_rises >= start]
    clock_rises = clock_rises[clock_rises >= start]
    if tank_rises.size < 2:
        raise MeasureError("the tank does not run after the start")
    if clock_rises.size < LEAST_CYCLES + 1:
        raise MeasureError(f"clk_log rose {clock_rises.size} times after {start * 1e9:.0f} ns, "
                           f"fewer than the {LEAST_CYCLES + 1} needed")
    tank_period = (tank_rises[-1] - tank_rises[0]) / (tank_rises.size - 1)
    return np.diff(clock_rises) / tank_period


def analyse(path):
    try:
        wave = read_columns(path, COLUMNS)
    except SimulationError as error:
        raise MeasureError(f"can't read the chain run: {error}") from error
    vdd = float(np.median(wave["v(vdd)"]))
    if np.any(wave["v(rst)"][wave["time"] >= START] > vdd / 2):
        raise MeasureError("rst is high after the start, with the sync request held low")
    periods = divisions(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], wave["v(clk_log)"], vdd)
    return {"division_min": float(periods.min()), "division_max": float(periods.max()),
            "clk_log_cycles": int(periods.size)}


def analysis_seconds(log):
    """ngspice's own analysis time from the run's log, printed by 'rusage time'."""
    try:
        found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", Path(log).read_text(), re.MULTILINE)
        return float(found[-1])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"can't read the analysis time from {log}: {error}") from error


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("chain bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(Path(folder) / "chain.txt")
        figures["cpu_s"] = analysis_seconds(Path(folder) / "run.log")
    except MeasureError as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
