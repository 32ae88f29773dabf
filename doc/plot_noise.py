#!/usr/bin/env python3
"""Generates the phase-noise plot by source from a noise bench run: plot_noise.py PHASE_NOISE_CSV PNG [TITLE]."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIXED = ("offset_hz", "free_rad2_per_hz", "locked_rad2_per_hz")


def read(path):
    """Offsets (Hz) and {name: one-sided phase noise in rad^2/Hz} from the bench's phase_noise.csv."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or tuple(rows[0][:3]) != FIXED:
        raise ValueError(f"{path} is not a noise bench phase_noise.csv")
    try:
        values = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from error
    if values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)) or np.any(values[:, 1:] < 0):
        raise ValueError(f"{path} holds a short row, or a value that is not a finite density")
    return values[:, 0], {name: values[:, index] for index, name in enumerate(rows[0]) if index > 0}


def plot(offsets, curves, png, title):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)

    # L(f) is half the one-sided phase noise
    def level(values):
        return 10 * np.log10(np.maximum(values, 1e-30) / 2)

    axes.semilogx(offsets, level(curves["free_rad2_per_hz"]), "k--", label="free-running")
    axes.semilogx(offsets, level(curves["locked_rad2_per_hz"]), "k-", linewidth=2, label="locked")
    for name, values in curves.items():
        if name in FIXED:
            continue
        if np.max(values) > 1e-3 * np.max(curves["locked_rad2_per_hz"]):
            axes.semilogx(offsets, level(values), label=f"locked, {name}")
    axes.axvspan(10e3, 62.5e6, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -40)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("title", nargs="?", default="oscillator phase noise by source, estimate")
    arguments = parser.parse_args()
    try:
        offsets, curves = read(arguments.csv)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    plot(offsets, curves, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
