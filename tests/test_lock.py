import numpy as np
import pytest

from turvane import lock
from turvane.measure import MeasureError

T_REF = 8e-9


def edges(cycles=40, ppm=0.0, offset=100e-12, jump=None):
    """Reference edges and clk_out edges at 32 times the reference, with a frequency error and an optional phase jump."""
    ref = np.arange(cycles + 1) * T_REF
    out_period = T_REF / 32 * (1 + ppm * 1e-6)
    out = offset + np.arange(32 * cycles + 40) * out_period
    if jump is not None:
        time, size = jump
        out = out + np.where(out > time, size, 0.0)
    return ref, out


def test_locked_output_is_locked():
    ref, out = edges()
    last = lock.window(ref, out, [], ref.size - 1)
    assert last.locked
    assert last.period_ppm == pytest.approx(0.0, abs=0.01)
    assert last.phase_pp_ps == pytest.approx(0.0, abs=1e-3)


def test_frequency_error_is_seen_with_its_sign():
    ref, out = edges(ppm=20.0)
    last = lock.window(ref, out, [], ref.size - 1)
    assert last.period_ppm == pytest.approx(20.0, rel=0.01)
    assert not last.locked
    ref, out = edges(ppm=-20.0)
    assert lock.window(ref, out, [], ref.size - 1).period_ppm == pytest.approx(-20.0, rel=0.01)


def test_phase_moves_are_peak_to_peak():
    ref, out = edges(jump=(30 * T_REF + 1e-9, 2e-12))
    last = lock.window(ref, out, [], ref.size - 1)
    assert last.phase_pp_ps == pytest.approx(2.0, abs=0.01)
    assert not last.locked


def test_phase_unwraps_across_an_output_period():
    ref, out = edges(offset=249.5e-12, jump=(30 * T_REF + 1e-9, 1e-12))
    phase = lock.phases(ref, out)
    assert (phase.max() - phase.min()) == pytest.approx(1e-12, abs=1e-15)


def test_fine_code_changes_are_counted_in_the_window():
    ref, out = edges()
    one = lock.window(ref, out, [39.5 * T_REF], ref.size - 1)
    two = lock.window(ref, out, [30.5 * T_REF, 39.5 * T_REF], ref.size - 1)
    early = lock.window(ref, out, [2 * T_REF, 3 * T_REF], ref.size - 1)
    assert (one.fine_changes, two.fine_changes, early.fine_changes) == (1, 2, 0)
    assert one.locked and not two.locked and early.locked


def test_settling_finds_the_last_disturbance():
    ref, out = edges(jump=(10 * T_REF + 1e-9, 5e-12))
    last, settled = lock.settling(ref, out, [])
    assert last.locked
    assert settled == pytest.approx(11 * T_REF)


def test_settling_is_none_when_unlocked():
    ref, out = edges(ppm=50.0)
    assert lock.settling(ref, out, [])[1] is None


def test_garbled_edges_fail():
    ref, out = edges()
    with pytest.raises(MeasureError, match="does not fit"):
        lock.window(ref[:10], out, [], 9)
    with pytest.raises(MeasureError, match="output edges"):
        lock.window(ref, out[:100], [], ref.size - 1)
    with pytest.raises(MeasureError, match="rise strictly"):
        lock.phases(ref[::-1], out)
    with pytest.raises(MeasureError, match="at least two"):
        lock.phases(ref, [])
