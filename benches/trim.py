"""Sample trim bench: reference buffer, sample trim and detector, every trim code in one transient."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import measure, spice  # noqa: E402

PERIOD = 8e-9
SETTLE = 2
# full fine sweeps at coarse 0 and 3, and both fine ends at coarse 1 and 2
CODES = list(range(64)) + [64, 127, 128, 191] + list(range(192, 256))
COMMON = 1.35
DIFFERENTIAL = 2e-3
FIRST_EDGE = 1e-9
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class TrimError(ValueError):
    """Edge times that can't give the trim figures."""


def edge_delays(ref_rises, samp_rises, period=PERIOD):
    """Delay from each reference edge to the first sample edge after it, checked to lie inside one period."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    found = measure.nearest_after(samp_rises, ref_rises)
    delays = found - ref_rises
    if np.any(~np.isfinite(delays)):
        missing = int(np.sum(~np.isfinite(delays)))
        raise TrimError(f"{missing} reference edges have no sample edge after them")
    if np.any(delays >= period):
        raise TrimError(f"a sample edge came {delays.max() * 1e12:.0f} ps after its reference edge, a period or more")
    return delays


def trim_figures(codes, delays):
    """Range, step and offset figures in ps from the delay (s) measured at each trim code."""
    codes = [int(code) for code in codes]
    delays = np.asarray(delays, dtype=float)
    if len(codes) != delays.size:
        raise TrimError(f"{len(codes)} codes for {delays.size} delays")
    if len(set(codes)) != len(codes):
        raise TrimError("a trim code appears twice")
    table = dict(zip(codes, delays * 1e12))
    for code in (0, 255):
        if code not in table:
            raise TrimError(f"trim code {code} was not measured")

    fine_steps = [table[code] - table[code - 1] for code in table if code % 64 and code - 1 in table]
    coarse_steps = [table[code] - table[code - 64] for code in table if code >= 64 and code - 64 in table]
    # how far the top of one coarse code's fine sweep reaches past the bottom of the next
    overlaps = [table[code + 63] - table[code + 64] for code in (0, 64, 128) if code + 63 in table and code + 64 in table]
    if not fine_steps or not coarse_steps or not overlaps:
        raise TrimError("the codes hold no pair one fine or one coarse step apart, or no coarse code's ends")
    return {
        "range_ps": table[255] - table[0],
        "delay0_ps": table[0],
        "delay_max_ps": table[255],
        "coarse_step_min_ps": min(coarse_steps),
        "coarse_step_max_ps": max(coarse_steps),
        "fine_step_min_ps": min(fine_steps),
        "fine_step_max_ps": max(fine_steps),
        "overlap_min_ps": min(overlaps),
    }


def decisions(samp_rises, early_edges, early_levels, expected):
    """Worst settling time (ps) of early after each sample edge, and how many cycles ended on the wrong value.

    early_levels is early's value (0 or 1) just before the next reference edge, as the logic captures it.
    A cycle whose early edge is missing counts as wrong, so the figure needs early to toggle every cycle."""
    samp_rises = np.asarray(samp_rises, dtype=float)
    early_levels = np.asarray(early_levels)
    expected = np.asarray(expected)
    if not samp_rises.size == early_levels.size == expected.size:
        raise TrimError(f"{samp_rises.size} sample edges, {early_levels.size} captured values, {expected.size} expected")
    if samp_rises.size == 0:
        raise TrimError("no sample edges to judge the detector on")
    found = measure.nearest_after(early_edges, samp_rises)
    following = np.append(samp_rises[1:], np.inf)
    settled = np.isfinite(found) & (found < following)
    wrong = int(np.sum(~settled | (early_levels != expected)))
    if not np.any(settled):
        raise TrimError("early never moved after a sample edge")
    return float(np.max((found - samp_rises)[settled]) * 1e12), wrong


def pwl(times, levels):
    return " ".join(f"{time * 1e12:.1f}p {level:.6g}" for time, level in zip(times, levels))


def stepped(values, change, edge=50e-12):
    """PWL points of a level that moves to values[i] at the i-th change time."""
    times, levels = [0.0], [values[0]]
    for time, before, after in zip(change[1:], values[:-1], values[1:]):
        times += [time, time + edge]
        levels += [before, after]
    return pwl(times, levels)


def deck(corner, sequence, signs):
    vdd = corner.vdd
    cycles = len(sequence)
    change = [max(0.0, FIRST_EDGE + index * PERIOD - 2.5e-9) for index in range(cycles)]

    lines = ["* sample trim bench", corner.includes(), f'.include "{STANDARD_CELLS}"', ""]
    lines += ["* supplies", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    lines += ["* reference through 50 ohm with 100 ps edges",
              f"Vref ref_source 0 PULSE(0 {vdd} {FIRST_EDGE} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
              "Rref ref_source ref_in 50", ""]

    lines.append("* code bits from the logic's buffers, a new code every cycle while ref_buf is low")
    for bit in range(8):
        levels = [vdd * ((code >> bit) & 1) for code in sequence]
        lines.append(f"Vcode{bit} code{bit} 0 PWL({stepped(levels, change)})")
        lines.append(f"Xbuf{bit} code{bit} vss vss vdd vdd trim{bit} sky130_fd_sc_hd__buf_2")
    lines.append("Xbuf_en vdd vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2")
    lines.append("")

    lines.append("* divided clock held a few mV either side of its crossing, sign flipped every cycle")
    half = DIFFERENTIAL / 2
    lines.append(f"Vdiv_p div_p_source 0 PWL({stepped([COMMON + half * sign for sign in signs], change)})")
    lines.append(f"Vdiv_n div_n_source 0 PWL({stepped([COMMON - half * sign for sign in signs], change)})")
    lines += ["* CML output resistance and the wire to the detector",
              "Rdiv_p div_p_source div2_p 1k", "Rdiv_n div_n_source div2_n 1k",
              "Cdiv_p div2_p 0 8f", "Cdiv_n div2_n 0 8f", ""]

    lines += ["* blocks", "Xrefbuf vdd vss ref_in inj_en inj_pulse ref_buf tvn_refbuf",
              "Xsamptrim vdd vss ref_buf trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 samp_clk tvn_samptrim",
              "Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd", ""]
    lines += ["* loads of the blocks left out: injection pair gates, retimer and logic on ref_buf, capture flop",
              "Cinj inj_pulse 0 20f", "Cref ref_buf 0 15f", "Cearly early 0 3f", ""]

    stop = FIRST_EDGE + cycles * PERIOD
    lines += [".save v(ref_buf) v(samp_clk) v(early)", ".control", "set num_threads=1", "option trtol=1",
              f"tran 10p {stop * 1e9:.3f}n 0 20p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata trim.txt v(ref_buf) v(samp_clk) v(early)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = spice.Corner()
    sequence = [CODES[0]] * SETTLE + CODES
    signs = [1 if index % 2 == 0 else -1 for index in range(len(sequence))]
    spice.run(deck(corner, sequence, signs), corner.folder, "trim")
    wave = spice.read_table(corner.folder / "trim.txt")
    time, vdd = wave["time"], corner.vdd

    ref_rises = measure.crossings(time, wave["v(ref_buf)"], vdd / 2, "rise")
    samp_rises = measure.crossings(time, wave["v(samp_clk)"], vdd / 2, "rise")
    early_edges = measure.crossings(time, wave["v(early)"], vdd / 2, "both")
    if ref_rises.size != len(sequence):
        raise TrimError(f"{ref_rises.size} reference edges for {len(sequence)} cycles")

    delays = edge_delays(ref_rises, samp_rises)
    figures = trim_figures(sequence[SETTLE:], delays[SETTLE:])

    samp_used = delays + ref_rises
    capture = np.append(ref_rises[1:], time[-1]) - 10e-12
    levels = (np.interp(capture, time, wave["v(early)"]) > vdd / 2).astype(int)
    expected = (np.array(signs) > 0).astype(int)
    figures["decide_ps"], figures["wrong_decisions"] = decisions(samp_used[SETTLE:], early_edges,
                                                                 levels[SETTLE:], expected[SETTLE:])

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TrimError, measure.MeasureError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
