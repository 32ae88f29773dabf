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


def test_pull_strength_recovers_alpha_both_signs():
    for alpha in (0.5, 0.85):
        for start in (0.12, -0.12):
            errors = [start]
            for _ in range(6):
                e = errors[-1]
                errors.append(e - alpha / (4 * np.pi) * np.sin(4 * np.pi * e))
            assert injection.pull_strength(errors) == pytest.approx(alpha, rel=1e-6)


def test_pull_strength_needs_usable_pulses():
    with pytest.raises(MeasureError, match="only 0 pulses"):
        injection.pull_strength([0.001, 0.0005, 0.0002])


def test_edges_from_phase():
    t = np.linspace(0, 2e-9, 2001)
    edges = injection.edges_from_phase(t, np.full(t.size, 0.25), 4e9)
    assert edges[:3] == pytest.approx([187.5e-12, 437.5e-12, 687.5e-12])
    with pytest.raises(MeasureError, match="steadily"):
        injection.edges_from_phase(t, -4e9 * t * 2, 4e9)
