"""Parameters of the real-number model from the model bench's block runs."""

import numpy as np

from .measure import MeasureError, crossings

COARSE_BITS = 5
FINE_BITS = 6
MIDDLE = (16, 32)
# units switched in by each whole bank as drawn: two a coarse code, one a fine code
COARSE_UNITS = 62
FINE_UNITS = 63


def flipped_codes(middle=MIDDLE):
    """The middle code, then the middle code with each coarse bit flipped, then with each fine bit flipped."""
    coarse, fine = middle
    return ([middle] + [(coarse ^ (1 << bit), fine) for bit in range(COARSE_BITS)]
            + [(coarse, fine ^ (1 << bit)) for bit in range(FINE_BITS)])


def tank_parameters(frequencies, middle=MIDDLE):
    """The model's tank parameters from {(coarse, fine): frequency in Hz} at every code of flipped_codes.

    Each bit's run gives its own load as a share x of the tank, through the line law f = f_mid / sqrt(1 + x),
    signed so that switching the bit on adds load. The model counts loads in units, and the unit is chosen so
    that each whole bank holds its drawn number of units. That sets the coarse step and the fine codes per
    coarse code, and the model then gives back every run's frequency exactly."""
    missing = [code for code in flipped_codes(middle) if code not in frequencies]
    if missing:
        raise MeasureError(f"no frequency for codes {missing}")
    values = {}
    for code in flipped_codes(middle):
        value = float(frequencies[code])
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the frequency at code {code} is {value}, not a positive number")
        values[code] = value

    f_mid = values[middle]
    shares = []
    for index, code in enumerate(flipped_codes(middle)[1:]):
        bank, bit = (0, index) if index < COARSE_BITS else (1, index - COARSE_BITS)
        switched_on = (code[bank] >> bit) & 1
        share = (f_mid / values[code]) ** 2 - 1
        share = share if switched_on else -share
        if share <= 0:
            name = "coarse" if bank == 0 else "fine"
            raise MeasureError(f"{name} bit {bit} does not lower the frequency when it is switched on "
                               f"({values[code] / 1e9:.6f} GHz at code {code} against {f_mid / 1e9:.6f} GHz)")
        shares.append(share)
    coarse, fine = np.array(shares[:COARSE_BITS]), np.array(shares[COARSE_BITS:])

    return {
        "f_mid_ghz": f_mid / 1e9,
        "coarse_step_mhz": f_mid / 1e6 * coarse.sum() / COARSE_UNITS,
        "fine_per_coarse": 2 * FINE_UNITS * coarse.sum() / (COARSE_UNITS * fine.sum()),
        "coarse_units": [float(value) for value in COARSE_UNITS * coarse / coarse.sum()],
        "fine_units": [float(value) for value in FINE_UNITS * fine / fine.sum()],
    }


def model_frequency(parameters, coarse, fine, middle=MIDDLE):
    """Frequency (Hz) that the model's line law gives at a code, for checking the parameters."""
    coarse_units = np.array(parameters["coarse_units"])
    fine_units = np.array(parameters["fine_units"])
    coarse_bits = np.array([(coarse >> bit) & 1 for bit in range(COARSE_BITS)]) - \
        np.array([(middle[0] >> bit) & 1 for bit in range(COARSE_BITS)])
    fine_bits = np.array([(fine >> bit) & 1 for bit in range(FINE_BITS)]) - \
        np.array([(middle[1] >> bit) & 1 for bit in range(FINE_BITS)])
    f_mid = parameters["f_mid_ghz"] * 1e9
    # the tank in units, and a fine unit's share of a coarse one
    tank = f_mid / 1e6 / parameters["coarse_step_mhz"]
    weight = 2 / parameters["fine_per_coarse"]
    added = coarse_bits @ coarse_units + weight * (fine_bits @ fine_units)
    return f_mid / np.sqrt(1 + added / tank)


def trim_law(codes, delays):
    """Fixed delay, coarse step and fine step (s) of delay = fixed + coarse * trim[7:6] + fine * trim[5:0], fitted
    by least squares to the delays measured at the codes, and the largest misfit (s)."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise MeasureError(f"{codes.size} trim codes for {delays.size} delays")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a trim delay is not a number")
    coarse, fine = codes >> 6, codes & 63
    if np.unique(coarse).size < 2 or np.unique(fine).size < 2:
        raise MeasureError("the trim codes must hold at least two coarse and two fine values")
    basis = np.column_stack([np.ones(codes.size), coarse, fine])
    terms, *_ = np.linalg.lstsq(basis, delays, rcond=None)
    fixed, coarse_step, fine_step = (float(term) for term in terms)
    if coarse_step <= 0 or fine_step <= 0:
        raise MeasureError(f"the trim steps are {coarse_step * 1e12:.2f} and {fine_step * 1e12:.2f} ps, "
                           "not both delays")
    return fixed, coarse_step, fine_step, float(np.max(np.abs(basis @ terms - delays)))


def delays_after(starts, ends, longest):
    """For each start, the time to the first end at or after it, kept where that is below longest (s)."""
    starts = np.asarray(starts, dtype=float)
    ends = np.sort(np.asarray(ends, dtype=float))
    index = np.searchsorted(ends, starts)
    inside = index < ends.size
    found = ends[index[inside]] - starts[inside]
    return found[found < longest]


def delays_before(ends, starts, longest):
    """For each end, the time since the last start before it, kept where that is below longest (s)."""
    ends = np.asarray(ends, dtype=float)
    starts = np.sort(np.asarray(starts, dtype=float))
    index = np.searchsorted(starts, ends) - 1
    inside = index >= 0
    found = ends[inside] - starts[index[inside]]
    return found[found < longest]


def _typical(delays, what, least=3):
    if delays.size < least:
        raise MeasureError(f"{what}: {delays.size} edges, at least {least} needed")
    return float(np.median(delays))


def edge_delay(rising, falling, what):
    """One delay for a model that moves both edges alike: the mean of the median rising and falling delays."""
    return (_typical(rising, f"{what}, rising") + _typical(falling, f"{what}, falling")) / 2


def divider_delays(table, vdd, start, period):
    """Delays (ps) of the divider chain, the retimer's phase capture and the output buffer, from the divider deck's
    written table, with the model's meaning of each.

    The CML divider and the output buffer are read from start on, where the blocks' slow bias nodes have settled,
    against the tank's rising zero crossings (period is the tank's), and so modulo a tank period, as the model
    uses them. The converter is read from each CML edge to the CMOS edge of the same sense. The TSPC stages are
    read over the whole run against their own clocks, and edges more than half the clock's period after it are
    left out. The retimer is read from the div2 edge that first finds ref_buf high."""
    time = table["time"]
    tank = crossings(time, table["v(tank_p)-v(tank_n)"], 0.0, "rise")
    tank_late = tank[tank >= start]
    half = vdd / 2

    def edges(name, edge, level=half):
        return crossings(time, table[name], level, edge)

    def late(name, edge, level=half):
        found = edges(name, edge, level)
        return found[found >= start]

    cml = "v(div2_p)-v(div2_n)"
    figures = {
        "div2_ps": _typical(delays_after(tank_late, edges(cml, "both", 0.0), period), "CML divider"),
        "converter_ps": edge_delay(delays_after(late(cml, "rise", 0.0), edges("v(div2)", "rise"), 2 * period),
                                   delays_after(late(cml, "fall", 0.0), edges("v(div2)", "fall"), 2 * period),
                                   "converter"),
        "outbuf_ps": _typical(delays_after(tank_late, edges("v(clk_out)", "rise"), period), "output buffer"),
    }

    # the five stages pooled, since the last ones toggle only a few times in the run
    stages = ["v(div2)", "v(div4)", "v(div8)", "v(div16)", "v(div32)", "v(clk_log)"]
    rising, falling = [], []
    for stage, (clock, output) in enumerate(zip(stages[:-1], stages[1:])):
        longest = 2 ** stage * period
        clock_edges = edges(clock, "rise")
        rising.append(delays_before(edges(output, "rise"), clock_edges, longest))
        falling.append(delays_before(edges(output, "fall"), clock_edges, longest))
    figures["tspc_ps"] = edge_delay(np.concatenate(rising), np.concatenate(falling), "TSPC stages")

    div2 = edges("v(div2)", "rise")
    references = edges("v(ref_buf)", "rise")
    retimed = div2[np.searchsorted(div2, references[references < div2[-1]])]
    spacing = float(np.min(np.diff(references))) if references.size > 1 else 0.0
    phases = ["v(phase2)", "v(phase1)", "v(phase0)"]
    rising = np.concatenate([delays_before(edges(name, "rise"), retimed, spacing) for name in phases])
    falling = np.concatenate([delays_before(edges(name, "fall"), retimed, spacing) for name in phases])
    figures["retime_ps"] = edge_delay(rising, falling, "retimer phase capture")
    return {name: value * 1e12 for name, value in figures.items()}
