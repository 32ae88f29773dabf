#!/usr/bin/env python3
"""div bench: toggle limits of the CML divide-by-2 and the TSPC stage from the sweep's wrdata files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane.measure import MeasureError, crossings  # noqa: E402
from turvane.spice import SimulationError, read_columns  # noqa: E402

SETTLE = 4e-9
NOMINAL_GHZ = 4.0
COLUMNS = ("v(tank_p)", "v(tank_n)", "v(xdiv2.ck_p)", "v(xdiv2.ck_n)", "v(div2_p)", "v(div2_n)",
           "v(div2)", "v(div4)", "v(clock)", "v(tspc_q)", "i(vdd_cml)", "v(vdd)")
TAIL = "@m.xdiv2.x{latch}.xmtail.msky130_fd_pr__nfet_01v8[vdsat]"
LATCHES = ("master", "slave")
TAIL_COLUMNS = tuple(name for latch in LATCHES for name in (f"v(xdiv2.x{latch}.tail)", TAIL.format(latch=latch)))
# The tank runs from 3.44 to 4.33 GHz over the corners, so these steps hold it.
BAND_GHZ = (3.0, 4.5)


def read_sweep(path):
    """One wrdata file as a dict of columns, with time under 'time'."""
    try:
        return read_columns(path, COLUMNS + TAIL_COLUMNS)
    except SimulationError as error:
        raise MeasureError(f"can't read the sweep file: {error}") from error


def divides(t, clock, out, clock_level, out_level, start=SETTLE, tolerance=0.1, rails=None):
    """True when out has one rising edge for every two clock cycles after start, each period within tolerance.

    With rails = (low, high), every output cycle must also reach below low and above high.
    """
    clock_edges = crossings(t, clock, clock_level, "rise")
    out_edges = crossings(t, out, out_level, "rise")
    clock_edges = clock_edges[clock_edges >= start]
    out_edges = out_edges[out_edges >= start]
    if clock_edges.size < 9 or out_edges.size < 4:
        return False
    clock_period = np.median(np.diff(clock_edges))
    periods = np.diff(out_edges)
    if np.any(np.abs(periods / (2 * clock_period) - 1) > tolerance):
        return False
    if rails is not None:
        for begin, end in zip(out_edges[:-1], out_edges[1:]):
            cycle = out[(t >= begin) & (t < end)]
            if cycle.size == 0 or cycle.min() > rails[0] or cycle.max() < rails[1]:
                return False
    # every clock edge in the span of out's edges is counted, so a slip of one cycle shows
    inside = np.count_nonzero((clock_edges >= out_edges[0]) & (clock_edges < out_edges[-1]))
    return inside == 2 * periods.size


def tail_margin(t, wave, start=SETTLE):
    """Smallest VDS - VDSAT of either latch tail after start, and the larger of the two tails' mean margins.

    The tail's source is on vss, so its drain voltage is its VDS."""
    late = t >= start
    if np.count_nonzero(late) < 10:
        raise MeasureError("the run is too short to read the latch tails")
    smallest, means = [], []
    for latch in LATCHES:
        margin = wave[f"v(xdiv2.x{latch}.tail)"][late] - wave[TAIL.format(latch=latch)][late]
        if not np.all(np.isfinite(margin)):
            raise MeasureError(f"the {latch} latch's tail margin is not a number")
        smallest.append(float(np.min(margin)))
        means.append(float(np.mean(margin)))
    return min(smallest), min(means)


def band_top(results):
    """Highest frequency of the passing run that starts at the lowest frequency; 0 if that fails."""
    top = 0.0
    for frequency, passed in sorted(results):
        if not passed:
            break
        top = frequency
    return top


def analyse(folder):
    folder = Path(folder)
    files = sorted(folder.glob("sweep_*"))
    if not files:
        raise MeasureError(f"{folder}: no sweep_* files, so the deck did not run its sweep")
    cml, tspc, nominal, margins = [], [], None, []
    for path in files:
        try:
            frequency = float(path.name.split("_", 1)[1]) * 1e9
        except ValueError as error:
            raise MeasureError(f"{path}: name does not carry the input frequency in GHz") from error
        wave = read_sweep(path)
        t = wave["time"]
        # the supply itself, since the shaped clock falls short of it at the top of the sweep
        vdd = float(np.mean(wave["v(vdd)"]))
        tank = wave["v(tank_p)"] - wave["v(tank_n)"]
        div2_diff = wave["v(div2_p)"] - wave["v(div2_n)"]
        rails = (0.2 * vdd, 0.8 * vdd)
        ok = (divides(t, tank, div2_diff, 0.0, 0.0)
              and divides(t, tank, wave["v(div2)"], 0.0, vdd / 2, rails=rails)
              and divides(t, wave["v(div2)"], wave["v(div4)"], vdd / 2, vdd / 2, rails=rails))
        cml.append((frequency, ok))
        tspc_ok = divides(t, wave["v(clock)"], wave["v(tspc_q)"], vdd / 2, vdd / 2, rails=rails)
        tspc.append((0.75 * frequency, tspc_ok))
        if BAND_GHZ[0] * 1e9 - 1e6 < frequency < BAND_GHZ[1] * 1e9 + 1e6:
            margins.append(tail_margin(t, wave))
        if abs(frequency - NOMINAL_GHZ * 1e9) < 1e6:
            nominal = (t, wave, ok)
    if nominal is None:
        raise MeasureError(f"{folder}: the sweep lacks its {NOMINAL_GHZ} GHz step")

    t, wave, ok = nominal
    late = t >= SETTLE
    ck_p, ck_n = wave["v(xdiv2.ck_p)"][late], wave["v(xdiv2.ck_n)"][late]
    tank_p = wave["v(tank_p)"][late]
    div2_p, div2_n = wave["v(div2_p)"][late], wave["v(div2_n)"][late]
    tank_peak = (np.max(tank_p) - np.min(tank_p)) / 2
    ck_peak = (np.max(ck_p) - np.min(ck_p)) / 2
    figures = {
        "cml_max_ghz": band_top(cml) / 1e9,
        "tspc_max_ghz": band_top(tspc) / 1e9,
        "divides_4g": float(ok),
        "tank_peak_v": tank_peak,
        "ck_bias_v": float(np.mean((ck_p + ck_n) / 2)),
        "ck_peak_v": ck_peak,
        "coupling_ratio": ck_peak / tank_peak,
        "div2_cm_v": float(np.mean((div2_p + div2_n) / 2)),
        "div2_swing_v": float((np.max(div2_p - div2_n) - np.min(div2_p - div2_n)) / 2),
        "div_idd_ma": float(-np.mean(wave["i(vdd_cml)"][late]) * 1e3),
        "latch_margin_mv": min(low for low, _ in margins) * 1e3,
        "latch_mean_margin_mv": min(mean for _, mean in margins) * 1e3,
    }
    return figures, cml, tspc


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("div bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, cml, tspc = analyse(folder)
    except MeasureError as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1
    print("cml sweep: " + " ".join(f"{f / 1e9:.2f}{'+' if ok else '-'}" for f, ok in cml))
    print("tspc sweep: " + " ".join(f"{f / 1e9:.2f}{'+' if ok else '-'}" for f, ok in tspc))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
