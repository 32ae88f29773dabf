"""Reference sidebands of a locked clock, from a fixed window of whole reference periods."""

import numpy as np

from .measure import MeasureError, _checked, crossings

# bins a reference period, about 1 ps at 125 MHz
POINTS_PER_PERIOD = 8192


def window(size):
    """Periodic Hann window of size points.

    With a whole number of reference periods every line of a locked clock falls on a bin, and the Hann
    window spreads each line over one bin either side only, so the carrier never leaks into a sideband
    that lies the window's number of periods away."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)


def bin_means(t, v, bounds):
    """Means of the piecewise-linear v between successive bounds, integrated exactly.

    Averaging rather than sampling keeps an edge's position inside a bin, which a sharp edge on a coarse
    grid would otherwise round to the grid."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    index = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, t.size - 2)
    into = bounds - t[index]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    at_bounds = area[index] + v[index] * into + slope * into ** 2 / 2
    return np.diff(at_bounds) / np.diff(bounds)


def lines(t, v, f_ref, start, periods, ratio=32, points=POINTS_PER_PERIOD):
    """Amplitudes of the carrier at ratio*f_ref and of the lines f_ref below and above it, over periods
    whole reference periods from start."""
    t, v = _checked(t, v)
    if periods < 2 or int(periods) != periods:
        raise MeasureError(f"the window needs a whole number of at least two reference periods, got {periods}")
    if f_ref <= 0 or ratio < 2:
        raise MeasureError("the reference frequency and the ratio must be positive, the ratio at least 2")
    periods = int(periods)
    stop = start + periods / f_ref
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s runs outside the waveform "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    size = periods * points
    samples = bin_means(t, v, start + np.arange(size + 1) / (points * f_ref))
    samples = samples - np.mean(samples)
    spectrum = np.abs(np.fft.rfft(samples * window(size)))
    carrier = ratio * periods
    return float(spectrum[carrier]), float(spectrum[carrier - periods]), float(spectrum[carrier + periods])


def spur_dbc(t, v, f_ref, start, periods, ratio=32):
    """Larger of the two sidebands at f_ref from the carrier, in dB below the carrier."""
    carrier, lower, upper = lines(t, v, f_ref, start, periods, ratio)
    if carrier <= 0:
        raise MeasureError("the waveform has no carrier at the ratio times the reference")
    worst = max(lower, upper)
    if worst <= 0:
        raise MeasureError("both sidebands are exactly zero, which no simulated clock gives")
    return float(20 * np.log10(worst / carrier))


def cycle_counts(t, v, level, f_ref, start, periods):
    """Rising crossings of level in each of periods reference periods from start."""
    edges = crossings(t, v, level, "rise")
    bounds = start + np.arange(int(periods) + 1) / f_ref
    return np.diff(np.searchsorted(edges, bounds))


def edge_phase(t, v, level, f_ref, start, periods, ratio=32):
    """Mean phase (s, modulo one carrier period) of the rising crossings over periods reference periods from
    start, against the grid of the reference."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges < start + periods / f_ref)]
    if edges.size < ratio:
        raise MeasureError(f"{edges.size} rising edges in the window, fewer than one reference period holds")
    carrier = ratio * f_ref
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - start) * carrier)))
    return float(angle / (2 * np.pi * carrier))


def settling(phases, floor=0.1e-12):
    """Where a phase sampled once a reference period starts to settle, and its time constant, both in
    reference periods.

    A start near the unstable side of the lock first drifts away with growing steps, so the settling
    starts just after the largest change. The time constant comes from the ratio of successive changes after it
    while they stay above floor (s), which keeps the simulator's noise out. A run whose changes never
    rise above floor started at its lock and gives (0, 0). A run still growing at its end raises."""
    changes = np.abs(np.diff(np.asarray(phases, dtype=float)))
    if changes.size < 2 or not np.all(np.isfinite(changes)):
        raise MeasureError("a settling needs at least three finite phases")
    if np.max(changes) < floor:
        return 0, 0.0
    start = int(np.argmax(changes)) + 1
    after = changes[start:]
    below = np.flatnonzero(after < floor)
    large = after[:below[0]] if below.size else after
    if large.size < 2:
        if below.size:
            return start, 0.0
        raise MeasureError("the phase changes are still at their largest at the end of the run")
    ratio = float(np.exp(np.mean(np.log(large[1:] / large[:-1]))))
    if ratio >= 1:
        raise MeasureError(f"the phase changes grow by {ratio:.3g} a period instead of settling")
    return start, float(-1 / np.log(ratio))
