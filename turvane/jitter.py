"""Jitter budget: impulse sensitivity from charge kicks, phase noise from .noise at bias points, and the band's rms."""

import numpy as np

from .measure import MeasureError

BAND = (10e3, 62.5e6)

# a kick's step is read in the last 2 ns before the next kick, after the swing has recovered
LATE = (2.0e-9, 0.1e-9)


class BudgetError(ValueError):
    """A budget term that can't be formed from what was measured."""


def _finite(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.size < least:
        raise BudgetError(f"{name} holds {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{name} holds NaN or infinite values")
    return values


def window_shift(reference, kicked, start, stop, frequency):
    """Mean phase (cycles) by which the kicked run's crossings lead the reference run's between start and stop."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    inside = reference[(reference >= start) & (reference <= stop)]
    moved = kicked[(kicked >= start - 0.25 / frequency) & (kicked <= stop + 0.25 / frequency)]
    if inside.size < 3 or moved.size < 3:
        raise MeasureError(f"fewer than three crossings between {start:.4g} and {stop:.4g} s")
    nearest = moved[np.argmin(np.abs(moved[None, :] - inside[:, None]), axis=1)]
    shift = (inside - nearest) * frequency
    if np.any(np.abs(shift) > 0.2):
        raise MeasureError(f"a crossing moved by {np.max(np.abs(shift)):.3f} cycles, too far for a small kick")
    return float(np.mean(shift))


def kick_steps(reference, kicked, kicks, stop, frequency, late=LATE):
    """Phase step (cycles, positive moves the edges earlier) that each kick leaves, from the zero crossings of a
    run without kicks and of a run with them.

    Each kick's shift is read in the window late[0] to late[1] before the next kick (or before stop), and the
    shift before the first kick is taken off."""
    kicks = _finite("kick times", kicks)
    if np.any(np.diff(kicks) <= late[0]):
        raise BudgetError("kicks must come in order and further apart than the read window")
    if stop <= kicks[-1] + late[0]:
        raise BudgetError("the run stops before the last kick's read window")
    ends = np.append(kicks, stop)
    shifts = [window_shift(reference, kicked, end - late[0], end - late[1], frequency) for end in ends]
    return np.diff(shifts)


def kick_phases(rising, kicks, frequency, before=2e-9):
    """Phase (cycles, 0 to 1 from a rising zero crossing of the tank) at which each kick lands, from the rising
    crossings in the before seconds ahead of it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in _finite("kick times", kicks):
        near = rising[(rising < kick) & (rising >= kick - before)]
        if near.size < 3:
            raise MeasureError(f"fewer than three rising crossings before the kick at {kick:.4g} s")
        estimates = (kick - near) * frequency
        phases.append(float(np.angle(np.mean(np.exp(2j * np.pi * estimates))) / (2 * np.pi)) % 1.0)
    return np.array(phases)


def kick_charges(time, current, centres, half_width):
    """Charge (C) that a kick source delivered within half_width of each kick centre."""
    time = _finite("time", time, 2)
    current = _finite("kick current", current, 2)
    if time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise BudgetError("the kick current needs a rising time axis of its own length")
    charges = []
    for centre in _finite("kick centres", centres):
        if centre - half_width < time[0] or centre + half_width > time[-1]:
            raise BudgetError(f"the kick at {centre:.4g} s lies outside the run")
        inside = (time >= centre - half_width) & (time <= centre + half_width)
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    return np.array(charges)


def sensitivity(steps, charge):
    """Phase moved per unit of differential charge (rad/C) at each kick."""
    if not np.isfinite(charge) or charge == 0:
        raise BudgetError(f"a kick charge of {charge} C")
    return 2 * np.pi * _finite("phase steps", steps) / charge


def linearity(small, large):
    """Largest difference between two sensitivity curves, as a share of the larger curve's rms."""
    small = _finite("small kicks", small, 3)
    large = _finite("large kicks", large, 3)
    if small.shape != large.shape:
        raise BudgetError("the two kick sizes hold different numbers of kicks")
    scale = float(np.sqrt(np.mean(large ** 2)))
    if scale == 0:
        raise BudgetError("the kicks moved no phase")
    return float(np.max(np.abs(small - large)) / scale)


def device_names(names):
    """The names of whole devices among .noise output vectors, leaving out each device's parts."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    kept = []
    for name in names:
        if name.endswith(("_1overf", "_thermal")):
            continue
        if any(name != other and name.startswith(other + ".") for other in names):
            continue
        kept.append(name)
    return kept


def device_terms(sensitivities, densities, signs=None):
    """Baseband weight (rad/s per sqrt(Hz)) of one noise source over the cycle.

    densities are the source's one-sided densities (A^2/Hz) at each kick phase (first axis) and frequency.
    .noise gives no sign, so the caller says how the source's current enters the tank: with a fixed sign (no
    signs, for a device or resistor on a tank node) or with the sign of the tank voltage (signs, for a current
    that the core steers from one side to the other, such as the tail's)."""
    h = _finite("sensitivities", sensitivities, 3)
    amplitude = np.sqrt(_finite("densities", densities))
    if signs is not None:
        signs = _finite("signs", signs)
        if signs.shape != h.shape:
            raise BudgetError("signs and sensitivities must share the kick axis")
        h = h * signs
    if amplitude.shape[0] != h.size:
        raise BudgetError("densities and sensitivities must share the kick axis")
    shape = (-1,) + (1,) * (amplitude.ndim - 1)
    return np.abs(np.mean(h.reshape(shape) * amplitude, axis=0))


def free_phase_noise(offsets, sensitivities, carrier_density, baseband):
    """One-sided phase noise S_phi (rad^2/Hz) of the free-running oscillator at the offsets (Hz).

    carrier_density holds the whole tank's noise (A^2/Hz) near the carrier at each kick phase, weighted by the
    sensitivity squared over the cycle. baseband holds each source's weight at the offsets (device_terms), which
    the sensitivity's mean over the cycle turns into close-in phase noise."""
    offsets = _finite("offsets", offsets)
    h = _finite("sensitivities", sensitivities, 3)
    carrier = _finite("carrier densities", carrier_density)
    if carrier.shape != h.shape:
        raise BudgetError("carrier densities and sensitivities must share the kick axis")
    if np.any(offsets <= 0):
        raise BudgetError("offsets must be positive")
    white = float(np.mean(h ** 2 * carrier))
    close = np.zeros_like(offsets)
    for name, weights in baseband.items():
        weights = _finite(f"baseband weight of {name}", weights)
        if weights.shape != offsets.shape:
            raise BudgetError(f"the baseband weight of {name} does not match the offsets")
        close += weights ** 2
    return (white + close) / (2 * np.pi * offsets) ** 2


def pull_at_lock(terms, drift=0.0):
    """Share of a small phase error that one pulse removes at the stable lock phase, from the correction terms
    (offset, sine, cosine in cycles) and the drift (cycles a reference period) that the lock holds."""
    offset, sine, cosine = (float(value) for value in _finite("correction terms", terms, 3))
    amplitude = float(np.hypot(sine, cosine))
    if amplitude <= abs(offset + drift):
        raise BudgetError("the correction curve never cancels the drift, so there is no lock")
    return 4 * np.pi * float(np.sqrt(amplitude ** 2 - (offset + drift) ** 2))


def injection_highpass(offsets, pull, f_ref):
    """|H|^2 of the free-running phase to the locked phase: each pulse removes pull of the phase error,
    e[n+1] = (1 - pull) e[n] + w[n], sampled at the reference rate."""
    offsets = _finite("offsets", offsets)
    if not 0 < pull < 2:
        raise BudgetError(f"a pull of {pull} is not a stable lock")
    turn = np.exp(-2j * np.pi * offsets / f_ref)
    return np.abs(1 - turn) ** 2 / np.abs(1 - (1 - pull) * turn) ** 2


def injection_lowpass(offsets, pull, f_ref):
    """|L|^2 of the pulse's timing to the locked phase: each pulse moves the phase by pull of its own error,
    e[n+1] = (1 - pull) e[n] + pull u[n]."""
    offsets = _finite("offsets", offsets)
    if not 0 < pull < 2:
        raise BudgetError(f"a pull of {pull} is not a stable lock")
    turn = np.exp(-2j * np.pi * offsets / f_ref)
    return pull ** 2 / np.abs(1 - (1 - pull) * turn) ** 2


def edge_timing(sensitivities, densities, widths, frequencies, white_frequency):
    """Timing noise of one edge from one node: the white variance (s^2) that the node's noise leaves on each
    edge, and the baseband density (s^2/Hz) of the slower noise at the frequencies.

    sensitivities (s/C) and densities (A^2/Hz, one-sided, kick axis first) are taken at kick moments, each
    standing for widths (s) of the edge. White noise at different moments is independent, while the noise above
    the white level at white_frequency moves slowly, so it is summed in amplitude over the edge."""
    h = _finite("sensitivities", sensitivities, 1)
    widths = _finite("widths", widths, 1)
    frequencies = _finite("frequencies", frequencies, 2)
    densities = _finite("densities", densities)
    if densities.shape != (h.size, frequencies.size) or widths.shape != h.shape:
        raise BudgetError("sensitivities, widths and densities must share the kick axis, and densities the frequencies")
    if np.any(widths <= 0) or np.any(densities < 0) or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("widths must be positive, densities not negative and frequencies rising")
    if not frequencies[0] <= white_frequency <= frequencies[-1]:
        raise BudgetError(f"the white level at {white_frequency:.4g} Hz lies outside the sweep")
    floor = np.max(densities) * 1e-30 + 1e-300
    white = np.exp([np.interp(np.log(white_frequency), np.log(frequencies), np.log(np.maximum(row, floor)))
                    for row in densities])
    variance = float(np.sum(h ** 2 * white / 2 * widths))
    # the interpolated white level carries rounding, which the square root would lift to a false excess
    excess = np.sqrt(np.maximum(densities - white[:, None] * (1 + 1e-9), 0.0))
    amplitude = np.sum((np.abs(h) * widths)[:, None] * excess, axis=0)
    return variance, amplitude ** 2


def pulse_jitter(offsets, white, baseband, pull, f_ref, band=BAND):
    """rms (s) over the band of the locked phase that the pulse's timing noise leaves: a white variance a pulse
    (s^2) spread evenly up to half the reference rate, plus a baseband density (s^2/Hz) at the offsets, both
    through the injection's low-pass."""
    offsets = _finite("offsets", offsets, 2)
    baseband = _finite("baseband density", baseband, 2)
    if not np.isfinite(white) or white < 0:
        raise BudgetError(f"a white variance of {white}")
    density = 2 * white / f_ref + baseband
    return band_rms(offsets, density * injection_lowpass(offsets, pull, f_ref), band)


def band_rms(offsets, density, band=BAND, points=4000):
    """rms (same unit as the square root of density times Hz) of a one-sided density over the band, by
    log-log interpolation of the given points."""
    offsets = _finite("offsets", offsets, 2)
    density = _finite("density", density, 2)
    if offsets.shape != density.shape or np.any(np.diff(offsets) <= 0):
        raise BudgetError("the offsets must rise and match the density")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise BudgetError(f"the density covers {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, not the band")
    if np.any(density < 0):
        raise BudgetError("a negative density")
    grid = np.geomspace(band[0], band[1], points)
    floor = np.max(density) * 1e-30 + 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(density, floor))))
    return float(np.sqrt(np.trapezoid(values, grid)))


def step_sequence(times, sizes, duration, band=BAND, points=2000):
    """rms (same unit as sizes) over the band of a sequence of phase steps of the given sizes at the given
    times, over a record of the given duration.

    Each step's energy in the band is integrated exactly, cross terms between steps included, so the record's
    ends add nothing. The lock phase settles to each step within a few pulses, so a step is taken as sudden,
    which errs high above the injection's corner."""
    times = np.asarray(times, dtype=float)
    sizes = np.asarray(sizes, dtype=float)
    if times.shape != sizes.shape or times.ndim != 1:
        raise BudgetError("step times and sizes must be 1-D and of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(sizes))):
        raise BudgetError("step times or sizes hold NaN or infinite values")
    if not np.isfinite(duration) or duration <= 0 or np.any(times < 0) or np.any(times > duration):
        raise BudgetError(f"steps must lie within a record of positive duration, not {duration}")
    if times.size == 0:
        return 0.0
    grid = np.geomspace(band[0], band[1], points)
    gaps = times[:, None] - times[None, :]
    weights = sizes[:, None] * sizes[None, :]
    # energy of the steps in the band, both signs of frequency
    spectrum = np.array([np.sum(weights * np.cos(2 * np.pi * frequency * gaps)) for frequency in grid])
    energy = 2 * np.trapezoid(spectrum / (2 * np.pi * grid) ** 2, grid)
    return float(np.sqrt(max(energy, 0.0) / duration))


def removed_pulse(drift, pull, period, least=2):
    """rms (s) over the band of the phase that a removed pulse lets drift, once every period reference cycles.

    drift is the time the edges move over the missing pulse's cycle, and each later pulse takes pull of it
    back. The pattern repeats at f_ref / period, above the band's lower end for the gear's 256 cycles, and
    the reference rate puts every line of it below the band's upper end, so its rms about the mean is the
    rms in the band."""
    if not np.isfinite(drift) or not 0 < pull < 2:
        raise BudgetError(f"a drift of {drift} s with a pull of {pull}")
    if int(period) != period or period < least:
        raise BudgetError(f"a gate period of {period} reference cycles")
    sequence = drift * (1 - pull) ** np.arange(int(period))
    return float(np.std(sequence))


def total(terms):
    """Root sum of squares (s) of the named terms; a term that was not measured fails."""
    missing = [name for name, value in terms.items() if value is None]
    if missing:
        raise BudgetError(f"terms not measured: {', '.join(missing)}")
    values = _finite("terms", list(terms.values()))
    if np.any(values < 0):
        raise BudgetError("a negative jitter term")
    return float(np.sqrt(np.sum(values ** 2)))
