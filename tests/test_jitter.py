import numpy as np
import pytest

from turvane import jitter
from turvane.measure import MeasureError

FREQUENCY = 4.0e9


def tank_crossings(kicks, steps, stop=40e-9, frequency=FREQUENCY, start_phase=0.1):
    """Both zero crossings of a tank whose edges move earlier by steps (cycles) at each kick."""
    kicks = np.asarray(kicks, dtype=float)
    steps = np.asarray(steps, dtype=float)
    half = np.arange(0, int(stop * frequency * 2) + 2) / 2
    # time at which the phase reaches each half cycle, with the steps already taken before it
    times = (half - start_phase) / frequency
    for kick, step in zip(kicks, steps):
        times = np.where(times > kick, times - step / frequency, times)
    return np.sort(times[(times > 0) & (times < stop)])


KICKS = 1e-9 + 5e-9 * np.arange(6)
STOP = KICKS[-1] + 5e-9


def test_kick_steps_read_known_steps():
    steps = np.array([0.002, -0.001, 0.0005, 0.003, -0.002, 0.0])
    reference = tank_crossings([], [])
    kicked = tank_crossings(KICKS, steps)
    found = jitter.kick_steps(reference, kicked, KICKS, STOP, FREQUENCY)
    assert found == pytest.approx(steps, abs=1e-9)


def test_kick_steps_keep_the_sign():
    # edges later than the reference's are a negative step
    reference = tank_crossings([], [])
    kicked = tank_crossings(KICKS, np.full(6, -0.004))
    assert np.all(jitter.kick_steps(reference, kicked, KICKS, STOP, FREQUENCY) == pytest.approx(-0.004, abs=1e-9))


def test_kick_steps_fail_on_missing_crossings():
    reference = tank_crossings([], [])
    kicked = tank_crossings(KICKS, np.zeros(6))
    with pytest.raises(MeasureError):
        jitter.kick_steps(reference, kicked[kicked < 12e-9], KICKS, STOP, FREQUENCY)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_steps(reference, kicked, KICKS, KICKS[-1] + 1e-9, FREQUENCY)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_steps(reference, kicked, np.array([1e-9, np.nan]), STOP, FREQUENCY)


def test_kick_steps_refuse_a_large_jump():
    reference = tank_crossings([], [])
    kicked = tank_crossings(KICKS, np.full(6, 0.3))
    with pytest.raises(MeasureError, match="too far"):
        jitter.kick_steps(reference, kicked, KICKS, STOP, FREQUENCY)


def test_kick_phases_from_the_rising_crossings():
    rising = 0.1e-9 + np.arange(200) / FREQUENCY
    kicks = rising[[20, 40, 60]] + np.array([0.125, 0.5, 0.875]) / FREQUENCY
    assert jitter.kick_phases(rising, kicks, FREQUENCY) == pytest.approx([0.125, 0.5, 0.875], abs=1e-6)
    with pytest.raises(MeasureError):
        jitter.kick_phases(rising[:5], [rising[-1] + 1e-9], FREQUENCY)


def test_sensitivity_and_linearity():
    assert jitter.sensitivity([0.001, -0.002], 10e-15) == pytest.approx([2 * np.pi * 1e11, -4 * np.pi * 1e11])
    with pytest.raises(jitter.BudgetError):
        jitter.sensitivity([0.001], 0.0)
    curve = np.sin(np.linspace(0, 2 * np.pi, 12, endpoint=False))
    assert jitter.linearity(curve, curve) == 0
    assert jitter.linearity(0.5 * curve, curve) == pytest.approx(0.5 / np.sqrt(0.5), rel=1e-9)
    with pytest.raises(jitter.BudgetError):
        jitter.linearity(curve[:6], curve)


def test_device_names_leave_out_parts():
    names = ["frequency", "onoise_spectrum", "onoise.m.xcore.xmn_p.m", "onoise.m.xcore.xmn_p.m.id",
             "onoise.m.xcore.xmn_p.m.1overf", "onoise_r.xline.r1p", "onoise_r.xline.r1p_thermal",
             "onoise_r.xline.r1p_1overf"]
    assert jitter.device_names(names) == ["onoise.m.xcore.xmn_p.m", "onoise_r.xline.r1p"]


PHASES = np.arange(24) / 24


def test_white_noise_gives_the_known_phase_noise():
    # S_phi = mean(h^2 S_i) / (2 pi f)^2 for white current noise
    h = 1e11 * np.sin(2 * np.pi * PHASES)
    density = np.full(24, 1e-22)
    offsets = np.array([1e5, 1e6])
    found = jitter.free_phase_noise(offsets, h, density, {})
    assert found == pytest.approx(0.5 * 1e22 * 1e-22 / (2 * np.pi * offsets) ** 2, rel=1e-9)


def test_device_terms_of_a_steady_and_a_steered_source():
    h = 1e11 * np.sin(2 * np.pi * (PHASES + 0.01))
    signs = np.sign(h)
    steady = np.full((24, 2), 1e-20)
    # a steady source does not reach the baseband through an odd sensitivity
    assert jitter.device_terms(h, steady) == pytest.approx([0.0, 0.0], abs=1e-3)
    # a current steered with the tank voltage does, by mean |h| sqrt(S)
    assert jitter.device_terms(h, steady, signs) == pytest.approx([np.mean(np.abs(h)) * 1e-10] * 2, rel=1e-9)
    # one that flows only while the tank is positive, on a fixed node, by the mean of h over that half
    half = np.where(h > 0, 1e-20, 0.0)[:, None]
    assert jitter.device_terms(h, half)[0] == pytest.approx(np.mean(np.where(h > 0, h, 0.0)) * 1e-10, rel=1e-9)
    with pytest.raises(jitter.BudgetError):
        jitter.device_terms(h, half[:12])
    with pytest.raises(jitter.BudgetError):
        jitter.device_terms(h, half, signs[:12])
    with pytest.raises(jitter.BudgetError):
        jitter.device_terms(h, np.full((24, 1), np.nan))


def test_pull_at_lock():
    # step = A sin(4 pi x): slope 4 pi A at the falling zero crossing
    assert jitter.pull_at_lock((0.0, -0.04, 0.0)) == pytest.approx(4 * np.pi * 0.04)
    assert jitter.pull_at_lock((0.03, 0.0, 0.05)) == pytest.approx(4 * np.pi * 0.04)
    with pytest.raises(jitter.BudgetError):
        jitter.pull_at_lock((0.05, 0.03, 0.0))
    with pytest.raises(jitter.BudgetError):
        jitter.pull_at_lock((0.0, 0.04))


def test_injection_highpass():
    offsets = np.array([1e4, 1e5, 62.5e6])
    found = jitter.injection_highpass(offsets, 0.5, 125e6)
    # far below the corner |H|^2 = (2 pi f T / pull)^2, and at half the reference rate 4 / (2 - pull)^2
    assert found[0] == pytest.approx((2 * np.pi * 1e4 / 125e6 / 0.5) ** 2, rel=1e-3)
    assert found[2] == pytest.approx(4 / 1.5 ** 2, rel=1e-9)
    # a stronger pull suppresses more
    assert jitter.injection_highpass(offsets, 0.25, 125e6)[0] == pytest.approx(4 * found[0], rel=1e-3)
    with pytest.raises(jitter.BudgetError):
        jitter.injection_highpass(offsets, 0.0, 125e6)


def test_band_rms_of_white_phase_noise():
    offsets = np.geomspace(1e3, 1e9, 25)
    density = np.full(25, 1e-14)
    assert jitter.band_rms(offsets, density) == pytest.approx(np.sqrt(1e-14 * (62.5e6 - 1e4)), rel=1e-6)


def test_band_rms_of_a_falling_spectrum():
    offsets = np.geomspace(1e3, 1e9, 25)
    density = 1.0 / offsets ** 2
    expected = np.sqrt(1 / 1e4 - 1 / 62.5e6)
    assert jitter.band_rms(offsets, density, points=20000) == pytest.approx(expected, rel=1e-3)


def test_band_rms_fails_on_short_or_garbled_input():
    offsets = np.geomspace(1e5, 1e9, 17)
    with pytest.raises(jitter.BudgetError, match="band"):
        jitter.band_rms(offsets, np.ones(17))
    offsets = np.geomspace(1e3, 1e9, 25)
    with pytest.raises(jitter.BudgetError):
        jitter.band_rms(offsets, np.full(25, np.nan))
    with pytest.raises(jitter.BudgetError):
        jitter.band_rms(offsets[::-1], np.ones(25))
    with pytest.raises(jitter.BudgetError):
        jitter.band_rms(offsets, -np.ones(25))


def test_removed_pulse_known_sequence():
    # one sample of d in four, the rest zero, has an rms of d sqrt(3) / 4 about its mean
    assert jitter.removed_pulse(2e-12, 1.0, 4) == pytest.approx(2e-12 * np.sqrt(3) / 4)
    # a weaker pull leaves the drift longer
    assert jitter.removed_pulse(2e-12, 0.3, 256) > jitter.removed_pulse(2e-12, 0.6, 256)
    assert jitter.removed_pulse(4e-12, 0.3, 256) == pytest.approx(2 * jitter.removed_pulse(2e-12, 0.3, 256))
    with pytest.raises(jitter.BudgetError):
        jitter.removed_pulse(2e-12, 0.3, 1)
    with pytest.raises(jitter.BudgetError):
        jitter.removed_pulse(float("nan"), 0.3, 256)


def test_total_is_a_root_sum_of_squares():
    assert jitter.total({"a": 3e-13, "b": 4e-13}) == pytest.approx(5e-13)
    assert jitter.total({"b": 4e-13, "a": 3e-13}) == pytest.approx(5e-13)


def test_total_fails_on_a_missing_or_bad_term():
    with pytest.raises(jitter.BudgetError, match="fine_step"):
        jitter.total({"a": 3e-13, "fine_step": None})
    with pytest.raises(jitter.BudgetError):
        jitter.total({"a": float("nan")})
    with pytest.raises(jitter.BudgetError):
        jitter.total({"a": -1e-13})
    with pytest.raises(jitter.BudgetError):
        jitter.total({})


def test_injection_lowpass():
    offsets = np.array([1e3, 62.5e6])
    found = jitter.injection_lowpass(offsets, 0.5, 125e6)
    assert found[0] == pytest.approx(1.0, rel=1e-6)
    assert found[1] == pytest.approx(0.25 / 1.5 ** 2, rel=1e-9)
    with pytest.raises(jitter.BudgetError):
        jitter.injection_lowpass(offsets, 2.5, 125e6)


SWEEP = np.geomspace(1e4, 1e10, 25)


def test_edge_timing_of_white_noise():
    # constant sensitivity h over an edge of T: h^2 S T / 2
    h = np.full(4, 2e12)
    widths = np.full(4, 25e-12)
    densities = np.full((4, 25), 1e-22)
    variance, baseband = jitter.edge_timing(h, densities, widths, SWEEP, 1e9)
    assert variance == pytest.approx(4e24 * 1e-22 / 2 * 100e-12, rel=1e-9)
    assert baseband == pytest.approx(np.zeros(25), abs=1e-40)


def test_edge_timing_sums_slow_noise_in_amplitude():
    h = np.array([1e12, 3e12])
    widths = np.array([10e-12, 20e-12])
    excess = 1e-18 * 1e4 / SWEEP
    densities = 1e-22 + np.vstack([excess, 4 * excess])
    _, baseband = jitter.edge_timing(h, densities, widths, SWEEP, 1e10)
    expected = (1e12 * 10e-12 * np.sqrt(excess) + 3e12 * 20e-12 * 2 * np.sqrt(excess)) ** 2
    # the white level is read at the sweep's top, where the excess is 1e-24
    assert baseband[:12] == pytest.approx(expected[:12], rel=1e-3)


def test_edge_timing_fails_on_garbled_input():
    with pytest.raises(jitter.BudgetError):
        jitter.edge_timing(np.ones(3), np.ones((2, 25)), np.ones(3), SWEEP, 1e9)
    with pytest.raises(jitter.BudgetError):
        jitter.edge_timing(np.ones(2), np.ones((2, 25)), np.ones(2), SWEEP, 1e11)
    with pytest.raises(jitter.BudgetError):
        jitter.edge_timing(np.ones(2), -np.ones((2, 25)), np.ones(2), SWEEP, 1e9)


def test_pulse_jitter_of_white_timing():
    # a pull of 1 passes the pulse's timing straight through, so white timing keeps its rms in the band
    offsets = np.geomspace(1e3, 1e8, 21)
    found = jitter.pulse_jitter(offsets, (200e-15) ** 2, np.zeros(21), 1.0, 125e6)
    assert found == pytest.approx(200e-15 * np.sqrt(1 - 2 * 1e4 / 125e6), rel=1e-4)
    # a weaker pull passes less of it
    assert jitter.pulse_jitter(offsets, (200e-15) ** 2, np.zeros(21), 0.5, 125e6) < 0.7 * found
    with pytest.raises(jitter.BudgetError):
        jitter.pulse_jitter(offsets, float("nan"), np.zeros(21), 0.5, 125e6)


def test_kick_charges_of_known_triangles():
    time = np.linspace(0, 2e-9, 20001)
    current = np.zeros_like(time)
    for centre, height in ((0.5e-9, 1e-4), (1.5e-9, -2e-4)):
        current += height * np.clip(1 - np.abs(time - centre) / 20e-12, 0, None)
    assert jitter.kick_charges(time, current, [0.5e-9, 1.5e-9], 50e-12) == pytest.approx([2e-15, -4e-15], rel=1e-4)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_charges(time, current, [1.99e-9], 50e-12)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_charges(time[::-1], current, [0.5e-9], 50e-12)


def test_step_sequence_of_one_step():
    # a / (2 pi) times sqrt(2 (1/f_low - 1/f_high) / T)
    expected = 3e-12 / (2 * np.pi) * np.sqrt(2 * (1 / 1e4 - 1 / 62.5e6) / 20e-3)
    assert jitter.step_sequence([5e-3], [3e-12], 20e-3, points=20000) == pytest.approx(expected, rel=1e-3)
    assert jitter.step_sequence([5e-3], [-3e-12], 20e-3, points=20000) == pytest.approx(expected, rel=1e-3)
    assert jitter.step_sequence([], [], 20e-3) == 0.0


def test_step_sequence_of_a_square_wave():
    # 6.8 ps steps each way every millisecond: odd harmonics of 500 Hz above 10 kHz, about 0.48 ps
    times = np.arange(1, 20) * 1e-3
    sizes = 6.8e-12 * (-1.0) ** np.arange(19)
    harmonics = np.arange(21, 200001, 2)
    expected = np.sqrt(np.sum(0.5 * (2 * 6.8e-12 / (np.pi * harmonics)) ** 2))
    assert jitter.step_sequence(times, sizes, 20e-3, points=40000) == pytest.approx(expected, rel=0.03)


def test_step_sequence_fails_on_garbled_input():
    with pytest.raises(jitter.BudgetError):
        jitter.step_sequence([1e-3, 2e-3], [1e-12], 20e-3)
    with pytest.raises(jitter.BudgetError):
        jitter.step_sequence([30e-3], [1e-12], 20e-3)
    with pytest.raises(jitter.BudgetError):
        jitter.step_sequence([1e-3], [float("nan")], 20e-3)
