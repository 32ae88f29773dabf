import math

import numpy as np
import pytest

from turvane import power
from turvane.measure import MeasureError

PERIOD = 8e-9


def square(t, high, low, duty=0.25):
    """A current that is high for the first duty of each PERIOD and low for the rest."""
    return np.where((t % PERIOD) < duty * PERIOD, high, low)


def test_cycle_average_of_a_square_current():
    t = np.linspace(0, 6 * PERIOD, 60001)
    current = square(t, 4e-3, 1e-3)
    edges = np.arange(1, 5) * PERIOD
    assert power.cycle_average(t, current, edges) == pytest.approx(1.75e-3, rel=1e-3)


def test_cycle_average_uses_whole_cycles_only():
    # a window cut off mid-cycle would not give the mean
    t = np.linspace(0, 6 * PERIOD, 60001)
    current = square(t, 4e-3, 0.0)
    assert power.cycle_average(t, current, [PERIOD, 3 * PERIOD]) == pytest.approx(1e-3, rel=1e-3)
    assert power.cycle_average(t, current, [PERIOD, 1.5 * PERIOD]) == pytest.approx(2e-3, rel=1e-3)


def test_cycle_average_keeps_the_sign():
    t = np.linspace(0, 4 * PERIOD, 4001)
    assert power.cycle_average(t, -2e-3 + 0 * t, [0, 4 * PERIOD]) == pytest.approx(-2e-3)


def test_cycle_average_interpolates_the_window_ends():
    t = np.array([0.0, 10e-9])
    ramp = np.array([0.0, 10e-3])
    assert power.cycle_average(t, ramp, [2e-9, 4e-9]) == pytest.approx(3e-3)


@pytest.mark.parametrize("edges", [[PERIOD], [], [2 * PERIOD, PERIOD], [0, math.nan]])
def test_cycle_average_needs_rising_edges(edges):
    t = np.linspace(0, 4 * PERIOD, 401)
    with pytest.raises(MeasureError):
        power.cycle_average(t, 0 * t, edges)


def test_cycle_average_refuses_cycles_outside_the_waveform():
    t = np.linspace(0, 4 * PERIOD, 401)
    with pytest.raises(MeasureError):
        power.cycle_average(t, 0 * t, [PERIOD, 5 * PERIOD])


def test_cycle_average_refuses_a_garbled_waveform():
    t = np.linspace(0, 4 * PERIOD, 401)
    current = 0 * t
    current[5] = math.nan
    with pytest.raises(MeasureError):
        power.cycle_average(t, current, [0, PERIOD])


def table_of(currents):
    t = np.linspace(0, 4 * PERIOD, 40001)
    table = {"time": t}
    for block, column in power.ANALOG_BLOCKS.items():
        table[column] = square(t, 2 * currents[block], 0.0, duty=0.5)
    return table


def test_block_currents_keep_each_block_apart():
    currents = {block: (index + 1) * 1e-4 for index, block in enumerate(power.ANALOG_BLOCKS)}
    found = power.block_currents(table_of(currents), [0, 4 * PERIOD])
    for block, value in currents.items():
        assert found[block] == pytest.approx(value, rel=1e-3)


def test_a_missing_block_fails():
    table = table_of({block: 1e-3 for block in power.ANALOG_BLOCKS})
    del table[power.ANALOG_BLOCKS["output"]]
    with pytest.raises(MeasureError, match="output"):
        power.block_currents(table, [0, PERIOD])


def test_a_table_without_time_fails():
    table = table_of({block: 1e-3 for block in power.ANALOG_BLOCKS})
    del table["time"]
    with pytest.raises(MeasureError):
        power.block_currents(table, [0, PERIOD])


def test_total_mw_sums_the_blocks():
    assert power.total_mw(1.8, {"core": 2.5e-3, "logic": 0.5e-3}) == pytest.approx(5.4)


@pytest.mark.parametrize("currents", [{}, {"core": math.nan}, {"core": 1e-3, "bias": math.inf}])
def test_total_mw_refuses_missing_or_garbled_currents(currents):
    with pytest.raises(MeasureError):
        power.total_mw(1.8, currents)
