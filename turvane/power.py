"""Supply currents averaged over whole clock cycles, and the IP's power from them."""

import numpy as np

from .measure import MeasureError, _checked

# block group: ammeter column of the analog deck's table
ANALOG_BLOCKS = {
    "core": "i(v.xtop.vsupply_core)",
    "banks": "i(v.xtop.vsupply_banks)",
    "divider": "i(v.xtop.vsupply_divider)",
    "tspc": "i(v.xtop.vsupply_tspc)",
    "output": "i(v.xtop.vsupply_output)",
    "reference": "i(v.xtop.vsupply_reference)",
    "bias": "i(v.xtop.vsupply_bias)",
}


def cycle_average(t, current, edges):
    """Mean of current over the whole cycles between the first and last of edges (at least two, rising)."""
    t, current = _checked(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"a cycle average needs two finite edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges must rise strictly")
    begin, end = edges[0], edges[-1]
    if begin < t[0] or end > t[-1]:
        raise MeasureError(f"the cycles from {begin:g} to {end:g} s run outside the waveform's {t[0]:g} to {t[-1]:g} s")

    # trapezoidal charge, with the window's ends interpolated onto the waveform
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, current)], current[inside], [np.interp(end, t, current)]))
    charge = float(np.trapezoid(values, times))
    return charge / (end - begin)


def block_currents(table, edges, blocks=None):
    """{block: mean supply current (A)} over whole cycles, from a table with a time column and every block's column."""
    blocks = ANALOG_BLOCKS if blocks is None else blocks
    if "time" not in table:
        raise MeasureError("the table has no time column")
    missing = [f"{block} ({column})" for block, column in blocks.items() if column not in table]
    if missing:
        raise MeasureError(f"the table lacks the supply current of {', '.join(missing)}")
    return {block: cycle_average(table["time"], table[column], edges) for block, column in blocks.items()}


def total_mw(vdd, currents):
    """Power (mW) drawn from vdd by the sum of currents (A), each of which must be finite."""
    values = np.array(list(currents.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"no finite supply currents to sum: {currents}")
    return float(vdd * values.sum() * 1e3)
