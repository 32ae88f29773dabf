import numpy as np
import pytest

from turvane import injection
from turvane.measure import MeasureError


def test_wrap_folds_into_half_cycle():
    assert injection.wrap([0.3, -0.3, 0.1, 0.25]) == pytest.approx([-0.2, 0.2, 0.1, -0.25])


def test_pulses_give_centres_and_widths():
    t = np.linspace(0, 20e-9, 200001)
    v = np.where(((t > 2e-9) & (t < 2.05e-9)) | ((t > 10e-9) & (t < 10.04e-9)), 1.8, 0.0)
    centres, widths = injection.pulses(t, v, 1.8)
    assert centres == pytest.approx([2.025e-9, 10.02e-9], abs=1e-13)
    assert widths == pytest.approx([50e-12, 40e-12], abs=1e-12)


def test_tank_phase_counts_from_the_last_crossing():
    zero = np.arange(0, 5e-9, 125e-12)
    marks = [1e-9 + 31.25e-12, 2e-9 + 62.5e-12]
    assert injection.tank_phase(marks, zero) == pytest.approx([0.125, 0.25])






def test_edges_from_phase():
    t = np.linspace(0, 2e-9, 2001)
    edges = injection.edges_from_phase(t, np.full(t.size, 0.25), 4e9)
    assert edges[:3] == pytest.approx([187.5e-12, 437.5e-12, 687.5e-12])
    with pytest.raises(MeasureError, match="steadily"):
        injection.edges_from_phase(t, -4e9 * t * 2, 4e9)


def ring_with_steps(frequency, centres, steps, stop=40e-9, points=400001, recovery=0.0):
    """A free-running tank whose edges move earlier by steps (cycles) at each centre, and by recovery more over the
    next few nanoseconds, as the swing comes back."""
    t = np.linspace(0, stop, points)
    phase = frequency * t + 0.1
    for centre, step in zip(centres, steps):
        since = np.clip(t - centre, 0.0, None)
        phase = phase + np.where(t > centre, step + recovery * (1 - np.exp(-since / 1e-9)), 0.0)
    return t, np.sin(2 * np.pi * phase)


PERIOD = 8e-9
REFERENCES = 2e-9 + np.arange(5) * PERIOD
CENTRES = REFERENCES[:4] + 1.1e-9


def test_corrections_read_known_steps_after_the_recovery():
    frequency = 4.0e9
    steps = np.array([0.02, -0.03, 0.05, -0.01])
    t, v = ring_with_steps(frequency, CENTRES, steps, recovery=0.01)
    arrivals, found = injection.corrections(t, v, CENTRES, REFERENCES, frequency, least=4)
    assert found == pytest.approx(steps + 0.01, abs=2e-4)
    # the arrival phase counts from the last zero crossing, modulo a half cycle
    expected = frequency * CENTRES + 0.1 + np.concatenate([[0], np.cumsum(steps + 0.01)[:-1]])
    assert injection.wrap(arrivals - expected) == pytest.approx(np.zeros(4), abs=2e-4)


def test_corrections_read_in_the_last_window_before_the_next_edge():
    frequency = 4.0e9
    steps = np.array([0.02, -0.03, 0.05, -0.01])
    t, v = ring_with_steps(frequency, CENTRES, steps, recovery=0.01)
    # a window 0.3 to 2.3 ns after the pulse misses part of the recovery
    _, early = injection.corrections(t, v, CENTRES, CENTRES + 2.6e-9, frequency, least=4)
    assert np.all(early < steps + 0.008)
    assert np.all(early > steps)


def test_corrections_leave_out_a_pulse_with_no_edge_after_it():
    frequency = 4.0e9
    steps = np.array([0.02, -0.03, 0.05, -0.01])
    t, v = ring_with_steps(frequency, CENTRES, steps)
    _, found = injection.corrections(t, v, CENTRES, REFERENCES[:4], frequency, least=3)
    assert found == pytest.approx(steps[:3], abs=2e-4)


def test_corrections_need_free_cycles_around_pulses():
    t, v = ring_with_steps(4.0e9, [], [])
    with pytest.raises(MeasureError, match="free tank cycles"):
        injection.corrections(t, v, [1e-9, 39.5e-9], [8e-9, 42e-9], 4.0e9)
    with pytest.raises(MeasureError, match="free tank cycles"):
        injection.corrections(t, v, CENTRES, REFERENCES, 4.0e9)


def test_correction_terms_recover_a_known_curve():
    arrivals = np.linspace(0, 0.5, 25, endpoint=False)
    steps = 0.01 - 0.08 * np.sin(4 * np.pi * arrivals) + 0.02 * np.cos(4 * np.pi * arrivals)
    assert injection.correction_terms(arrivals, steps) == pytest.approx((0.01, -0.08, 0.02), abs=1e-9)


def test_correction_terms_need_spread_phases():
    with pytest.raises(MeasureError, match="spread"):
        injection.correction_terms([0.1, 0.1, 0.1, 0.1], [0.01, 0.02, 0.01, 0.0])
    with pytest.raises(MeasureError, match="at least three"):
        injection.correction_terms([0.1], [0.01])


def test_lock_ranges_follow_the_offset_in_both_orders():
    low, high = injection.lock_ranges((0.01, -0.08, 0.0), 125e6)
    assert (low, high) == pytest.approx((0.07 * 125e6, 0.09 * 125e6))
    low, high = injection.lock_ranges((-0.01, 0.0, 0.08), 125e6)
    assert (low, high) == pytest.approx((0.09 * 125e6, 0.07 * 125e6))
    assert injection.lock_ranges((0.2, 0.05, 0.0), 125e6)[0] == 0.0


def test_threshold_of_a_linear_device():
    gate = np.linspace(0, 1.8, 361)
    current = np.where(gate > 0.45, (gate - 0.45) * 2e-4, 0.0)
    assert injection.threshold(gate, current) == pytest.approx(0.45, abs=0.01)
    assert injection.threshold(gate, -current) == pytest.approx(0.45, abs=0.01)
    with pytest.raises(MeasureError, match="rising gate"):
        injection.threshold(gate[::-1], current)


def test_gate_figures_peak_and_time_above():
    t = np.linspace(0, 20e-9, 200001)
    # triangles 100 ps wide at the base, peaking at 1.5 V and 1.7 V
    first = np.clip(1.5 * (1 - np.abs(t - 5e-9) / 50e-12), 0, None)
    second = np.clip(1.7 * (1 - np.abs(t - 13e-9) / 50e-12), 0, None)
    peak, above = injection.gate_figures(t, first + second, 1.2, 1.8)
    assert peak == pytest.approx(1.6, abs=1e-3)
    # time above 1.2 V: 2*50*(1-1.2/1.5)=20 ps and 2*50*(1-1.2/1.7)=29.4 ps, median of the two
    assert above == pytest.approx((20e-12 + 29.41e-12) / 2, abs=0.2e-12)
    with pytest.raises(MeasureError, match="no whole pulse"):
        injection.gate_figures(t, np.zeros_like(t), 1.2, 1.8)


@pytest.mark.parametrize("terms", [(0.01, -0.08, 0.02), (-0.02, 0.05, -0.06), (0.0, 0.1, 0.0)])
@pytest.mark.parametrize("drift", [0.0, 0.03, -0.04])
def test_stable_phase_cancels_the_drift_on_the_falling_side(terms, drift):
    phase = injection.stable_phase(terms, drift)
    offset, sine, cosine = terms
    step = offset + sine * np.sin(4 * np.pi * phase) + cosine * np.cos(4 * np.pi * phase)
    slope = 4 * np.pi * (sine * np.cos(4 * np.pi * phase) - cosine * np.sin(4 * np.pi * phase))
    assert step == pytest.approx(-drift, abs=1e-12)
    assert slope < 0
    assert 0 <= phase < 0.5


def test_stable_phase_beyond_the_curve_is_none():
    assert injection.stable_phase((0.0, 0.05, 0.0), 0.06) is None
    assert injection.stable_phase((0.0, 0.0, 0.0), 0.0) is None


def test_stable_phase_nearest_takes_the_curve_extreme_on_each_side():
    terms = (0.0, 0.05, 0.0)
    assert injection.stable_phase(terms, 0.06, nearest=True) == pytest.approx(0.375)
    assert injection.stable_phase(terms, -0.06, nearest=True) == pytest.approx(0.125)
    assert injection.stable_phase(terms, 0.02, nearest=True) == pytest.approx(injection.stable_phase(terms, 0.02))
