import importlib.util
from pathlib import Path

import numpy as np
import pytest

from turvane import tank
from turvane.spice import SimulationError

_spec = importlib.util.spec_from_file_location("osc_mono_bench",
                                               Path(__file__).resolve().parent.parent / "benches" / "osc_mono.py")
mono = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mono)

CODES = mono.FINE_CODES


def ladder(step=0.5e6, top=4.05e9):
    return [top - code * step for code in range(CODES)]


# sweep figures

def test_even_ladder():
    figures = mono.sweep_figures(ladder())
    assert figures["monotonic"] == 1
    assert figures["fine_step_min_mhz"] == pytest.approx(0.5)
    assert figures["fine_step_max_mhz"] == pytest.approx(0.5)


def test_doubled_step_reads_double():
    figures = mono.sweep_figures(ladder(step=1e6))
    assert figures["fine_step_min_mhz"] == pytest.approx(1.0)


def test_rising_sweep_is_not_monotonic():
    figures = mono.sweep_figures(ladder()[::-1])
    assert figures["monotonic"] == 0
    assert figures["fine_step_min_mhz"] == pytest.approx(-0.5)


@pytest.mark.parametrize("small, large", [(5, 60), (60, 5)])
def test_smallest_and_largest_steps_found_in_either_order(small, large):
    frequencies = ladder()
    for code in range(small, CODES):
        frequencies[code] += 0.3e6
    for code in range(large, CODES):
        frequencies[code] -= 0.4e6
    figures = mono.sweep_figures(frequencies)
    assert figures["monotonic"] == 1
    assert figures["fine_step_min_mhz"] == pytest.approx(0.2)
    assert figures["fine_step_min_code"] == small
    assert figures["fine_step_max_mhz"] == pytest.approx(0.9)


def test_one_step_up_at_a_carry_fails_the_row():
    frequencies = ladder()
    for code in range(32, CODES):
        frequencies[code] += 0.6e6
    figures = mono.sweep_figures(frequencies)
    assert figures["monotonic"] == 0
    assert figures["fine_step_min_mhz"] == pytest.approx(-0.1)
    assert figures["fine_step_min_code"] == 32


@pytest.mark.parametrize("bad", [ladder()[:-1], ladder()[:10] + [float("nan")] + ladder()[11:],
                                 ladder()[:5] + ["4.0e9x"] + ladder()[6:], ladder()[:3] + [0.0] + ladder()[4:]])
def test_missing_or_garbled_sweep_fails(bad):
    with pytest.raises(mono.SweepError):
        mono.sweep_figures(bad)


# coarse search

def band(code, top=4.3e9):
    """A tank whose capacitance grows evenly with the coarse code."""
    return top / np.sqrt(1 + 0.0105 * code)


def search(target, model=band):
    readings = {}
    while (code := mono.next_coarse(readings, target)) is not None:
        assert code not in readings
        readings[code] = model(code)
        assert len(readings) <= 8
    return mono.nearest_coarse(readings, target), readings


@pytest.mark.parametrize("code", [0, 3, 11, 17, 30, 31])
def test_search_lands_on_the_nearest_code(code):
    # a quarter of a coarse step from the code, on either side
    for side in (-0.25, 0.25):
        target = band(code + side)
        found, readings = search(target)
        assert found == code
        assert len(readings) <= 6


def test_search_outside_the_band_gives_the_end_codes():
    assert search(5e9)[0] == 0
    assert search(3e9)[0] == mono.COARSE_CODES - 1


def test_search_refuses_a_rising_band():
    with pytest.raises(mono.SweepError):
        search(4.0e9, model=lambda code: 3.7e9 + code * 20e6)


def test_nearest_needs_a_bracket():
    with pytest.raises(mono.SweepError):
        mono.nearest_coarse({8: band(8), 24: band(24)}, band(12))
    with pytest.raises(mono.SweepError):
        mono.nearest_coarse({}, 4e9)
    with pytest.raises(mono.SweepError):
        mono.next_coarse({8: "fast", 24: band(24)}, 4e9)


# reading the sweep

LEAD, DWELL, HOLD, WINDOW, STEP = 4e-9, 5e-9, 2e-9, 2e-9, 5e-12


def sweep_table(frequencies, settle_error=0.0, settle_time=1.5e-9, stop=None):
    """Differential tank voltage through the codes' frequencies on the deck's counter, each code first off by
    settle_error (Hz)."""
    ends = np.array([end for _, end in mono.code_windows(LEAD, DWELL, HOLD, WINDOW)])
    time = np.arange(0, (stop or ends[-1]) + STEP / 2, STEP)
    code = np.minimum(np.searchsorted(ends, time, side="right"), CODES - 1)
    since = time - np.where(code > 0, ends[code - 1], LEAD)
    frequency = np.asarray(frequencies)[code] + np.where(since < settle_time, settle_error, 0.0)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return {"time": time, "v(tank_p)-v(tank_n)": 1.0 * np.sin(phase), "i(vcore)": np.full(time.size, -2.5e-3)}


def test_windows_follow_the_counter():
    windows = mono.code_windows(LEAD, DWELL, HOLD, WINDOW)
    assert len(windows) == CODES
    assert windows[0] == pytest.approx((LEAD + DWELL - WINDOW, LEAD + DWELL))
    # codes 16, 32 and 48 are held longer
    ends = [end for _, end in windows]
    lengths = np.diff(ends)
    assert lengths[[15, 31, 47]] == pytest.approx([DWELL + HOLD] * 3)
    assert np.delete(lengths, [15, 31, 47]) == pytest.approx([DWELL] * (CODES - 4))
    assert ends[-1] == pytest.approx(LEAD + CODES * DWELL + 3 * HOLD)
    early = mono.code_windows(LEAD, DWELL, HOLD, WINDOW, shift=1e-9)
    assert early[16][1] == pytest.approx(ends[16] - 1e-9)


def test_each_code_is_read_late_in_its_time():
    frequencies = ladder(step=1e6)
    # a 20 MHz error over the first 1.5 ns of each code must not reach the window
    results = mono.read_codes(sweep_table(frequencies, settle_error=20e6), mono.code_windows(LEAD, DWELL, HOLD, WINDOW))
    time = np.arange(0, WINDOW, STEP)
    for (read, swing, current), frequency in zip(results, frequencies):
        assert read == pytest.approx(tank.trapezoidal_correction(frequency, time), abs=0.05e6)
        assert swing == pytest.approx(1.0, abs=0.01)
        assert current == pytest.approx(2.5e-3)
    figures = mono.sweep_figures([read for read, _, _ in results])
    assert figures["monotonic"] == 1
    assert figures["fine_step_min_mhz"] == pytest.approx(1.0, abs=0.1)


def test_window_that_does_not_fit_fails():
    with pytest.raises(mono.SweepError):
        mono.code_windows(LEAD, DWELL, HOLD, DWELL * 1.2)
    with pytest.raises(mono.SweepError):
        mono.code_windows(LEAD, DWELL, HOLD, WINDOW, shift=DWELL - WINDOW / 2)


def test_short_or_dead_sweep_fails():
    frequencies = ladder()
    windows = mono.code_windows(LEAD, DWELL, HOLD, WINDOW)
    with pytest.raises(SimulationError):
        mono.read_codes(sweep_table(frequencies, stop=windows[50][1]), windows)
    table = sweep_table(frequencies)
    table["v(tank_p)-v(tank_n)"] = table["v(tank_p)-v(tank_n)"] * np.exp(-table["time"] / 3e-9)
    with pytest.raises(SimulationError):
        mono.read_codes(table, windows)
    with pytest.raises(SimulationError):
        mono.read_codes({"time": table["time"], "v(tank_p)-v(tank_n)": table["v(tank_p)-v(tank_n)"]}, windows)


@pytest.mark.parametrize("slope, most", [(24e6, 3), (20e6, 4), (29e6, 4)])
@pytest.mark.parametrize("code", [7, 12, 16])
def test_search_near_the_typical_slope_reads_few_codes(code, slope, most):
    found, readings = search(4.0e9, model=lambda coarse: 4.0e9 - (coarse - code - 0.3) * slope)
    assert found == code
    assert len(readings) <= most
