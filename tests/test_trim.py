import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


def ideal(code):
    return 150e-12 + 62.5e-12 * (code >> 6) + 1.5e-12 * (code & 63)


def test_ideal_trim_gives_its_steps():
    codes = list(range(256))
    figures = trim.trim_figures(codes, [ideal(code) for code in codes])
    assert figures["range_ps"] == pytest.approx(282.0)
    assert figures["delay0_ps"] == pytest.approx(150.0)
    assert figures["delay_max_ps"] == pytest.approx(432.0)
    assert figures["coarse_step_min_ps"] == pytest.approx(62.5)
    assert figures["coarse_step_max_ps"] == pytest.approx(62.5)
    assert figures["fine_step_min_ps"] == pytest.approx(1.5)
    assert figures["fine_step_max_ps"] == pytest.approx(1.5)
    assert figures["overlap_min_ps"] == pytest.approx(94.5 - 62.5)


@pytest.mark.parametrize("small, large", [(10, 200), (200, 10)])
def test_worst_fine_steps_found_in_either_order(small, large):
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[small:] -= 1.0e-12
    delays[large:] += 2.0e-12
    figures = trim.trim_figures(codes, delays)
    assert figures["fine_step_min_ps"] == pytest.approx(0.5)
    assert figures["fine_step_max_ps"] == pytest.approx(3.5)


def test_a_falling_step_shows_as_negative():
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[32:64] -= 2.0e-12
    assert trim.trim_figures(codes, delays)["fine_step_min_ps"] == pytest.approx(-0.5)


def test_coarse_steps_compare_equal_fine_codes():
    codes = [0, 1, 63, 64, 127, 128, 191, 192, 255]
    delays = [ideal(code) for code in codes]
    delays[5] += 10e-12
    delays[6] += 10e-12
    figures = trim.trim_figures(codes, delays)
    assert figures["coarse_step_min_ps"] == pytest.approx(52.5)
    assert figures["coarse_step_max_ps"] == pytest.approx(72.5)
    assert figures["fine_step_min_ps"] == pytest.approx(1.5)
    assert figures["fine_step_max_ps"] == pytest.approx(1.5)


@pytest.mark.parametrize("coarse", [1, 3])
def test_overlap_takes_the_smallest_coarse_joint(coarse):
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[coarse * 64:] += 40e-12
    assert trim.trim_figures(codes, delays)["overlap_min_ps"] == pytest.approx(94.5 - 62.5 - 40.0)


def test_a_gap_between_coarse_codes_is_negative_overlap():
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[128:] += 50e-12
    assert trim.trim_figures(codes, delays)["overlap_min_ps"] < 0


def test_end_codes_are_required():
    with pytest.raises(trim.TrimError, match="255"):
        trim.trim_figures(list(range(255)), [ideal(code) for code in range(255)])


def test_codes_and_delays_must_pair():
    with pytest.raises(trim.TrimError, match="codes for"):
        trim.trim_figures([0, 255], [1e-10])


def test_edge_delays_pair_each_reference_edge():
    ref = np.array([1e-9, 9e-9, 17e-9])
    samp = ref + np.array([200e-12, 250e-12, 300e-12])
    assert trim.edge_delays(ref, samp) * 1e12 == pytest.approx([200, 250, 300])


def test_edge_delays_reject_a_swapped_edge():
    ref = np.array([1e-9, 9e-9, 17e-9])
    samp = ref - 100e-12
    with pytest.raises(trim.TrimError):
        trim.edge_delays(ref, samp)


def test_edge_delays_reject_a_missing_edge():
    ref = np.array([1e-9, 9e-9, 17e-9])
    with pytest.raises(trim.TrimError, match="no sample edge"):
        trim.edge_delays(ref, ref[:2] + 100e-12)


def test_decisions_take_the_slowest_cycle():
    samp = np.array([1e-9, 9e-9, 17e-9])
    early = samp + np.array([300e-12, 500e-12, 200e-12])
    assert trim.decisions(samp, early, [1, 0, 1], [1, 0, 1]) == (pytest.approx(500.0), 0)


def test_decisions_count_wrong_and_missing_cycles():
    samp = np.array([1e-9, 9e-9, 17e-9])
    early = np.array([1.3e-9, 17.2e-9])
    decide, wrong = trim.decisions(samp, early, [1, 1, 0], [1, 0, 0])
    assert decide == pytest.approx(300.0)
    assert wrong == 1


def test_decisions_need_matching_lengths():
    with pytest.raises(trim.TrimError):
        trim.decisions([1e-9, 9e-9], [1.2e-9], [1], [1, 0])
