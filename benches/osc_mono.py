#!/usr/bin/env python3
"""osc_mono bench: every fine code in place at the coarse code nearest 4.0 GHz, one mismatch sample a run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import tank  # noqa: E402
from turvane.measure import MeasureError  # noqa: E402
from turvane.spice import ROOT, Corner, SimulationError, cpu_seconds, read_table, run_deck  # noqa: E402

DECK = ROOT / "benches" / "osc_mono.spice"
TARGET_HZ = 4.0e9
FINE_CODES = 2 ** tank.FINE_BITS
COARSE_CODES = 2 ** tank.COARSE_BITS
SEARCH_FINE = FINE_CODES // 2
# the corners land on coarse 7 to 16, about 20 to 29 MHz a code apart near 4.0 GHz
SEARCH_START = 12
SEARCH_SLOPE = -24e6

# sweep timing, as in the deck's counter
# A fine code's frequency settles over several nanoseconds after each step, and it must be read within a
# tenth of the smallest step of its settled value. Against the last 6 ns of 30 ns a code (ss_hot, schematic,
# seed 1, reading the last 3 ns), ordinary codes needed 11 ns, code 16 needed 12.5 ns and code 32, after
# the carry that switches 63 units, needed 20 ns and has a 7 ns tail, so the counter holds codes 16, 32
# and 48 longer. Code 0 came within a tenth of a step 50 ns after the kick and had settled by 65 ns.
# A 3 ns window read the steady tank within 0.02 MHz at tt but scattered by 0.03 MHz at ff_cold, where
# a tenth of a step is 0.05 MHz, so the window is 4 ns and the dwell half a nanosecond longer.
LEAD = 60e-9
DWELL = 12e-9
HOLD = 14e-9
HOLD_EVERY = 16
WINDOW = 4e-9
SHIFT = 1e-9
STEP = 5e-12


class SweepError(ValueError):
    """Frequencies that can't give the sweep's figures."""


# coarse search
# The osc bench's own deck and timing read the middle fine code at a few coarse codes until two neighbouring
# codes bracket 4.0 GHz. The second code comes from a typical slope and each later one from the straight
# line through the two readings nearest 4.0 GHz, so a search reads two to four codes.

def next_coarse(readings, target=TARGET_HZ):
    """The next coarse code to read at the middle fine code, or None once the nearest code to target is known.

    readings maps coarse codes to frequencies (Hz). A higher coarse code must read a lower frequency."""
    if not readings:
        return SEARCH_START
    codes = sorted(readings)
    values = [_frequency(readings[code], f"coarse {code}") for code in codes]
    for low, high, f_low, f_high in zip(codes, codes[1:], values, values[1:]):
        if f_high >= f_low:
            raise SweepError(f"coarse {high} reads {f_high / 1e9:.6f} GHz, not below coarse {low} "
                             f"({f_low / 1e9:.6f} GHz)")
    if values[0] < target and codes[0] == 0 or values[-1] > target and codes[-1] == COARSE_CODES - 1:
        return None
    for low, high, f_low, f_high in zip(codes, codes[1:], values, values[1:]):
        if f_low >= target >= f_high and high == low + 1:
            return None

    # straight line through the two readings nearest the target, or the typical slope from the first, one code
    # past any code already read
    if len(codes) == 1:
        first, slope = 0, SEARCH_SLOPE
    else:
        order = np.argsort(np.abs(np.asarray(values) - target))
        first, second = sorted(order[:2])
        slope = (values[second] - values[first]) / (codes[second] - codes[first])
    guess = int(round(codes[first] + (target - values[first]) / slope))
    guess = min(max(guess, 0), COARSE_CODES - 1)
    below = [code for code, value in zip(codes, values) if value >= target]
    above = [code for code, value in zip(codes, values) if value < target]
    floor = max(below) + 1 if below else 0
    ceiling = min(above) - 1 if above else COARSE_CODES - 1
    return min(max(guess, floor), ceiling)


def nearest_coarse(readings, target=TARGET_HZ):
    """The coarse code whose reading lies nearest target, once next_coarse has nothing left to read."""
    if not readings:
        raise SweepError("no coarse code was read")
    if next_coarse(readings, target) is not None:
        raise SweepError(f"the readings at coarse {sorted(readings)} do not bracket {target / 1e9:g} GHz")
    return min(readings, key=lambda code: abs(_frequency(readings[code], f"coarse {code}") - target))


def search_coarse(corner, folder):
    """Coarse code nearest TARGET_HZ at the middle fine code, and its readings, from the osc bench's deck."""
    readings = {}
    while (code := next_coarse(readings)) is not None:
        if code in readings or len(readings) >= COARSE_CODES:
            raise SweepError(f"the coarse search does not end (coarse {code} after {sorted(readings)})")
        readings[code] = tank.waveform_figures(*tank.run_code(corner, folder, (code, SEARCH_FINE)))[0]
    return nearest_coarse(readings), readings


# fine sweep

def code_windows(lead=LEAD, dwell=DWELL, hold=HOLD, window=WINDOW, shift=0.0):
    """(start, stop) of each fine code's read window, the last part of its time in the deck's counter, moved shift
    earlier. Code n runs until lead + (n+1)*dwell + hold*floor(n/16)."""
    if not 0 < window <= dwell - shift or shift < 0 or hold < 0:
        raise SweepError(f"a {window * 1e9:g} ns window {shift * 1e9:g} ns from the end does not fit a "
                         f"{dwell * 1e9:g} ns dwell")
    codes = np.arange(FINE_CODES)
    stops = lead + dwell * (codes + 1) + hold * (codes // HOLD_EVERY) - shift
    return list(zip(stops - window, stops))


def read_codes(table, windows, path=""):
    """[(frequency, swing, core current)] for each window of one written sweep table."""
    columns = list(table)
    if len(columns) < 3:
        raise SimulationError(f"{path} holds {len(columns)} columns, expected time, voltage and current")
    time = table[columns[0]]
    if time[-1] < windows[-1][1] - 2 * STEP:
        raise SimulationError(f"{path} stops at {time[-1] * 1e9:.3f} ns, before the last window ends")
    results = []
    for code, (start, stop) in enumerate(windows):
        inside = (time >= start) & (time <= stop)
        part = {name: values[inside] for name, values in table.items()}
        results.append(tank.waveform_figures(part, f"{path} fine {code}"))
    return results


def sweep_figures(frequencies):
    """monotonic (1 or 0), the smallest and largest fine steps (MHz) and the code after the smallest step."""
    if len(frequencies) != FINE_CODES:
        raise SweepError(f"{len(frequencies)} frequencies, expected one for each of {FINE_CODES} fine codes")
    values = np.array([_frequency(value, f"fine {code}") for code, value in enumerate(frequencies)])
    steps = values[:-1] - values[1:]
    smallest = int(np.argmin(steps))
    return {
        "monotonic": int(np.all(steps > 0)),
        "fine_step_min_mhz": float(steps[smallest]) / 1e6,
        "fine_step_max_mhz": float(np.max(steps)) / 1e6,
        "fine_step_min_code": smallest + 1,
    }


def _frequency(value, where):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise SweepError(f"frequency at {where} is not a number: {value!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise SweepError(f"frequency at {where} is {value}, not a positive number")
    return value


def main():
    try:
        corner = Corner()
        folder = corner.folder / "osc_mono"
        coarse, readings = search_coarse(corner, folder / "search")
        search_cpu = cpu_seconds()
        values = {"coarse": coarse, "lead": LEAD, "dwell": DWELL, "hold": HOLD, "step": STEP}
        run = run_deck(DECK, corner, values, folder / f"sweep_{coarse}")
        table = read_table(run / "waves")
        results = read_codes(table, code_windows(), run / "waves")
        earlier = read_codes(table, code_windows(shift=SHIFT), run / "waves")
        figures = sweep_figures([frequency for frequency, _, _ in results])
    except (SimulationError, SweepError, MeasureError) as error:
        print(f"osc_mono bench failed: {error}", file=sys.stderr)
        return 1

    for code in sorted(readings):
        print(f"coarse {code} at fine {SEARCH_FINE}: {readings[code] / 1e9:.6f} GHz", file=sys.stderr)
    for code, (frequency, swing, current) in enumerate(results):
        print(f"fine {code}: {frequency / 1e9:.7f} GHz, {swing:.4f} V, {current * 1e3:.4f} mA", file=sys.stderr)
    figures["coarse"] = coarse
    figures["f_fine0_ghz"] = results[0][0] / 1e9
    figures["f_fine63_ghz"] = results[-1][0] / 1e9
    # largest change of a code's reading when its window is moved SHIFT earlier
    figures["late_move_mhz"] = max(abs(late[0] - early[0]) for late, early in zip(results, earlier)) / 1e6
    figures["search_cpu_s"] = search_cpu
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
