from math import factorial

import numpy as np
import pytest

from turvane import spectrum
from turvane.measure import MeasureError

F_REF = 125e6
CARRIER = 32 * F_REF


def bessel(order, x, terms=12):
    """Bessel function of the first kind from its power series."""
    return sum((-1) ** k / (factorial(k) * factorial(k + order)) * (x / 2) ** (2 * k + order) for k in range(terms))


def sideband_dbc(beta):
    return 20 * np.log10(bessel(1, beta) / bessel(0, beta))


def uneven_time(stop, step=5e-12, seed=3):
    """A strictly rising time axis with steps of 0.5 to 1 times step, like a transient's."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, step, int(1.5 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def phase_modulated_square(t, beta, offset=0.37):
    """A 0 to 1.8 V square wave at the carrier, phase-modulated by beta radians at the reference."""
    phase = 2 * np.pi * CARRIER * t + beta * np.sin(2 * np.pi * F_REF * t + offset)
    return np.where(np.sin(phase) >= 0, 1.8, 0.0)


def test_phase_modulated_square_wave_gives_the_bessel_sideband():
    # the fundamental of a square wave carries the phase modulation, so each sideband is J1/J0 of it
    t = np.linspace(0, 120e-9, 1_200_001)
    for beta in (0.02, 0.1):
        expected = sideband_dbc(beta)
        found = spectrum.spur_dbc(t, phase_modulated_square(t, beta), F_REF, 20e-9, 8)
        assert found == pytest.approx(expected, abs=0.3)


def test_half_the_modulation_reads_six_db_lower():
    t = np.linspace(0, 120e-9, 1_200_001)
    full = spectrum.spur_dbc(t, phase_modulated_square(t, 0.04), F_REF, 20e-9, 8)
    half = spectrum.spur_dbc(t, phase_modulated_square(t, 0.02), F_REF, 20e-9, 8)
    assert full - half == pytest.approx(6.0, abs=0.3)


def test_uneven_time_points_are_resampled():
    t = uneven_time(120e-9, step=0.5e-12)
    found = spectrum.spur_dbc(t, phase_modulated_square(t, 0.02), F_REF, 20e-9, 8)
    assert found == pytest.approx(sideband_dbc(0.02), abs=0.5)


def test_the_larger_sideband_is_kept_in_either_order():
    t = np.linspace(0, 100e-9, 400_001)
    carrier = np.sin(2 * np.pi * CARRIER * t)
    below = np.sin(2 * np.pi * (CARRIER - F_REF) * t)
    above = np.sin(2 * np.pi * (CARRIER + F_REF) * t)
    for small, large in ((below, above), (above, below)):
        wave = carrier + 0.001 * small + 0.03 * large
        assert spectrum.spur_dbc(t, wave, F_REF, 10e-9, 8) == pytest.approx(20 * np.log10(0.03), abs=0.05)


def test_lines_name_each_sideband():
    t = np.linspace(0, 100e-9, 400_001)
    wave = (np.sin(2 * np.pi * CARRIER * t) + 0.01 * np.sin(2 * np.pi * (CARRIER - F_REF) * t)
            + 0.1 * np.sin(2 * np.pi * (CARRIER + F_REF) * t))
    carrier, lower, upper = spectrum.lines(t, wave, F_REF, 10e-9, 8)
    assert lower / carrier == pytest.approx(0.01, rel=0.01)
    assert upper / carrier == pytest.approx(0.1, rel=0.01)


def test_a_carrier_off_the_grid_leaks_little_through_the_window():
    # a tank 1 MHz off its lock still reads far below the -40 dBc limit, so only real sidebands count
    t = np.linspace(0, 100e-9, 400_001)
    wave = np.sin(2 * np.pi * (CARRIER + 1e6) * t)
    assert spectrum.spur_dbc(t, wave, F_REF, 10e-9, 8) < -70


def test_missing_or_garbled_input_fails():
    t = np.linspace(0, 100e-9, 400_001)
    wave = np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(MeasureError, match="outside"):
        spectrum.spur_dbc(t, wave, F_REF, 40e-9, 8)
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.spur_dbc(t, wave, F_REF, 10e-9, 7.5)
    with pytest.raises(MeasureError, match="NaN"):
        spectrum.spur_dbc(t, np.where(t > 50e-9, np.nan, wave), F_REF, 10e-9, 8)
    with pytest.raises(MeasureError, match="rise strictly"):
        spectrum.spur_dbc(t[::-1], wave, F_REF, 10e-9, 8)
    with pytest.raises(MeasureError, match="same 1-D shape"):
        spectrum.spur_dbc(t, wave[:-1], F_REF, 10e-9, 8)
    with pytest.raises(MeasureError, match="at least two points"):
        spectrum.spur_dbc(t[:1], wave[:1], F_REF, 0.0, 8)
    with pytest.raises(MeasureError, match="no carrier"):
        spectrum.spur_dbc(t, np.zeros_like(t), F_REF, 10e-9, 8)


def test_cycle_counts_and_edge_phase():
    t = np.linspace(0, 100e-9, 400_001)
    delay = 30e-12
    wave = np.where(np.sin(2 * np.pi * CARRIER * (t - delay)) >= 0, 1.8, 0.0)
    assert spectrum.cycle_counts(t, wave, 0.9, F_REF, 10e-9, 8).tolist() == [32] * 8
    assert spectrum.edge_phase(t, wave, 0.9, F_REF, 10e-9, 4) == pytest.approx(delay, abs=0.5e-12)
    slipped = np.where(np.sin(2 * np.pi * CARRIER * (t - delay) - 2 * np.pi * np.clip((t - 40e-9) / 1e-9, 0, 1)) >= 0,
                       1.8, 0.0)
    counts = spectrum.cycle_counts(t, slipped, 0.9, F_REF, 10e-9, 8)
    assert counts.sum() == 32 * 8 - 1
    with pytest.raises(MeasureError, match="fewer than one reference period"):
        spectrum.edge_phase(t, np.zeros_like(t), 0.9, F_REF, 10e-9, 4)


def test_settling_reads_a_geometric_decay():
    for tau in (1.2, 2.5):
        phases = -42e-12 + 8e-12 * np.exp(-np.arange(16) / tau)
        start, found = spectrum.settling(phases)
        assert start == 1
        assert found == pytest.approx(tau, rel=0.02)


def test_settling_starts_after_an_escape_from_the_unstable_side():
    escape = 0.5e-12 * np.exp(np.arange(8) / 1.5)
    decay = escape[-1] + 20e-12 * (1 - np.exp(-np.arange(1, 14) / 1.4))
    start, tau = spectrum.settling(np.concatenate([escape, decay]))
    assert start == 7
    assert tau == pytest.approx(1.4, rel=0.02)


def test_settling_of_a_landed_start_is_zero_and_growth_fails():
    assert spectrum.settling(np.full(10, -42e-12)) == (0, 0.0)
    with pytest.raises(MeasureError, match="largest at the end"):
        spectrum.settling(1e-12 * np.exp(np.arange(8) / 3.0))
    with pytest.raises(MeasureError, match="three finite"):
        spectrum.settling([1e-12, np.nan, 2e-12])
