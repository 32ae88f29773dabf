#!/usr/bin/env python3
"""osc bench: coarse and fine sweeps of the free-running oscillator at the corner that signoff gives."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import tank  # noqa: E402
from turvane.spice import Corner, SimulationError  # noqa: E402


def main():
    try:
        corner = Corner()
        codes = tank.sweep_codes()
        results = tank.simulate(corner, corner.folder / "osc", codes)
        table = {code: result[0] for code, result in zip(codes, results)}
        figures = tank.tuning_figures(table)
    except (SimulationError, ValueError) as error:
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
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
