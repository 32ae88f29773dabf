"""Injection figures from transistor runs, and edges of the fitted oscillator's phase."""

import numpy as np

from .measure import MeasureError, crossings


def wrap(value, period=0.5):
    """value folded into [-period/2, period/2)."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def pulses(t, v, vdd):
    """Centres and widths (integral of v/vdd) of the high pulses of v."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    centres, widths = [], []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        fall = after[0]
        centres.append((rise + fall) / 2)
        inside = (t > rise - (fall - rise)) & (t < fall + (fall - rise))
        level = np.clip(v[inside] / vdd, 0.0, 1.0)
        widths.append(float(np.trapezoid(level, t[inside])))
    if not centres:
        raise MeasureError("no whole pulse in the waveform")
    return np.array(centres), np.array(widths)


def tank_phase(marks, zero_crossings):
    """Tank phase in cycles, modulo a half cycle, at each mark: the time since the last zero crossing over a period."""
    zero_crossings = np.asarray(zero_crossings, dtype=float)
    marks = np.asarray(marks, dtype=float)
    index = np.searchsorted(zero_crossings, marks) - 1
    if np.any(index < 1) or np.any(index + 1 >= zero_crossings.size):
        raise MeasureError("a mark lies outside the tank's zero crossings")
    half = zero_crossings[index + 1] - zero_crossings[index]
    return 0.5 * (marks - zero_crossings[index]) / half


def pull_strength(errors, smallest=0.01):
    """Small-signal share of a phase error that one pulse removes, from successive errors in cycles.

    A pulse maps an error e to e - alpha/(4 pi) sin(4 pi e), so each pair gives alpha; the median is kept.
    """
    errors = wrap(errors)
    found = []
    for before, after in zip(errors[:-1], errors[1:]):
        if abs(before) >= smallest and abs(before) < 0.24:
            found.append(4 * np.pi * (before - after) / np.sin(4 * np.pi * before))
    if len(found) < 2:
        raise MeasureError(f"only {len(found)} pulses had an error above {smallest} cycles to fit the pull")
    return float(np.median(found))


def edges_from_phase(t, theta, frequency):
    """Times where the phase frequency*t + theta (cycles) crosses a whole number: the fitted oscillator's rising edges."""
    t = np.asarray(t, dtype=float)
    phase = frequency * t + np.asarray(theta, dtype=float)
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the oscillator phase does not rise steadily")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, t)
