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


def edges_from_phase(t, theta, frequency):
    """Times where the phase frequency*t + theta (cycles) crosses a whole number: the fitted oscillator's rising edges."""
    t = np.asarray(t, dtype=float)
    phase = frequency * t + np.asarray(theta, dtype=float)
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the oscillator phase does not rise steadily")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, t)


def phase_at(mark, zero_crossings, frequency):
    """Tank phase in cycles, modulo a half cycle, that the given crossings put at mark on a free-running tank.

    Every crossing (both edges, half a period apart) gives one estimate; their circular mean is kept."""
    zero_crossings = np.asarray(zero_crossings, dtype=float)
    if zero_crossings.size < 3:
        raise MeasureError(f"a phase needs at least three zero crossings, got {zero_crossings.size}")
    estimates = ((mark - zero_crossings) * frequency) % 0.5
    return float(np.angle(np.mean(np.exp(4j * np.pi * estimates))) / (4 * np.pi)) % 0.5


def corrections(t, v, centres, references, frequency, before=(2.0e-9, 0.15e-9), late=(2.1e-9, 0.1e-9), least=6):
    """(arrival phase, phase step) of each pulse, in cycles, from the tank's zero crossings before it and in the
    window late[0] to late[1] before the first reference edge after it.

    The arrival phase is taken modulo a half cycle, and a positive step moves the tank's edges earlier. A pulse
    leaves the tank running fast for 3 to 6 ns while its swing recovers, so the step is read just before the next
    reference edge, and a pulse with no reference edge after it is left out. Fewer than least pulses fail."""
    zero = crossings(t, v, 0.0, "both")
    references = np.sort(np.asarray(references, dtype=float))
    arrivals, steps = [], []
    for centre in np.asarray(centres, dtype=float):
        following = references[references > centre]
        if following.size == 0:
            continue
        early = zero[(zero >= centre - before[0]) & (zero <= centre - before[1])]
        recovered = zero[(zero >= following[0] - late[0]) & (zero <= following[0] - late[1])]
        if early.size < 3 or recovered.size < 3 or following[0] - late[0] <= centre:
            continue
        arrival = phase_at(centre, early, frequency)
        arrivals.append(arrival)
        steps.append(float(wrap(phase_at(centre, recovered, frequency) - arrival)))
    if len(arrivals) < least:
        raise MeasureError(f"only {len(arrivals)} pulses had free tank cycles before them and before the next "
                           "reference edge")
    return np.array(arrivals), np.array(steps)


def correction_terms(arrivals, steps):
    """Offset, sine and cosine terms (cycles) of step = offset + sine*sin(4 pi arrival) + cosine*cos(4 pi arrival)."""
    arrivals = np.asarray(arrivals, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if arrivals.shape != steps.shape or arrivals.size < 3:
        raise MeasureError("a correction fit needs at least three pulses with one step each")
    angle = 4 * np.pi * arrivals
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the pulses' arrival phases do not spread over the tank cycle")
    terms, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    return tuple(float(term) for term in terms)


def lock_ranges(terms, rate):
    """Lock ranges (Hz) below and above the free-running frequency that a correction curve allows, with a pulse
    rate (Hz) of the free-running frequency over 32.

    With the reference low, the tank gains about Δf/rate cycles a period and a pulse must take them back, so
    that side reaches the curve's most negative step. With the reference high it reaches the most positive."""
    offset, sine, cosine = terms
    amplitude = float(np.hypot(sine, cosine))
    return max(0.0, (amplitude - offset) * rate), max(0.0, (amplitude + offset) * rate)


def threshold(gate, current):
    """Threshold voltage by linear extrapolation at the largest transconductance of a small-drain-voltage sweep."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gate.size < 5 or gate.shape != current.shape or np.any(np.diff(gate) <= 0):
        raise MeasureError("a threshold needs a rising gate sweep of at least five points with a current each")
    slope = np.gradient(current, gate)
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise MeasureError("the switch current never rises with its gate")
    return float(gate[peak] - current[peak] / slope[peak])


def gate_figures(t, v, level, vdd):
    """Median peak (V), and median time above level (s), of the high pulses of a gate waveform."""
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    peaks, above = [], []
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    for rise in rises:
        fall = falls[falls > rise]
        if fall.size == 0:
            break
        inside = (t >= rise - 100e-12) & (t <= fall[0] + 100e-12)
        peaks.append(float(np.max(v[inside])))
        up = crossings(t[inside], v[inside], level, "rise")
        down = crossings(t[inside], v[inside], level, "fall")
        above.append(float(down[-1] - up[0]) if up.size and down.size and down[-1] > up[0] else 0.0)
    if not peaks:
        raise MeasureError("no whole pulse in the gate waveform")
    return float(np.median(peaks)), float(np.median(above))


def stable_phase(terms, drift, nearest=False):
    """Arrival phase (cycles, modulo a half) at which a pulse's correction cancels a drift of drift cycles a period.

    The correction must equal -drift there and fall with the phase, so that the lock is stable. Where the
    curve never reaches -drift this returns None, or with nearest the phase of the curve's extreme on that side."""
    offset, sine, cosine = terms
    amplitude = float(np.hypot(sine, cosine))
    if amplitude == 0:
        return None
    level = (-drift - offset) / amplitude
    if abs(level) > 1:
        if not nearest:
            return None
        level = float(np.clip(level, -1.0, 1.0))
    # step = offset + amplitude*sin(4 pi phase + shift); the falling side is where the cosine is negative
    shift = float(np.arctan2(cosine, sine))
    return float((np.pi - np.arcsin(level) - shift) / (4 * np.pi)) % 0.5
