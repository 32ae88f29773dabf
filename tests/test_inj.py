import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("inj_bench", Path(__file__).resolve().parent.parent / "benches" / "inj.py")
inj = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(inj)

T_REF = 8e-9


def edges(cycles=30, ppm=0.0, offset=60e-12, slip_at=None):
    """Reference edges and tank rising edges at 32 times the reference, with an error and an optional lost cycle."""
    ref = 1e-9 + np.arange(cycles + 1) * T_REF
    tank_period = T_REF / 32 / (1 + ppm * 1e-6)
    tank = offset + np.arange(32 * cycles + 64) * tank_period
    if slip_at is not None:
        later = tank > slip_at
        tank = np.concatenate([tank[~later], tank[later][1:]])
    return ref, tank


def test_pulse_sawtooth_is_not_read_as_a_frequency_error():
    # a locked tank 3000 ppm slow between pulses, pulled back 24 ps at each reference edge
    ref, tank = edges()
    drift = 3000e-6 * ((tank - 1e-9) % T_REF)
    locked, error = inj.lock_decision(ref, tank + drift)
    assert locked
    assert error == pytest.approx(0.0, abs=0.5)


def test_locked_tank_is_locked():
    locked, error = inj.lock_decision(*edges())
    assert locked
    assert error == pytest.approx(0.0, abs=1e-3)


def test_frequency_error_keeps_its_sign_and_size():
    for ppm in (25.0, -25.0):
        locked, error = inj.lock_decision(*edges(ppm=ppm))
        assert not locked
        assert error == pytest.approx(ppm, rel=1e-3)


def test_error_inside_the_tolerance_is_locked():
    assert inj.lock_decision(*edges(ppm=6.0))[0]
    assert inj.lock_decision(*edges(ppm=-6.0))[0]


def test_a_lost_cycle_in_the_window_is_a_slip():
    ref, tank = edges(slip_at=25 * T_REF)
    assert not inj.lock_decision(ref, tank)[0]


def test_a_slip_before_the_window_is_forgiven():
    ref, tank = edges(slip_at=4.5 * T_REF)
    assert inj.lock_decision(ref, tank)[0]


def test_short_or_garbled_edges_fail_clearly():
    ref, tank = edges(cycles=inj.WINDOW - 1)
    with pytest.raises(inj.LockError, match="window needs"):
        inj.lock_decision(ref, tank)
    ref, tank = edges()
    with pytest.raises(inj.LockError, match="cover"):
        inj.lock_decision(ref, tank[tank < 20 * T_REF])
    with pytest.raises(inj.LockError, match="rise strictly"):
        inj.lock_decision(ref[::-1], tank)
    with pytest.raises(inj.LockError, match="NaN"):
        inj.lock_decision(np.append(ref, np.nan), tank)


def test_a_slip_in_the_window_is_seen_before_the_run_ends():
    first = inj.CYCLES - inj.WINDOW
    ref, tank = edges(cycles=first + 3, slip_at=(first + 1.5) * T_REF)
    assert inj.slipped(ref, tank, first)
    # an extra edge, halfway between two in the same period
    ref, tank = edges(cycles=first + 3)
    extra = tank[np.searchsorted(tank, (first + 1.5) * T_REF)] + T_REF / 64
    assert inj.slipped(ref, np.sort(np.append(tank, extra)), first)
    ref, tank = edges(cycles=first + 3)
    assert not inj.slipped(ref, tank, first)
    # a slip in the settling part is left to the window's decision
    ref, tank = edges(cycles=first + 3, slip_at=(first - 2.5) * T_REF)
    assert not inj.slipped(ref, tank, first)
    # no whole period of the window yet
    ref, tank = edges(cycles=first)
    assert not inj.slipped(ref, tank, first)


def test_slip_check_refuses_garbled_edges():
    first = inj.CYCLES - inj.WINDOW
    ref, tank = edges(cycles=first + 3)
    with pytest.raises(inj.LockError, match="NaN"):
        inj.slipped(np.append(ref, np.nan), tank, first)
    with pytest.raises(inj.LockError, match="rise strictly"):
        inj.slipped(ref, tank[::-1], first)
    with pytest.raises(inj.LockError, match="start after"):
        inj.slipped(ref, tank[tank > ref[first + 1]], first)


def test_a_drift_past_twice_the_allowance_is_seen_before_the_run_ends():
    # 25 ppm moves the phase by 0.2 ps a period, past twice the 0.8 ps that the window allows after 9 periods
    first = inj.CYCLES - inj.WINDOW
    for ppm in (25.0, -25.0):
        ref, tank = edges(cycles=first + 9, ppm=ppm)
        assert inj.drifted(ref, tank, first)
        ref, tank = edges(cycles=first + 7, ppm=ppm)
        assert not inj.drifted(ref, tank, first)
    # half the error takes twice as long
    ref, tank = edges(cycles=first + 9, ppm=12.5)
    assert not inj.drifted(ref, tank, first)
    # the tank edges of the last reference period have not all come
    ref, tank = edges(cycles=first + 9, ppm=25.0)
    assert not inj.drifted(ref, tank[tank < ref[-1] - T_REF / 2], first)
    # no whole period of the window yet
    ref, tank = edges(cycles=first, ppm=1000.0)
    assert not inj.drifted(ref, tank, first)


def test_a_phase_that_comes_back_is_left_to_run():
    first = inj.CYCLES - inj.WINDOW
    ref, tank = edges(cycles=first + 6)
    # 25 ps away by the third period of the window, then 5 ps a period back
    periods = (tank - ref[first]) / T_REF
    away = np.interp(periods, [0, 3, 6], [0, 25e-12, 10e-12])
    assert not inj.drifted(ref, tank + away, first)
    assert inj.drifted(ref[:first + 4], (tank + away)[tank < ref[first + 3] + T_REF / 2], first)


def test_drift_check_refuses_garbled_edges():
    first = inj.CYCLES - inj.WINDOW
    ref, tank = edges(cycles=first + 3)
    with pytest.raises(inj.LockError, match="NaN"):
        inj.drifted(ref, np.append(tank, np.inf), first)
    with pytest.raises(inj.LockError, match="rise strictly"):
        inj.drifted(ref[::-1], tank, first)
    with pytest.raises(inj.LockError, match="start after"):
        inj.drifted(ref, tank[tank > ref[first + 1]], first)


def test_lock_checks_follow_each_edge_that_closes_a_window_period():
    f_ref = 1 / T_REF
    checks = np.array(inj.lock_checks(f_ref, 80e-9))
    assert checks.size == inj.WINDOW - 1
    edges_at = 80e-9 + np.arange(inj.CYCLES + 1) * T_REF
    first = inj.CYCLES - inj.WINDOW
    assert checks[0] == pytest.approx(edges_at[first + 1] + inj.TAIL * T_REF)
    assert checks[-1] < edges_at[inj.CYCLES]
    assert np.all(np.diff(checks) == pytest.approx(T_REF))


class PausedRun:
    """Stand-in for a paused session that hands out the vectors of a lock run so far."""

    def __init__(self, path):
        table = inj.spice.read_table(path)
        time = table["time"]
        # a repeated time point, as ngspice can write at a breakpoint
        self.wave = {"time": np.insert(time, 100, time[100]), "ref_buf": np.insert(table["v(ref_buf)"], 100, 0.0)}
        difference = np.insert(table["v(tank_p)-v(tank_n)"], 100, 0.0)
        self.wave["tank_p"] = difference / 2
        self.wave["tank_n"] = -difference / 2

    def vectors(self, names):
        return {name: self.wave[name] for name in names}


def test_window_stop_reads_the_paused_run(tmp_path):
    first = inj.CYCLES - inj.WINDOW
    stop = inj.window_stop(1.8)
    assert not stop(PausedRun(write_lock_waves(tmp_path / "locked.txt", first + 3)))
    slipped = write_lock_waves(tmp_path / "slipped.txt", first + 3, slip_at=1e-9 + (first + 1.3) * T_REF)
    assert stop(PausedRun(slipped))
    early = write_lock_waves(tmp_path / "early.txt", first + 3, slip_at=1e-9 + (first - 3) * T_REF)
    assert not stop(PausedRun(early))
    assert stop(PausedRun(write_lock_waves(tmp_path / "drifted.txt", first + 3, ppm=-100.0)))
    assert not stop(PausedRun(write_lock_waves(tmp_path / "slow.txt", first + 3, ppm=-40.0)))


def test_pulse_width_and_delay():
    t = np.linspace(0, 20e-9, 400001)
    ref_buf = np.where((t % T_REF) < T_REF / 2, 1.8, 0.0)
    ref_buf[t < 1e-9] = 0.0
    pulse = np.where(((t > 8.7e-9) & (t < 8.745e-9)) | ((t > 16.7e-9) & (t < 16.745e-9)), 1.8, 0.0)
    width, delay = inj.pulse_figures(t, ref_buf, pulse, 1.8)
    assert width == pytest.approx(45e-12, abs=0.2e-12)
    assert delay == pytest.approx(722.5e-12, abs=0.2e-12)


def test_missing_pulse_fails_clearly():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(inj.LockError, match="whole pulse"):
        inj.pulse_figures(t, np.zeros_like(t), np.zeros_like(t), 1.8)


def free_waves(f_first=4.0e9, f_second=4.0002e9, settle=40e-9, stop=70e-9, points=400001):
    """A tank at f_first up to the middle of the window and f_second after it, with continuous phase."""
    t = np.linspace(0, stop + 1e-9, points)
    middle = (settle + stop) / 2
    phase = np.where(t < middle, f_first * t, f_first * middle + f_second * (t - middle))
    tank = np.sin(2 * np.pi * phase)
    common = 0.55 + 0.01 * (t > settle)
    return t, tank, common, np.zeros_like(t)


def test_free_figures_give_frequency_drift_and_common_mode():
    t, tank, common, pulse = free_waves()
    free, drift, mean, zero = inj.free_figures(t, tank, common, pulse, 1.8)
    assert free == pytest.approx(4.0001e9, rel=2e-6)
    assert drift == pytest.approx(0.2e6, rel=0.05)
    assert mean == pytest.approx(0.56, abs=1e-6)
    assert zero.min() > 60e-9 and zero.max() <= 70e-9
    assert zero.size == pytest.approx(80, abs=1)
    falling = inj.free_figures(*free_waves(f_first=4.0002e9, f_second=4.0e9), 1.8)[1]
    assert falling == pytest.approx(-0.2e6, rel=0.05)


def test_free_figures_refuse_a_pulse_or_a_short_run():
    t, tank, common, pulse = free_waves()
    pulse[t > 50e-9] = 1.8
    with pytest.raises(inj.LockError, match="pulse fired"):
        inj.free_figures(t, tank, common, pulse, 1.8)
    t, tank, common, pulse = free_waves()
    with pytest.raises(inj.LockError, match="ends at"):
        inj.free_figures(t, tank, common, pulse, 1.8, stop=80e-9)


def test_reference_falls_half_a_period_before_it_rises():
    command = inj.reference(1.8, 125e6, 75e-9)
    assert command.startswith("alter @vref[pulse] = [")
    values = command.split("[")[2].split("]")[0].split()
    high, low, delay, rise, fall, width, period = (float(value) for value in values)
    assert (high, low) == (1.8, 0.0)
    assert period == pytest.approx(8e-9)
    assert delay == pytest.approx(71e-9)
    assert delay + rise + width == pytest.approx(75e-9)
    assert rise == fall == pytest.approx(inj.EDGE)


def write_lock_waves(path, cycles, slip_at=None, ppm=0.0):
    """A waves.txt table of a lock run: ref_buf with cycles + 1 rising edges and a tank at 32 times it, with a
    frequency error and an optional lost cycle."""
    t = np.arange(0, 1e-9 + (cycles + 0.5) * T_REF, 2e-12)
    ref_buf = np.where(((t - 1e-9) % T_REF < T_REF / 2) & (t >= 1e-9 - T_REF / 2), 1.8, 0.0)
    ref_buf[t < 1e-9 - T_REF / 2] = 1.8
    phase = 32 * (1 + ppm * 1e-6) * (t - 0.3e-9) / T_REF
    if slip_at is not None:
        phase = phase - np.clip((t - slip_at) / 1e-9, 0, 1)
    tank = np.sin(2 * np.pi * phase)
    rows = np.column_stack([t, tank, np.full_like(t, 1.1), ref_buf, np.zeros_like(t), np.zeros_like(t)])
    header = " time v(tank_p)-v(tank_n) v(tank_p)+v(tank_n) v(ref_buf) v(inj_pulse) v(inj_pulse_boost)\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_held_judges_the_window_and_counts_reference_edges(tmp_path):
    assert inj.held(write_lock_waves(tmp_path / "locked.txt", inj.CYCLES), 1.8)
    slipped = write_lock_waves(tmp_path / "slipped.txt", inj.CYCLES, slip_at=1e-9 + (inj.CYCLES - 3) * T_REF)
    assert not inj.held(slipped, 1.8)
    with pytest.raises(inj.LockError, match="reference edges"):
        inj.held(write_lock_waves(tmp_path / "short.txt", inj.CYCLES - 1), 1.8)
    with pytest.raises(inj.LockError, match="reference edges"):
        inj.held(write_lock_waves(tmp_path / "long.txt", inj.CYCLES + 1), 1.8)


def test_held_takes_a_run_stopped_by_a_slip_or_a_drift_in_the_window(tmp_path):
    first = inj.CYCLES - inj.WINDOW
    stopped = write_lock_waves(tmp_path / "stopped.txt", first + 3, slip_at=1e-9 + (first + 1.3) * T_REF)
    assert not inj.held(stopped, 1.8)
    assert not inj.held(write_lock_waves(tmp_path / "drifted.txt", first + 3, ppm=100.0), 1.8)
    # stopped short with its only slip in the settling part: no decision can be read
    early = write_lock_waves(tmp_path / "early.txt", first + 3, slip_at=1e-9 + (first - 3) * T_REF)
    with pytest.raises(inj.LockError, match="no slip or drift in the window"):
        inj.held(early, 1.8)
    # stopped short with a drift inside the allowance
    with pytest.raises(inj.LockError, match="no slip or drift in the window"):
        inj.held(write_lock_waves(tmp_path / "slow.txt", first + 3, ppm=30.0), 1.8)



class LockRun:
    def __init__(self, folder, offset):
        self.folder = folder
        self.offset = offset
        self.cpu_s = 0.0


class LockRuns:
    """Stand-in lock runs, finished in the order they start, that hold up to a limit (Hz) on each side."""

    def __init__(self, limits):
        self.limits = limits
        self.started = []
        self.running = []
        self.most = 0

    def branch(self, run, folder, vdd, f_ref, begin, until, boost=1, checks=(), stop=None):
        offset = round(f_ref * inj.RATIO - 4e9)
        # every lock run can stop at a slip in its window, and at no pause before the window or past its end
        assert len(checks) == inj.WINDOW - 1 and callable(stop)
        assert begin + (inj.CYCLES - inj.WINDOW + 1) / f_ref < checks[0] and checks[-1] < until
        self.started.append(offset)
        self.running.append(LockRun(folder, offset))
        self.most = max(self.most, len(self.running))
        return self.running[-1]

    def wait(self, branches):
        self.finished = self.running.pop(0)
        assert self.finished in branches
        return self.finished

    def held(self, path, vdd):
        offset = self.finished.offset
        return abs(offset) <= self.limits[1 if offset > 0 else -1]


def searched(monkeypatch, tmp_path, limits, ranges, jobs=2):
    runs = LockRuns(limits)
    monkeypatch.setattr(inj, "SEARCH_RUNS", 4)
    monkeypatch.setattr(inj, "SEARCH_UP", 1.25)
    monkeypatch.setattr(inj, "SEARCH_DOWN", 0.75)
    monkeypatch.setattr(inj, "SEARCH_GAP", 0.125)
    monkeypatch.setenv("TURVANE_JOBS", str(jobs))
    monkeypatch.setattr(inj, "lock_plan", lambda free, offset, landing: ((free + offset) / inj.RATIO, 80e-9))
    monkeypatch.setattr(inj, "branch", runs.branch)
    monkeypatch.setattr(inj, "held", runs.held)
    monkeypatch.setattr(inj.session, "wait", runs.wait)
    monkeypatch.setattr(inj.session, "cancel", lambda branches: None)
    found = inj.search(None, SimpleNamespace(vdd=1.8), tmp_path, 4e9, ranges, None)
    return found, runs


def started(runs, sign):
    return [offset for offset in runs.started if offset * sign > 0]


@pytest.mark.parametrize("jobs", [1, 2])
def test_search_brackets_each_side_between_a_held_and_a_failed_run(monkeypatch, tmp_path, jobs):
    # the smaller low side starts a quarter below its prediction, the larger high side at it
    found, runs = searched(monkeypatch, tmp_path, {-1: 3.2e6, 1: 12.0e6}, ((-1, 4e6), (1, 10e6)), jobs)
    assert found[-1] == pytest.approx((3.0e6, 3.5e6))
    assert found[1] == pytest.approx((11.25e6, 12.5e6))
    assert started(runs, -1) == [-3_000_000, -3_500_000]
    assert started(runs, 1) == [10_000_000, 12_500_000, 11_250_000]
    assert runs.most == jobs


def test_search_runs_the_smaller_prediction_only_where_its_bracket_closes_there(monkeypatch, tmp_path):
    found, runs = searched(monkeypatch, tmp_path, {-1: 3.8e6, 1: 12.0e6}, ((-1, 4e6), (1, 10e6)))
    assert found[-1] == pytest.approx((3.5e6, 4.0e6))
    assert started(runs, -1) == [-3_000_000, -3_500_000, -4_000_000]
    # the prediction holds, so the side goes on up by a quarter
    found, runs = searched(monkeypatch, tmp_path, {-1: 4.2e6, 1: 12.0e6}, ((-1, 4e6), (1, 10e6)))
    assert found[-1] == pytest.approx((4.0e6, 5.0e6))
    assert started(runs, -1) == [-3_000_000, -3_500_000, -4_000_000, -5_000_000]
    # far below: down by a quarter, then halved
    found, runs = searched(monkeypatch, tmp_path, {-1: 2.5e6, 1: 12.0e6}, ((-1, 4e6), (1, 10e6)))
    assert found[-1] == pytest.approx((2.25e6, 2.625e6))
    assert started(runs, -1) == [-3_000_000, -2_250_000, -2_625_000]


def test_search_takes_the_smaller_side_from_the_prediction(monkeypatch, tmp_path):
    found, runs = searched(monkeypatch, tmp_path, {-1: 9.0e6, 1: 3.2e6}, ((-1, 10e6), (1, 4e6)))
    assert found[1] == pytest.approx((3.0e6, 3.5e6))
    assert found[-1] == pytest.approx((8.75e6, 10.0e6))
    assert started(runs, 1) == [3_000_000, 3_500_000]
    assert started(runs, -1) == [-10_000_000, -7_500_000, -8_750_000]


def test_search_reports_a_side_that_never_held_or_never_failed(monkeypatch, tmp_path):
    found, runs = searched(monkeypatch, tmp_path, {-1: 0.5e6, 1: 100e6}, ((-1, 4e6), (1, 10e6)))
    assert found[-1][0] == 0.0
    assert found[-1][1] == pytest.approx(4e6 * 0.75 ** 4)
    assert found[1][0] == pytest.approx(10e6 * 1.25 ** 3)
    assert found[1][1] is None
    # a side that the curve can't hold is not run at all, and the other is the larger one
    found, runs = searched(monkeypatch, tmp_path, {-1: 3.2e6, 1: 3.2e6}, ((-1, 0.0), (1, 4e6)))
    assert found[-1] == (0.0, None)
    assert found[1] == pytest.approx((3.0e6, 3.5e6))
    assert runs.started == [4_000_000, 3_000_000, 3_500_000]


def test_next_offset_widens_narrows_and_halves(monkeypatch):
    monkeypatch.setattr(inj, "SEARCH_UP", 1.25)
    monkeypatch.setattr(inj, "SEARCH_DOWN", 0.75)
    monkeypatch.setattr(inj, "SEARCH_GAP", 0.125)
    assert inj.next_offset(4e6, 0.0, None) == pytest.approx(4e6)
    assert inj.next_offset(4e6, 4e6, None) == pytest.approx(5e6)
    assert inj.next_offset(4e6, 0.0, 4e6) == pytest.approx(3e6)
    assert inj.next_offset(4e6, 3e6, 4e6) == pytest.approx(3.5e6)
    # an offset taken as failed, until the held one comes within an eighth of it
    assert inj.next_offset(4e6, 0.0, None, 4e6) == pytest.approx(3e6)
    assert inj.next_offset(4e6, 3e6, None, 4e6) == pytest.approx(3.5e6)
    assert inj.next_offset(4e6, 3.5e6, None, 4e6) == pytest.approx(4e6)
    assert inj.next_offset(4e6, 3e6, 3.5e6, 4e6) == pytest.approx(3.25e6)


def test_read_picks_either_pulse_and_refuses_an_old_table(tmp_path):
    t = np.linspace(0, 1e-9, 101)
    rows = np.column_stack([t, np.sin(t * 1e10), np.full_like(t, 1.2), np.zeros_like(t), np.full_like(t, 0.5),
                            np.full_like(t, 1.5)])
    path = tmp_path / "waves.txt"
    header = " time v(tank_p)-v(tank_n) v(tank_p)+v(tank_n) v(ref_buf) v(inj_pulse) v(inj_pulse_boost)\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert inj.read(path)[4][0] == pytest.approx(0.5)
    assert inj.read(path, boost=True)[4][0] == pytest.approx(1.5)
    assert inj.read(path)[2][0] == pytest.approx(0.6)
    old = tmp_path / "old.txt"
    old.write_text(" time a b c d\n" + "\n".join(" ".join(f"{value:.9e}" for value in row[:5]) for row in rows) + "\n")
    with pytest.raises(inj.LockError, match="expected 6"):
        inj.read(old)


class CurveRun:
    """Stand-in curve run: a free-running tank whose phase steps at each pulse by a known curve of its arrival."""

    free = 3.97e9
    terms = (0.01, -0.08, 0.03)

    def branch(self, run, folder, vdd, f_ref, begin, until, boost=1, checks=(), stop=None):
        self.folder = folder
        self.cpu_s = 1.0
        folder.mkdir(parents=True, exist_ok=True)
        t = np.arange(inj.FREE_STOP, until, 2e-12)
        centres = begin + 0.8e-9 + np.arange(40) / f_ref
        centres = centres[centres < until - 0.1e-9]
        offset, sine, cosine = self.terms
        phase = self.free * t + 0.1
        for centre in centres:
            arrival = np.interp(centre, t, phase) % 0.5
            phase = phase + np.where(t > centre, offset + sine * np.sin(4 * np.pi * arrival)
                                     + cosine * np.cos(4 * np.pi * arrival), 0.0)
        pulse = np.where(np.min(np.abs(t[:, None] - centres[None, :]), axis=1) < 25e-12, vdd, 0.0)
        rows = np.column_stack([t, np.sin(2 * np.pi * phase), np.full_like(t, 1.1), np.full_like(t, vdd), pulse,
                                pulse])
        header = " time v(tank_p)-v(tank_n) v(tank_p)+v(tank_n) v(ref_buf) v(inj_pulse) v(inj_pulse_boost)\n"
        (folder / "waves.txt").write_text(header + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                             for row in rows) + "\n")
        return self


def test_curve_reads_a_known_curve_from_every_pulse(monkeypatch, tmp_path):
    monkeypatch.setattr(inj, "branch", CurveRun().branch)
    monkeypatch.setattr(inj.session, "wait", lambda branches: branches[0])
    monkeypatch.setattr(inj.session, "cancel", lambda branches: None)
    corner = SimpleNamespace(vdd=1.8)
    terms, delay, waves = inj.curve(None, corner, tmp_path / "curve", CurveRun.free)
    assert terms == pytest.approx(CurveRun.terms, abs=1e-3)
    assert delay == pytest.approx(0.8e-9, abs=1e-12)
    time, _, _, _, pulse = inj.read(waves)
    assert inj.injection.pulses(time, pulse, 1.8)[0].size == inj.CURVE_PULSES + 1
    # a run that ends inside the last pulse's window would read that pulse early
    monkeypatch.setattr(inj, "CURVE_END", 1e-9)
    with pytest.raises(inj.LockError, match="before the reference edge"):
        inj.curve(None, corner, tmp_path / "short", CurveRun.free, pulses=inj.CURVE_PULSES_LOCKED)
