import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("chain_bench", Path(__file__).resolve().parent.parent / "benches" / "chain_post.py")
chain = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(chain)

VDD = 1.8
TANK = 4e9
NAMES = ["time", "v(tank_p)", "v(tank_n)", "v(vdd)", "v(rst)", "v(clk_log)"]


def square(t, period, first=1e-9):
    """A rail-to-rail square wave of the given period, rising first at first."""
    return np.where(((t - first) % period) < period / 2, VDD, 0.0) * (t >= first)


def write_run(folder, clk_log, rst=None, stop=140e-9):
    t = np.arange(0, stop, 5e-12)
    tank = 0.5 * np.sin(2 * np.pi * TANK * t)
    columns = [t, 0.56 + tank, 0.56 - tank, np.full(t.shape, VDD),
               np.zeros(t.shape) if rst is None else rst(t), clk_log(t)]
    path = folder / "chain.txt"
    np.savetxt(path, np.column_stack(columns), header=" ".join(NAMES), comments="")
    return path


def test_divide_by_64(tmp_path):
    figures = chain.analyse(write_run(tmp_path, lambda t: square(t, 64 / TANK)))
    assert figures["division_min"] == pytest.approx(64, abs=0.05)
    assert figures["division_max"] == pytest.approx(64, abs=0.05)
    assert figures["clk_log_cycles"] >= 5


def test_divide_by_32_reads_half(tmp_path):
    figures = chain.analyse(write_run(tmp_path, lambda t: square(t, 32 / TANK)))
    assert figures["division_max"] == pytest.approx(32, abs=0.05)


def test_shortest_and_longest_in_either_order(tmp_path):
    # a cycle of 48 tank periods and one of 80 among cycles of 64, in both orders
    for cycles in ([64, 48, 80, 64, 64, 64], [64, 80, 48, 64, 64, 64]):
        edges = 42e-9 + np.concatenate([[0.0], np.cumsum(cycles)]) / TANK
        path = write_run(tmp_path, lambda t: np.where(
            np.any([(t >= edge) & (t < edge + 6e-9) for edge in edges], axis=0), VDD, 0.0))
        figures = chain.analyse(path)
        assert figures["division_min"] == pytest.approx(48, abs=0.05)
        assert figures["division_max"] == pytest.approx(80, abs=0.05)


def test_stopped_clock_fails(tmp_path):
    with pytest.raises(chain.MeasureError):
        chain.analyse(write_run(tmp_path, lambda t: np.zeros(t.shape)))


def test_reset_held_fails(tmp_path):
    with pytest.raises(chain.MeasureError, match="rst is high"):
        chain.analyse(write_run(tmp_path, lambda t: square(t, 64 / TANK), rst=lambda t: np.full(t.shape, VDD)))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(chain.MeasureError):
        chain.analyse(tmp_path / "chain.txt")
    (tmp_path / "chain.txt").write_text("time v(tank_p)\n0 0.5\nnot numbers\n")
    with pytest.raises(chain.MeasureError):
        chain.analyse(tmp_path / "chain.txt")


def test_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 14008\nTotal analysis time (seconds) = 46.7\n")
    assert chain.analysis_seconds(log) == pytest.approx(46.7)
    log.write_text("No. of Data Rows : 14008\n")
    with pytest.raises(chain.MeasureError):
        chain.analysis_seconds(log)
