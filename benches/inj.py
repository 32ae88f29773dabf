#!/usr/bin/env python3
"""Injection bench: the tank common mode, the switch, the pulse at its gates, the correction per pulse and the lock range."""

import collections
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import injection, measure, session, spice  # noqa: E402

RATIO = 32
F_REF = 125e6
COARSE = 16
FINE = 32
DECK = spice.ROOT / "benches" / "inj.spice"
SWITCH_DECK = spice.ROOT / "benches" / "inj_switch.spice"
WAVES = ("v(tank_p)-v(tank_n)", "v(tank_p)+v(tank_n)", "v(ref_buf)", "v(inj_pulse)", "v(inj_pulse_boost)")

# One transient free-runs the tank to FREE_STOP and pauses, and the curve and lock runs are forks of it, so
# each starts from the same settled tank and the settling is paid for once. All of them use one step, so the
# trapezoidal rule's lag is common to them.
# The slowest nodes (bank plates, divider clock bias) settle with a time constant of 7.1 ns at ss_hot, 4.9 ns
# at tt and 4.5 ns at ff_cold, so the free-running window starts after five of the slowest and a margin.
STEP = 5e-12
SETTLE = 40e-9
FREE_STOP = 70e-9
REF_START = FREE_STOP + 5e-9
EDGE = 100e-12
# end of the paused transient, well past the point where every fork stops itself
SESSION_STOP = 1e-6

# correction curve: pulses at sliding arrival phases, with the reference this far above the free-running tank
CURVE_OFFSET = 30e6
# A run makes one pulse more than its count. Fitted to the first 14 and 10 pulses of the 17 that each curve
# of the last sign-off run held, no term moved by more than 0.6 (both segments) and 1.2 (segment A) of its
# standard error at any corner.
CURVE_PULSES = 13
CURVE_PULSES_LOCKED = 9
# A pulse leaves the tank running fast for 3 to 6 ns while its swing recovers, so its step is read in the 2 ns
# before the next reference edge, and the run stops just before the edge that follows its last pulse. At
# ss_hot the pulse centre comes 1.2 ns after its edge.
LATE = (2.1e-9, 0.1e-9)
CURVE_END = 0.05e-9

# lock runs: the decision looks at the last WINDOW of CYCLES reference periods
# Both segments pull the low side's lock phase back by only about 0.3 of an error a pulse at ss_hot (a time
# constant of 2.8 periods), and the landing can be 0.07 cycles off, so the window starts 12 periods in. A run
# that slips in the window has failed whatever follows, so it stops there. So has a run whose phase has moved
# by DRIFT times the window's allowance since the window began and still moves away, because a pulse removes
# less than the whole phase error and the phase settles without overshoot. A held run moves by at most the
# allowance in its window (half of it in the slowest so far), and a failing run near the edge moves by half
# of it or more a period, so it stops up to 9 periods early.
CYCLES = 22
WINDOW = 10
TAIL = 0.25
MAX_PPM = 10.0
DRIFT = 2.0
# Each side of the lock range starts at the curve's prediction, then goes up by a quarter until a run fails or
# down by a quarter until one holds, and then halves the gap between them. A side stops once its last held
# run and first failed run lie within an eighth of the prediction, because a run near the edge drifts slowly
# and runs well into its window before it fails. The curve
# overstates the smaller side: at every corner and both crossings its edge lay between 0.65 and 0.875 of the
# prediction, and the larger side's between 0.875 and 1.41. So the smaller side takes its prediction as failed
# and starts a quarter below it, and runs the prediction only where its bracket closes there.
SEARCH_RUNS = 4
SEARCH_UP = 1.25
SEARCH_DOWN = 0.75
SEARCH_GAP = 0.125

# CPU seconds of the forked runs, by part
spent = collections.Counter()


class LockError(ValueError):
    """Edge times or search steps that can't give a lock decision."""


def lock_decision(ref_edges, tank_edges, ratio=RATIO, cycles=WINDOW, max_ppm=MAX_PPM):
    """(locked, frequency error in ppm) over the last cycles reference periods.

    Locked means every reference period in the window holds exactly ratio tank edges, so the phase
    never slipped, and the mean tank frequency is ratio times the reference within max_ppm."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    tank_edges = np.asarray(tank_edges, dtype=float)
    if ref_edges.ndim != 1 or tank_edges.ndim != 1:
        raise LockError("edge times must be 1-D")
    if ref_edges.size < cycles + 1:
        raise LockError(f"{ref_edges.size} reference edges, the window needs {cycles + 1}")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(tank_edges))):
        raise LockError("edge times hold NaN or infinite values")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(tank_edges) <= 0):
        raise LockError("edge times must rise strictly")
    window = ref_edges[-cycles - 1:]
    if tank_edges.size < 3 or tank_edges[0] > window[0] or tank_edges[-1] < window[-1]:
        raise LockError("the tank edges do not cover the last reference cycles")

    counts = np.diff(np.searchsorted(tank_edges, window))
    # end to end over whole reference cycles, since a fit through the edges would read each pulse's
    # sawtooth as a frequency error
    first = int(np.searchsorted(tank_edges, window[0]))
    if first + ratio * cycles >= tank_edges.size:
        raise LockError("the tank edges end before the window's last reference cycle is complete")
    tank_period = (tank_edges[first + ratio * cycles] - tank_edges[first]) / (ratio * cycles)
    ref_period = (window[-1] - window[0]) / cycles
    error_ppm = (ref_period / (ratio * tank_period) - 1) * 1e6
    locked = bool(np.all(counts == ratio) and abs(error_ppm) <= max_ppm)
    return locked, float(error_ppm)


def window_edges(ref_edges, tank_edges, first):
    """Both edge lists as arrays, checked, for a test of the window from reference edge number first on."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    tank_edges = np.asarray(tank_edges, dtype=float)
    if ref_edges.ndim != 1 or tank_edges.ndim != 1:
        raise LockError("edge times must be 1-D")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(tank_edges))):
        raise LockError("edge times hold NaN or infinite values")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(tank_edges) <= 0):
        raise LockError("edge times must rise strictly")
    if ref_edges.size > first and (tank_edges.size == 0 or tank_edges[0] > ref_edges[first]):
        raise LockError("the tank edges start after the window")
    return ref_edges, tank_edges


def slipped(ref_edges, tank_edges, first, ratio=RATIO):
    """Whether a whole reference period from reference edge number first on holds other than ratio tank edges.

    Such a period fails the lock decision of a window that starts at or before first, whatever follows."""
    ref_edges, tank_edges = window_edges(ref_edges, tank_edges, first)
    if ref_edges.size < first + 2:
        return False
    counts = np.diff(np.searchsorted(tank_edges, ref_edges[first:]))
    return bool(np.any(counts != ratio))


def drifted(ref_edges, tank_edges, first, ratio=RATIO, cycles=WINDOW, max_ppm=MAX_PPM, limit=DRIFT):
    """Whether the tank's phase, from reference edge number first to the last one whose ratio tank edges have
    all come, has moved by more than limit times what the lock decision allows over cycles periods, and moved
    further the same way in the last of those periods.

    The phase is taken end to end over whole reference periods, as in the lock decision."""
    ref_edges, tank_edges = window_edges(ref_edges, tank_edges, first)
    start = int(np.searchsorted(tank_edges, ref_edges[first])) if ref_edges.size > first else 0
    periods = min(ref_edges.size - 1 - first, (tank_edges.size - 1 - start) // ratio)
    if periods < 1:
        return False
    last = np.array([periods - 1, periods])
    moved = (tank_edges[start + ratio * last] - tank_edges[start]) - (ref_edges[first + last] - ref_edges[first])
    allowed = max_ppm * 1e-6 * cycles * (ref_edges[first + periods] - ref_edges[first]) / periods
    return bool(abs(moved[1]) > limit * allowed and moved[1] * (moved[1] - moved[0]) > 0)


def pulse_figures(time, ref_buf, pulse, vdd):
    """Mean inj_pulse width at half swing, and mean delay from a ref_buf rise to the centre of the pulse after it, in s."""
    half = vdd / 2
    starts = measure.crossings(time, pulse, half, "rise")
    ends = measure.nearest_after(measure.crossings(time, pulse, half, "fall"), starts)
    whole = np.isfinite(ends)
    if not np.any(whole):
        raise LockError("inj_pulse never made a whole pulse above half the supply")
    starts, ends = starts[whole], ends[whole]
    centres = (starts + ends) / 2
    references = measure.crossings(time, ref_buf, half, "rise")
    before = np.searchsorted(references, centres) - 1
    if np.any(before < 0):
        raise LockError("an injection pulse came before the first ref_buf edge")
    return float(np.mean(ends - starts)), float(np.mean(centres - references[before]))


def reference(vdd, f_ref, start):
    """The alter command that makes the reference fall half a period before start and rise at start."""
    return session.reference_alter(vdd, f_ref, start, EDGE)


def read(path, boost=False):
    """time, tank differential, tank common mode (V), ref_buf and inj_pulse from a waves.txt table, or
    inj_pulse_boost in place of inj_pulse."""
    wave = spice.read_table(path)
    columns = list(wave)
    if len(columns) != 6:
        raise LockError(f"{path} holds {len(columns)} columns, expected 6")
    time, difference, total, ref_buf, pulse, pulse_boost = (wave[column] for column in columns)
    return time, difference, total / 2, ref_buf, pulse_boost if boost else pulse


def free_run(corner, folder):
    """The bench's transient, free-running with the reference held high and paused just past FREE_STOP."""
    values = {"coarse": COARSE, "fine": FINE, "step": STEP, "inj_on": 1, "boost": 1, "f_ref": F_REF, "ref_delay": 1.0,
              "stop": SESSION_STOP}
    run = session.Session(spice.compose(DECK, corner, values), folder / "free")
    run.command("save tank_p tank_n ref_buf inj_pulse inj_pulse_boost")
    run.advance(FREE_STOP)
    run.save_log()
    return run


def free_figures(time, tank, common, pulse, vdd, settle=SETTLE, stop=FREE_STOP):
    """Free-running frequency (Hz) from settle to stop, its drift from the first half of that window to the
    second, the mean common mode, and the tank's zero crossings (both edges) over the window's last 10 ns."""
    if np.max(pulse) > vdd / 2:
        raise LockError("an injection pulse fired while the reference was held")
    if time[-1] < stop:
        raise LockError(f"the free run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    middle = (settle + stop) / 2
    edges = measure.crossings(time, tank, 0.0, "rise")
    edges = edges[(edges > settle) & (edges <= stop)]
    frequency = 1 / measure.period(edges)
    drift = 1 / measure.period(edges[edges > middle]) - 1 / measure.period(edges[edges <= middle])
    zero = measure.crossings(time, tank, 0.0, "both")
    window = (time > settle) & (time <= stop)
    return frequency, drift, float(np.mean(common[window])), zero[(zero > stop - 10e-9) & (zero <= stop)]


def switch(corner, folder, common):
    """On-resistance (ohm) with the gate at vdd, and threshold (V, gate to ground), with the switch's source and
    drain at the tank's common mode."""
    done = spice.run_deck(SWITCH_DECK, corner, {"tank_cm": common}, folder / "switch")
    sweep = spice.read_table(done / "sweep.txt")
    gate, current = (sweep[column] for column in list(sweep)[:2])
    on = abs(current[-1])
    if on <= 0:
        raise LockError("the switch carries no current with its gate at vdd")
    return 10e-3 / on, injection.threshold(gate, current)


def curve(run, corner, folder, free, boost=1, pulses=CURVE_PULSES):
    """Correction per pulse against arrival phase, from pulses that slide over the tank cycle; the delay from a
    reference source edge to the pulse centre; and the path of the waveforms for the pulse figures.

    The run makes pulses + 1 pulses, since the first comes within the first reference period."""
    f_ref = (free + CURVE_OFFSET) / RATIO
    references = REF_START + np.arange(pulses + 2) / f_ref
    done = branch(run, folder, corner.vdd, f_ref, REF_START, references[-1] - CURVE_END, boost)
    try:
        session.wait([done])
    finally:
        session.cancel([done])
        spent["curve"] += done.cpu_s or 0.0
    time, tank, _, _, pulse = read(done.folder / "waves.txt")
    centres, _ = injection.pulses(time, pulse, corner.vdd)
    if time[-1] < references[-1] - LATE[1]:
        raise LockError(f"{done.folder}: the curve run ends {(references[-1] - time[-1]) * 1e9:.2f} ns before the "
                        f"reference edge after its last pulse, inside the window that its step is read over")
    if centres.size != pulses + 1:
        raise LockError(f"{done.folder}: the curve run made {centres.size} pulses, not {pulses + 1}")
    arrivals, steps = injection.corrections(time, tank, centres, references, free, late=LATE)
    delay = float(np.median((centres - REF_START) % (1 / f_ref)))
    return injection.correction_terms(arrivals, steps), delay, done.folder / "waves.txt"


def branch(run, folder, vdd, f_ref, begin, until, boost=1, checks=(), stop=None):
    """A fork of the paused free run whose reference rises first at begin, run on to until, with segment B's
    boost high (ACQUIRE) or low (LOCKED). A stop test at the checks can end it early."""
    if begin - 0.5 / f_ref <= run.now():
        raise LockError(f"a reference starting at {begin:.4g} s falls before the pause at {run.now():.4g} s")
    commands = [reference(vdd, f_ref, begin), f"alter vinj_boost = {vdd * boost:.12g}"]
    return run.branch(folder, commands, until, WAVES, checks=checks, stop=stop, step=STEP)


def lock_plan(free, offset, landing):
    """Reference frequency and start (Hz, s) of a lock run with the reference offset (Hz, signed, at the tank)
    from the free-running frequency, with the first pulse landed where the correction curve says the lock sits,
    or at the curve's extreme where it never holds that offset.

    landing holds the free run's zero crossings, the correction terms and the pulse delay. Every lock run is a
    fork of the free run, so the tank's phase at the first pulse is the free run's phase carried on."""
    crossings, terms, delay = landing
    f_ref = (free + offset) / RATIO
    wanted = injection.stable_phase(terms, -offset / f_ref, nearest=True)
    found = injection.phase_at(REF_START + delay, crossings, free)
    return f_ref, REF_START + (wanted - found) % 0.5 / free


def held(path, vdd, cycles=CYCLES):
    """Whether a lock run's waveforms hold lock over the last WINDOW of its cycles reference periods.

    A run that stopped early must show a slip or a drift inside that window."""
    time, tank, _, ref_buf, _ = read(path)
    references = measure.crossings(time, ref_buf, vdd / 2, "rise")
    edges = measure.crossings(time, tank, 0.0, "rise")
    if references.size == cycles + 1:
        locked, _ = lock_decision(references, edges, cycles=WINDOW)
        return locked
    first = cycles - WINDOW
    if references.size < cycles + 1 and (slipped(references, edges, first) or drifted(references, edges, first)):
        return False
    raise LockError(f"{path}: {references.size} reference edges and no slip or drift in the window, the lock run "
                    f"makes {cycles + 1}")


def window_stop(vdd, cycles=CYCLES):
    """A branch stop test that is true once a lock run's window has slipped a whole period or drifted too far
    to hold."""

    def stop(run):
        wave = run.vectors(("time", "tank_p", "tank_n", "ref_buf"))
        # ngspice can repeat a time point, and the last copy is kept as in a written table
        keep = np.append(np.diff(wave["time"]) > 0, True)
        time = wave["time"][keep]
        references = measure.crossings(time, wave["ref_buf"][keep], vdd / 2, "rise")
        edges = measure.crossings(time, (wave["tank_p"] - wave["tank_n"])[keep], 0.0, "rise")
        return slipped(references, edges, cycles - WINDOW) or drifted(references, edges, cycles - WINDOW)

    return stop


def lock_checks(f_ref, begin, cycles=CYCLES):
    """Pauses of a lock run, a quarter period after each reference edge that closes a period of the window."""
    return [begin + (edge + TAIL) / f_ref for edge in range(cycles - WINDOW + 1, cycles)]


def next_offset(predicted, held_offset, failed, ceiling=None):
    """The next offset (Hz, a size) of one side's search from its prediction, the largest that held (0 for
    none), the smallest that failed (None for none) and an offset taken as failed without a run (None for
    none), which is run once the held one comes within the last step of it."""
    if failed is None and ceiling is not None:
        if held_offset and ceiling - held_offset <= SEARCH_GAP * predicted * (1 + 1e-9):
            return ceiling
        failed = ceiling
    if failed is None:
        return held_offset * SEARCH_UP if held_offset else predicted
    if not held_offset:
        return failed * SEARCH_DOWN
    return (held_offset + failed) / 2


def search(run, corner, folder, free, ranges, landing, boost=1):
    """{sign: (largest offset that held, smallest that failed or None)} in Hz for the low (-1) and high (1)
    side, from at most SEARCH_RUNS lock runs a side that start near the predicted range.

    The sides run side by side when spice.jobs() allows two runs."""
    predicted = dict(ranges)
    smaller = min(predicted, key=predicted.get)
    ceiling = {smaller: predicted[smaller]}
    found = {sign: [0.0, None] for sign in predicted}
    left = {sign: SEARCH_RUNS for sign in predicted}
    ready = [sign for sign in predicted if predicted[sign] > 0]
    running = {}

    def launch():
        while ready and len(running) < spice.jobs():
            sign = ready.pop(0)
            size = next_offset(predicted[sign], *found[sign], ceiling.get(sign))
            f_ref, begin = lock_plan(free, sign * size, landing)
            name = f"lock_{'high' if sign > 0 else 'low'}_{size / 1e6:.3f}"
            lock_run = branch(run, folder / name, corner.vdd, f_ref, begin, begin + (CYCLES + TAIL) / f_ref, boost,
                              lock_checks(f_ref, begin), window_stop(corner.vdd))
            left[sign] -= 1
            running[lock_run] = (sign, size)

    try:
        launch()
        while running:
            done = session.wait(list(running))
            spent["lock"] += done.cpu_s
            sign, size = running.pop(done)
            if size == ceiling.get(sign):
                del ceiling[sign]
            if held(done.folder / "waves.txt", corner.vdd):
                found[sign][0] = max(found[sign][0], size)
            else:
                found[sign][1] = size if found[sign][1] is None else min(found[sign][1], size)
            held_offset, failed = found[sign]
            if failed is not None and failed - held_offset <= SEARCH_GAP * predicted[sign] * (1 + 1e-9):
                left[sign] = 0
            if left[sign]:
                ready.append(sign)
            launch()
    finally:
        session.cancel(list(running))
        spent["lock"] += sum(lock_run.cpu_s or 0.0 for lock_run in running)
    return {sign: tuple(value) for sign, value in found.items()}


def strength(run, corner, folder, free, crossings, boost, lock_runs=True, pulses=CURVE_PULSES):
    """Correction terms, the curve run's waveforms, the predicted lock ranges (Hz, low side first) and the
    search's result with segment B's boost high or low. Without lock_runs the search is left out and None."""
    terms, source_delay, waves = curve(run, corner, folder / "curve", free, boost, pulses)
    predicted = injection.lock_ranges(terms, free / RATIO)
    if not lock_runs:
        return terms, waves, predicted, None
    landing = (crossings, terms, source_delay)
    found = search(run, corner, folder, free, ((-1, predicted[0]), (1, predicted[1])), landing, boost)
    return terms, waves, predicted, found


def cpu_seconds(who=resource.RUSAGE_SELF):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = spice.Corner()
    folder = corner.folder / "inj"
    run = free_run(corner, folder)
    free_cpu = cpu_seconds()
    time, tank, common_mode, _, pulse = read(run.write(run.folder / "waves.txt", WAVES))
    free, drift, common, crossings = free_figures(time, tank, common_mode, pulse, corner.vdd)
    on_resistance, vth = switch(corner, folder, common)

    # ACQUIRE, both segments: the figures that the rows judge
    terms, waves, (low_predicted, high_predicted), found = strength(run, corner, folder / "acquire", free, crossings, 1)
    (low, low_slip), (high, high_slip) = found[-1], found[1]
    time, _, _, ref_buf, pulse = read(waves)
    width, delay = pulse_figures(time, ref_buf, pulse, corner.vdd)
    # the switch conducts while its gate is above the threshold, which the sweep gives from ground
    peak, conducting = injection.gate_figures(time, pulse, vth, corner.vdd)
    pulse_boost = read(waves, boost=True)[4]
    width_boost, _ = pulse_figures(time, ref_buf, pulse_boost, corner.vdd)
    peak_boost, _ = injection.gate_figures(time, pulse_boost, vth, corner.vdd)

    # LOCKED, segment A alone: its curve and predicted range only, since no row judges its lock range and
    # the lock runs at both strengths doubled the bench's cost
    terms_locked, waves_locked, (low_locked, high_locked), _ = strength(run, corner, folder / "locked", free,
                                                                        crossings, 0, lock_runs=False,
                                                                        pulses=CURVE_PULSES_LOCKED)
    if np.max(read(waves_locked, boost=True)[4]) > corner.vdd / 2:
        raise LockError("segment B pulsed with its boost low")

    figures = {
        "free_ghz": free / 1e9,
        "free_drift_mhz": abs(drift) / 1e6,
        "tank_cm_v": common,
        "switch_ohm": on_resistance,
        "switch_vth_v": vth - common,
        "corr_offset_deg": terms[0] * 360,
        "corr_sin_deg": terms[1] * 360,
        "corr_cos_deg": terms[2] * 360,
        "pulse_ps": width * 1e12,
        "pulse_delay_ps": delay * 1e12,
        "gate_peak_v": peak,
        "gate_peak_share": peak / corner.vdd,
        "conduct_ps": conducting * 1e12,
        "lock_low_predicted_mhz": low_predicted / 1e6,
        "lock_high_predicted_mhz": high_predicted / 1e6,
        "lock_low_mhz": low / 1e6,
        "lock_high_mhz": high / 1e6,
        "lock_range_mhz": min(low, high) / 1e6,
        **{f"lock_{side}_slip_mhz": size / 1e6 for side, size in (("low", low_slip), ("high", high_slip))
           if size is not None},
        "pulse_boost_ps": width_boost * 1e12,
        "gate_peak_boost_share": peak_boost / corner.vdd,
        "corr_offset_locked_deg": terms_locked[0] * 360,
        "corr_sin_locked_deg": terms_locked[1] * 360,
        "corr_cos_locked_deg": terms_locked[2] * 360,
        "corr_amplitude_locked_deg": float(np.hypot(terms_locked[1], terms_locked[2])) * 360,
        "lock_low_locked_predicted_mhz": low_locked / 1e6,
        "lock_high_locked_predicted_mhz": high_locked / 1e6,
        "free_cpu_s": free_cpu,
        "curve_cpu_s": spent["curve"],
        "lock_cpu_s": spent["lock"],
        "cpu_s": cpu_seconds() + cpu_seconds(resource.RUSAGE_CHILDREN),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for side, size in (("low", low_slip), ("high", high_slip)):
        if size is None:
            print(f"inj bench: none of the {SEARCH_RUNS} {side} lock runs failed, so lock_{side}_mhz is only a "
                  "lower bound", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, LockError, measure.MeasureError) as error:
        print(f"inj bench failed: {error}", file=sys.stderr)
        sys.exit(1)
