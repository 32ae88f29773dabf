import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from turvane.measure import MeasureError  # noqa: E402


def square(t, edges, width):
    """1.8 V pulses of the given width starting at each edge."""
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = 1.8
    return v


def table(sample_delay, pulse_delay):
    t = np.arange(0, 40e-9, 1e-12)
    refs = np.arange(4) * 8e-9 + 1e-9
    return {"time": t, "v(ref_src)": square(t, refs, 4e-9), "v(samp_clk)": square(t, refs + sample_delay, 2e-9)}, refs + pulse_delay


def test_margin_is_pulse_after_sample():
    data, centres = table(600e-12, 900e-12)
    assert loop.margin_of(data, centres, 1.8) == pytest.approx(300e-12, abs=2e-12)


def test_margin_is_negative_when_the_pulse_leads():
    data, centres = table(900e-12, 600e-12)
    assert loop.margin_of(data, centres, 1.8) == pytest.approx(-300e-12, abs=2e-12)


def test_margin_picks_the_smallest():
    data, centres = table(600e-12, 900e-12)
    centres = centres + np.array([0, -100e-12, 0, -50e-12])
    assert loop.margin_of(data, centres, 1.8) == pytest.approx(200e-12, abs=2e-12)
    assert loop.margin_of(data, centres[::-1][np.argsort(centres[::-1])], 1.8) == pytest.approx(200e-12, abs=2e-12)


def test_correction_sign():
    check = np.arange(6) * 8e-9
    phase = np.array([10, 10, 13, 11, 10.5, 10.2]) * 1e-12
    assert loop.correction_sign(check, phase, [check[1]], 1) == 1
    assert loop.correction_sign(check, phase, [check[1]], -1) == 0
    assert loop.correction_sign(check, -phase, [check[1]], -1) == 1
    running = np.array([10, 10, 13, 15, 17, 19]) * 1e-12
    assert loop.correction_sign(check, running, [check[1]], 1) == 0


def test_correction_sign_needs_a_skipped_pulse_inside():
    check = np.arange(6) * 8e-9
    with pytest.raises(MeasureError, match="no pulse was skipped"):
        loop.correction_sign(check, np.zeros(6), [], 1)
    with pytest.raises(MeasureError, match="too near the end"):
        loop.correction_sign(check, np.zeros(6), [check[4]], 1)
