"""Lock figures of the closed loop: clk_out against the reference over the last reference cycles."""

import dataclasses

import numpy as np

from .measure import MeasureError

WINDOW = 16
MAX_PPM = 10.0
MAX_PHASE_PS = 1.0
MAX_FINE_CHANGES = 1


@dataclasses.dataclass
class Window:
    start: float
    stop: float
    period_ppm: float
    phase_pp_ps: float
    fine_changes: int

    @property
    def locked(self):
        return abs(self.period_ppm) <= MAX_PPM and self.phase_pp_ps < MAX_PHASE_PS and self.fine_changes <= MAX_FINE_CHANGES


def phases(ref_edges, out_edges, ratio=32):
    """clk_out phase after each reference edge, in seconds, unwrapped modulo one output period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < 2 or out_edges.size < 2:
        raise MeasureError("phases need at least two reference and two output edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    out_period = np.median(np.diff(ref_edges)) / ratio
    index = np.searchsorted(out_edges, ref_edges)
    if np.any(index >= out_edges.size):
        raise MeasureError("a reference edge has no output edge after it")
    raw = out_edges[index] - ref_edges
    return np.unwrap(raw / out_period * 2 * np.pi) / (2 * np.pi) * out_period


def window(ref_edges, out_edges, fine_times, last, ratio=32, cycles=WINDOW):
    """Figures of the cycles reference edges ending at reference edge number last."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    first = last - cycles
    if first < 0 or last >= ref_edges.size:
        raise MeasureError(f"a window of {cycles} cycles ending at edge {last} does not fit {ref_edges.size} reference edges")
    start, stop = ref_edges[first], ref_edges[last]
    out_edges = np.asarray(out_edges, dtype=float)
    inside = out_edges[(out_edges >= start) & (out_edges <= stop)]
    if inside.size < ratio * cycles // 2:
        raise MeasureError(f"only {inside.size} output edges in a window of {cycles} reference cycles")
    out_period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    ref_period = (stop - start) / cycles
    ppm = (out_period * ratio / ref_period - 1) * 1e6
    phase = phases(ref_edges[first:last + 1], out_edges, ratio)
    fine_times = np.asarray(fine_times, dtype=float)
    changes = int(np.count_nonzero((fine_times > start) & (fine_times <= stop)))
    return Window(start, stop, float(ppm), float((phase.max() - phase.min()) * 1e12), changes)


def settling(ref_edges, out_edges, fine_times, ratio=32, cycles=WINDOW):
    """The last window, and the time from which every later window is locked (None if the last is not)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    last = window(ref_edges, out_edges, fine_times, ref_edges.size - 1, ratio, cycles)
    if not last.locked:
        return last, None
    settled = last.start
    for end in range(ref_edges.size - 2, cycles - 1, -1):
        earlier = window(ref_edges, out_edges, fine_times, end, ratio, cycles)
        if not earlier.locked:
            break
        settled = earlier.start
    return last, settled
