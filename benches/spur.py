#!/usr/bin/env python3
"""Spur bench: the reference sidebands of clk_out, locked at the LOCKED strength half a fine step off."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import measure, session, spectrum, spice  # noqa: E402

RATIO = 32
COARSE = 16
FINE = 32
DECK = spice.ROOT / "benches" / "spur.spice"
WAVES = ("v(tank_p)-v(tank_n)", "v(clk_out)", "v(inj_pulse_boost)")

# The free run reads its frequency after five of the slowest time constants (7.1 ns at ss_hot). The next
# fine code runs only to STEP_STOP, because both runs carry the same start-up creep, which cancels in
# their difference.
STEP = 5e-12
SETTLE = 36e-9
FREE_STOP = 50e-9
STEP_START = 15e-9
STEP_STOP = 25e-9
REF_START = FREE_STOP + 5e-9
EDGE = 100e-12
SESSION_STOP = 1e-6

# The lock run must settle for five of its own time constants before the window, counted from where the
# phase of clk_out starts to settle (2.33 periods at ss_hot, the slowest). A first pulse near the unstable
# side drifts away for several periods before that, so the run goes on as far as the count needs.
SETTLE_PERIODS = 14
MAX_SETTLE_PERIODS = 40
WINDOW_PERIODS = 4


class SpurError(ValueError):
    """A run that can't give a spur figure."""


def reference(vdd, f_ref, start):
    """The alter command that makes the reference fall half a period before start and rise at start."""
    return session.reference_alter(vdd, f_ref, start, EDGE)


def free_frequency(path, start, stop):
    """Free-running tank frequency (Hz) between start and stop from a waves table."""
    wave = spice.read_table(path)
    time, tank = (wave[column] for column in list(wave)[:2])
    if time[-1] < stop:
        raise SpurError(f"{path}: the free run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    edges = measure.crossings(time, tank, 0.0, "rise")
    return 1 / measure.period(edges[(edges > start) & (edges <= stop)])


def read_lock(path, vdd):
    """time and clk_out of the lock run, checked for a pulse of segment B."""
    wave = spice.read_table(path)
    columns = list(wave)
    if len(columns) != 4:
        raise SpurError(f"{path} holds {len(columns)} columns, expected 4")
    time, _, clk_out, boost = (wave[column] for column in columns)
    if np.max(boost[time > FREE_STOP]) > vdd / 2:
        raise SpurError("segment B pulsed with its boost low")
    return time, clk_out


def settled_after(time, clk_out, vdd, f_ref, periods):
    """Reference periods from the first pulse to five time constants into the settling, and the time
    constant, from the phase of clk_out over the first periods of the lock run."""
    carrier = RATIO * f_ref
    phases = np.array([spectrum.edge_phase(time, clk_out, vdd / 2, f_ref, REF_START + index / f_ref, 1)
                       for index in range(periods)])
    start, tau = spectrum.settling(np.unwrap(phases * 2 * np.pi * carrier) / (2 * np.pi * carrier))
    return int(np.ceil(start + 5 * tau)), tau


def figures(path, vdd, f_ref, settle):
    """Spur and lock figures of the lock run's waveforms, with the window settle periods in."""
    time, clk_out = read_lock(path, vdd)
    start = REF_START + settle / f_ref
    counts = spectrum.cycle_counts(time, clk_out, vdd / 2, f_ref, start, WINDOW_PERIODS)
    if not np.all(counts == RATIO):
        raise SpurError(f"clk_out is not locked in the window: {counts.tolist()} rising edges a reference period")
    needed, tau = settled_after(time, clk_out, vdd, f_ref, settle + WINDOW_PERIODS)
    if needed > settle:
        raise SpurError(f"the lock needs {needed} periods to settle, more than the {settle} before the window")

    half = WINDOW_PERIODS // 2
    first = spectrum.edge_phase(time, clk_out, vdd / 2, f_ref, start, half)
    second = spectrum.edge_phase(time, clk_out, vdd / 2, f_ref, start + half / f_ref, half)
    carrier_period = 1 / (RATIO * f_ref)
    drift = (second - first + carrier_period / 2) % carrier_period - carrier_period / 2
    return spectrum.spur_dbc(time, clk_out, f_ref, start, WINDOW_PERIODS, RATIO), drift, tau


def main():
    corner = spice.Corner()
    folder = corner.folder / "spur"
    values = {"coarse": COARSE, "fine": FINE, "step": STEP, "f_ref": 125e6, "ref_delay": 1.0, "stop": SESSION_STOP}
    run = session.Session(spice.compose(DECK, corner, values), folder / "lock")
    run.command("save tank_p tank_n clk_out inj_pulse_boost")

    # the next fine code, free-running beside the main run where two runs are allowed, gives the fine step
    next_code = run.branch(folder / "next", [f"alter vfine0 = {corner.vdd:.12g}"], STEP_STOP, WAVES)
    try:
        if spice.jobs() < 2:
            session.wait([next_code])
        run.advance(FREE_STOP)
        waves = run.write(run.folder / "free.txt", WAVES)
        if next_code.pid:
            session.wait([next_code])
    finally:
        session.cancel([next_code])
    free = free_frequency(waves, SETTLE, FREE_STOP)
    fine_step = free_frequency(waves, STEP_START, STEP_STOP) - free_frequency(next_code.folder / "waves.txt",
                                                                            STEP_START, STEP_STOP)
    if fine_step <= 0:
        raise SpurError(f"fine code {FINE + 1} runs {-fine_step / 1e6:.3g} MHz above code {FINE}")

    # reference half a fine step below the tank, as the tracking loop can leave it
    f_ref = (free - fine_step / 2) / RATIO
    run.command(reference(corner.vdd, f_ref, REF_START))
    settle = SETTLE_PERIODS
    while True:
        run.advance(REF_START + (settle + WINDOW_PERIODS + 0.25) / f_ref)
        waves = run.write(run.folder / "waves.txt", WAVES)
        needed, _ = settled_after(*read_lock(waves, corner.vdd), corner.vdd, f_ref, settle + WINDOW_PERIODS)
        if needed <= settle:
            break
        if needed > MAX_SETTLE_PERIODS:
            raise SpurError(f"the lock needs {needed} periods to settle, more than {MAX_SETTLE_PERIODS}")
        settle = needed
    spur, drift, tau = figures(waves, corner.vdd, f_ref, settle)
    run.close()

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    results = {
        "ref_spur_dbc": spur,
        "free_ghz": free / 1e9,
        "fine_step_mhz": fine_step / 1e6,
        "offset_mhz": -fine_step / 2 / 1e6,
        "phase_drift_ps": abs(drift) * 1e12,
        "lock_tau_periods": tau,
        "settle_periods": settle,
        "cpu_s": sum(use.ru_utime + use.ru_stime for use in usage),
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, SpurError, measure.MeasureError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
