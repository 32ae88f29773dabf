#!/usr/bin/env python3
"""osc bench: coarse and fine sweeps of the free-running oscillator at the corner that signoff gives."""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import tank  # noqa: E402
from turvane.measure import MeasureError  # noqa: E402
from turvane.spice import Corner, SimulationError  # noqa: E402


def cpu_seconds():
    """User and system CPU seconds of the ngspice runs that this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        corner = Corner()
        codes = tank.sweep_codes()
        results = tank.simulate(corner, corner.folder / "osc", codes)
        sweep_cpu = cpu_seconds()
        table = {code: result[0] for code, result in zip(codes, results)}
        figures = tank.tuning_figures(table)
        drift, pushing, _, stress_v, stress_device = tank.long_figures(corner, corner.folder / "osc", tank.MID_CODE)
    except (SimulationError, ValueError, MeasureError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    # per-code record for the loop and model benches' authors
    with open(corner.folder / "osc_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "frequency_hz", "swing_v", "core_a"])
        for code, (frequency, swing, current) in zip(codes, results):
            writer.writerow([*code, f"{frequency:.9g}", f"{swing:.5g}", f"{current:.5g}"])

    _, swing, current = results[codes.index(tank.MID_CODE)]
    figures["swing_v"] = swing
    figures["core_ma"] = current * 1e3
    # late drift at the middle code against the fine steps of the middle coarse code, raw frequencies
    middle_steps = [table[(16, fine)] - table[(16, fine + 1)] for fine in range(63)]
    figures["drift_mhz"] = drift / 1e6
    figures["drift_fine_steps"] = abs(drift) / float(np.median(middle_steps))
    figures["pushing_mhz_per_10mv"] = pushing / 1e6
    # largest voltage across two terminals of any core or bank device, at the middle code
    figures["terminal_max_v"] = stress_v
    figures["cpu_s_per_code"] = sweep_cpu / len(codes)
    figures["cpu_s"] = cpu_seconds()
    print(f"largest terminal voltage on {stress_device}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
