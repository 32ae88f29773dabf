#!/usr/bin/env python3
"""Turvane closed loop with the tracking logic in d_cosim, in the two-run form.

The zero-error code comes from raw frequencies of the osc bench's deck at the loop's step. A transistor fit run
at that code shows whether the injection holds one phase and gives the frequency, lock phase and pulse
figures, and a run with the reference 30 MHz off, forked from it, gives the correction per pulse against
arrival phase. Two more forks of the fit run take a reference phase step each, which the injection model
repeats with the same figures. The settling run puts an oscillator and dividers fitted to those runs around
the transistor reference path, detector and logic, 45 degrees early from two fine codes above the zero-error
code or 45 degrees late from two below. The transistor run starts the whole transistor deck in a process of its
own once the search has found the code, beside all of these, lands it in lock at the zero-error code, three fine
codes slower, and checks the count, the held phase, the sign of the correction at a skipped pulse and the largest
voltage across any device.
"""

import concurrent.futures
import multiprocessing
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import injection, lock, measure, phase_step, session, spice, stress, tank, vcd  # noqa: E402

F_REF = float(os.environ.get("TURVANE_F_REF", "125e6"))
T_REF = 1 / F_REF
RATIO = 32
TARGET = RATIO * F_REF
START_OFFSET = 2
# The whole transistor deck ran about two codes faster than the fit at tt, so two codes left no drift to read.
TRANSISTOR_OFFSET = 3
LOCKED = 4
# GEARS0 acquire_boost at reset (rtl/tvn_pkg.sv): whether the second injection segment pulses in ACQUIRE,
# where the transistor run stays
ACQUIRE_BOOST = 0
FINE_PER_COARSE = 39
COSIM = spice.ROOT / "build" / "cosim" / "tvn_logic_cosim.so"
BENCHES = spice.ROOT / "benches"
FIT_DECK = BENCHES / "loop_fit.spice"
SETTLE_DECK = BENCHES / "loop_settle.spice"
TRANSISTOR_DECK = BENCHES / "loop_transistor.spice"

# run lengths and numerics
# No run stops on an edge of the reference source, where ngspice can end on a vanishing step.
# Every run that compares the tank with the reference uses STEP, so the trapezoidal rule's lag in the tank
# frequency is the same in the code choice, the fit and the transistor run.
STEP = 5e-12
# The settling run's phase is a fitted integrator, not a tank, so it takes a longer step. The transistor
# reference path still forces short steps at every pulse edge.
SETTLE_STEP = 40e-12
FREE_START = 20e-9
FREE_STOP = 30e-9
FIRST_EDGE = 31e-9
SEARCH_ROUNDS = 6
FIT_PULSES = 9
SESSION_STOP = 1e-6
FIT_NODES = ("ref_src", "inj_pulse", "tank_p", "tank_n", "div2_p", "div2_n", "samp_clk")
FIT_WAVES = ("v(ref_src)", "v(inj_pulse)", "v(tank_p)-v(tank_n)", "v(tank_p)+v(tank_n)", "v(div2_p)", "v(div2_n)",
             "v(samp_clk)")
# The reference moves 12.5 ps (0.05 of an output cycle) either way, far clear of the locked pulses' scatter of
# well under a degree. Early pulses meet the strong side of segment A's curve, which takes back about half the
# step at the first pulse. Late ones meet the weak side, which takes back only about 0.02 cycles a pulse beyond
# the drift (its lock range of about 3 MHz), so the late step tests the curve where the lock range is set.
STEPS = {"early": -0.05, "late": 0.05}
STEP_PULSES = 5
# The fit run pauses a quarter period after the reference edge of its last pulse, where the source is high
# both before and after the step, and stops shortly after the last stepped pulse.
STEP_PAUSE = FIRST_EDGE + (FIT_PULSES - 0.75) * T_REF
STEP_STOP = FIRST_EDGE + (FIT_PULSES + STEP_PULSES - 0.8) * T_REF
# correction curve: pulses at sliding arrival phases, the reference this far above the zero code's frequency
CURVE_OFFSET = 30e6
CURVE_PULSES = 12
# the curve runs fork off the fit run this long before their reference's first fall
CURVE_LEAD = 0.5e-9
FIT_SPREAD = 0.02
SETTLE_REF_DELAY = 6e-9
SETTLE_RELEASE = 2e-9
# Stops fall a quarter period after a rising reference edge, clear of both edges at any reference.
SETTLE_STOP = SETTLE_REF_DELAY + 324.25 * T_REF
SETTLE_PRE = SETTLE_REF_DELAY + 15.25 * T_REF
# settling starts, as fine codes from the zero-error code and arrival phase from the lock phase (cycles)
STARTS = {"early": (START_OFFSET, -0.125), "late": (-START_OFFSET, 0.125)}
LATE_CORNERS = ()
TRANSISTOR_CYCLES = 12
# The transistor run pauses this long before the reference edge of its first enabled pulse, where the
# reference source is low whether it is shifted or not.
LANDING_LEAD = T_REF / 40
# The logic's start moves by a reference cycle between decks (its sync reset ends 16 div2 cycles after its
# start, which at 4 GHz is one reference period), so the transistor run looks for its own first enabled
# pulse from the first edge on, up to this many cycles past the settling deck's.
LANDING_SPAN = 4
# the latest edge that can carry it, since the settling start stops at SETTLE_PRE
LANDING_LAST = int(np.floor((SETTLE_PRE - SETTLE_REF_DELAY) / T_REF)) + LANDING_SPAN
CHECK_CYCLES = 10
# the transistor deck's fallback operating point, a short transient
TRANSIENT_OP_STEP = 10e-12
TRANSIENT_OP_STOP = 2e-9
LOGIC_NODES = ["inj_boost", "sync_req", "inj_en", *(f"trim{bit}" for bit in range(7, -1, -1)), *(f"fine{bit}" for bit in range(5, -1, -1)),
               *(f"coarse{bit}" for bit in range(4, -1, -1)), "state2", "state1", "state0"]


def free_run(corner, folder, codes):
    """{(coarse, fine): raw frequency} from the osc bench's deck, run long at STEP, several codes side by side."""
    def one(code):
        table, path = tank.run_code(corner, folder, code, settle=FREE_START, window=FREE_STOP - FREE_START, step=STEP)
        return tank.waveform_figures(table, path, correct=False)[0]

    codes = list(dict.fromkeys(codes))
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        return dict(zip(codes, pool.map(one, codes)))


def zero_code(corner, folder):
    """The (coarse, fine) code nearest 32 times the reference on raw frequencies at STEP, with its figures."""
    found = {}

    def frequency(*codes):
        new = [code for code in codes if code not in found]
        if new:
            found.update(free_run(corner, folder, new))
        return [found[code] for code in codes]

    return nearest_code(frequency)


def nearest_code(frequency, target=TARGET):
    """The code nearest target, from frequency(*codes), which returns one frequency (Hz) a code.

    A coarse sweep at fine 32 picks the coarse code. The fine search then runs the pair of fine codes around
    each estimate, side by side, until one pair brackets the target, so the nearer of that pair is the nearest
    code of the coarse code. The first estimate comes from the coarse sweep, and later ones from the last
    pair's slope. The fine slope is fitted over the chosen code and its two neighbours."""
    coarse_codes = (8, 16, 24)
    sweep = frequency(*[(code, 32) for code in coarse_codes])
    fit_coarse = np.polyfit(coarse_codes, sweep, 2)
    roots = [root.real for root in np.roots(fit_coarse - np.array([0, 0, target])) if abs(root.imag) < 1e-9 and -4 <= root.real <= 35]
    if not roots:
        raise spice.SimulationError(f"no coarse code reaches {target / 1e9:.3f} GHz: {[f / 1e9 for f in sweep]}")
    coarse = min(max(int(round(min(roots, key=lambda root: abs(root - 16)))), 1), 30)
    coarse_slope = float(np.polyfit(coarse_codes, sweep, 1)[0])

    # one coarse code spans about FINE_PER_COARSE fine codes
    local = float(np.polyval(np.polyder(fit_coarse), coarse))
    if local >= 0:
        raise spice.SimulationError(f"the coarse sweep does not fall at coarse {coarse}: {[f / 1e9 for f in sweep]}")
    estimate = 32 + (target - float(np.polyval(fit_coarse, coarse))) * FINE_PER_COARSE / local
    moves = 0
    for _ in range(SEARCH_ROUNDS):
        low = min(max(int(np.floor(estimate)), 0), 62)
        upper, lower = frequency((coarse, low), (coarse, low + 1))
        if lower >= upper:
            raise spice.SimulationError(f"fine code {low + 1} does not lower the frequency at coarse {coarse}")
        if upper >= target >= lower:
            fine = low if upper - target <= target - lower else low + 1
            # the slope over the codes either side of the chosen one, as the settling run's oscillator takes it
            near = [min(max(fine - 1, 0), 61) + index for index in range(3)]
            values = frequency(*[(coarse, code) for code in near])
            return {"coarse_zero": coarse, "fine_zero": fine, "f_search": values[near.index(fine)],
                    "fine_slope": float(np.polyfit(near, values, 1)[0]), "coarse_slope": coarse_slope}
        if (low == 0 and upper < target) or (low == 62 and lower > target):
            # the fine span of this coarse code misses the target
            step = -1 if upper < target else 1
            coarse += step
            moves += 1
            if not 1 <= coarse <= 30 or moves > 2:
                raise spice.SimulationError(f"no coarse code near {coarse - step} spans {target / 1e9:.3f} GHz")
            estimate = low - step * FINE_PER_COARSE
            continue
        estimate = low + (target - upper) / (lower - upper)
    raise spice.SimulationError(f"the fine search at coarse {coarse} did not bracket {target / 1e9:.3f} GHz "
                                f"in {SEARCH_ROUNDS} rounds")


def first_rise(path, name="inj_en"):
    """Time at which a logic node of a change dump is first high, or None."""
    times, values = vcd.bus(vcd.read(Path(path).read_text()), [name])
    rises = [time for time, value in zip(times, values) if value == 1]
    return rises[0] if rises else None


def enabled_from(folder):
    """Time at which the logic first raises inj_en, from a run's change dump."""
    rise = first_rise(folder / "logic.vcd")
    if rise is None:
        raise spice.SimulationError(f"the logic never enabled injection in {folder}")
    return rise


def reference_edge(index):
    """Time of a rising edge of the decks' reference source, counted from ref_delay."""
    return SETTLE_REF_DELAY + index * T_REF


def enabled_edge(run, probe, last):
    """Index of the reference edge of a paused run's first enabled pulse.

    The run pauses LANDING_LEAD before each edge from the first on and reads inj_en from a dump at probe. The
    first edge that finds it high carries the first enabled pulse, and the run is left paused before it."""
    for index in range(1, last + 1):
        run.advance(reference_edge(index) - LANDING_LEAD)
        run.command(f"eprvcd inj_en > {probe}")
        rise = first_rise(probe)
        if rise is None:
            continue
        if index == 1:
            raise spice.SimulationError(f"the logic enabled injection at {rise * 1e9:.3f} ns, before the first "
                                        "reference edge")
        return index
    raise spice.SimulationError(f"the logic had not enabled injection by {reference_edge(last) * 1e9:.3f} ns")


def column(table, part):
    found = [key for key in table if part in key]
    if not found:
        raise spice.SimulationError(f"no column {part} in the written table")
    return found[0]


def margin_of(table, centres, vdd):
    """Smallest time from the sample edge to the pulse centre of the same reference edge (negative when the pulse leads)."""
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(ref_src)"], vdd / 2, "rise")
    samples = measure.crossings(t, table[column(table, "samp_clk")], vdd / 2, "rise")
    own_edges = np.array([ref_edges[ref_edges < centre][-1] for centre in centres])
    margin = centres - measure.nearest_after(samples, own_edges)
    if np.any(np.isnan(margin)):
        raise measure.MeasureError("a reference edge has no sample edge after it")
    return float(np.min(margin))


def fit(table, vdd):
    """Free-running frequency, pull, lock phase, pulse and divider figures from the fit run at the zero-error code.

    The tank runs free until FREE_STOP, which gives the frequency that the settling run's oscillator takes,
    and then takes FIT_PULSES pulses from wherever its phase happens to be."""
    t = table["time"]
    centres, widths = injection.pulses(t, table[column(table, "inj_pulse")], vdd)
    zero_crossings = measure.crossings(t, table[column(table, "tank_p)-v")], 0.0, "both")
    centres = centres[centres < zero_crossings[-2]]
    if centres.size != FIT_PULSES:
        raise measure.MeasureError(f"the fit run holds {centres.size} whole pulses, not {FIT_PULSES}")
    phases = injection.tank_phase(centres, zero_crossings)
    settled = float(np.angle(np.mean(np.exp(4j * np.pi * phases[-3:]))) / (4 * np.pi)) % 0.5
    # locked when the last four pulses find the tank at one phase, within 0.02 cycles
    spread = float(np.max(np.abs(injection.wrap(phases[-4:] - settled))))
    tank_diff = table[column(table, "tank_p)-v")]
    rising = measure.crossings(t, tank_diff, 0.0, "rise")
    middle = (FREE_START + FREE_STOP) / 2
    free = (rising >= FREE_START) & (rising <= FREE_STOP)
    window = (t >= FREE_START) & (t <= FREE_STOP)
    figures = {"locked": spread <= FIT_SPREAD, "spread": spread, "phases": phases,
               "f_zero": 1 / measure.period(rising[free]),
               "drift": 1 / measure.period(rising[free & (rising > middle)]) - 1 / measure.period(rising[free & (rising <= middle)]),
               "tank_cm": float(np.mean(table[column(table, "tank_p)+v")][window]) / 2),
               "sample_margin": margin_of(table, centres, vdd), "width": float(np.median(widths))}
    if not figures["locked"]:
        return figures
    div2 = measure.crossings(t, table[column(table, "div2_p")] - table[column(table, "div2_n")], 0.0, "both")
    late = rising[rising > centres[-3]]
    window = t > centres[-3]
    swing = table[column(table, "div2_p")][window] - table[column(table, "div2_n")][window]
    ref_edges = measure.crossings(t, table["v(ref_src)"], vdd / 2, "rise")
    figures.update({
        "lock_phase": settled,
        "pulse_delay": float(np.median([centre - ref_edges[ref_edges < centre][-1] for centre in centres])),
        "div2_delay": float(np.median([(div2[div2 > edge][0] - edge) % (1 / figures["f_zero"]) for edge in late[:8]])),
        "div2_cm": float(np.mean(table[column(table, "div2_p")][window] + table[column(table, "div2_n")][window]) / 2),
        "div2_amp": float((np.max(swing) - np.min(swing)) / 4),
    })
    return figures


def curve(path, vdd, f_zero):
    """Offset, sine and cosine terms (cycles) of the correction per pulse at the zero-error code, from a curve run's
    pulses that slide over the tank cycle.

    Each step is read in the 2 ns before the next reference edge, after the swing has recovered, and carried
    back to the pulse at f_zero, the fit run's free-running frequency of the same transient."""
    table = spice.read_table(path)
    centres, _ = injection.pulses(table["time"], table[column(table, "inj_pulse")], vdd)
    references = measure.crossings(table["time"], table["v(ref_src)"], vdd / 2, "rise")
    arrivals, steps = injection.corrections(table["time"], table[column(table, "tank_p)-v")], centres, references,
                                            f_zero)
    return injection.correction_terms(arrivals, steps)


def step_response(table, vdd, f_zero, pause):
    """Arrival phases (cycles) of the last pulse before the reference step at pause and of the STEP_PULSES after it."""
    t = table["time"]
    centres, _ = injection.pulses(t, table[column(table, "inj_pulse")], vdd)
    before, after = centres[centres < pause], centres[centres > pause]
    if before.size == 0 or after.size != STEP_PULSES:
        raise measure.MeasureError(f"the step run holds {before.size} pulses before the step and {after.size} after "
                                   f"it, expected some and {STEP_PULSES}")
    phases = phase_step.arrivals(t, table[column(table, "tank_p)-v")], np.append(before[-1], after), f_zero)
    return float(phases[0]), phases[1:]


def fit_runs(corner, folder, zero):
    """Fit figures at the zero-error code, with the curve and step runs forked off the same paused transient.

    The tank runs free with the reference held high. The curve runs fork off before their reference starts
    (30 MHz above the search's frequency of the code, with both injection segments or the first alone), and
    the fit run goes on at 125 MHz. Once its pulses have settled, the run forks twice, and in each fork the
    reference moves by one of STEPS (cycles of the output) and takes STEP_PULSES more pulses. Returns the fit
    figures and the curve and step forks by name, still running (None when the fit did not lock), so that the
    settling start need not wait for the steps."""
    values = {"coarse": zero["coarse_zero"], "fine": zero["fine_zero"], "trim": 255, "inj_on": 1, "boost": ACQUIRE_BOOST,
              "ref_delay": 1.0, "f_ref": F_REF, "stop": SESSION_STOP, "step": STEP}
    f_curve = (zero["f_search"] + CURVE_OFFSET) / RATIO
    strengths = (1, 0) if ACQUIRE_BOOST else (0,)
    curves, steps = {}, {}
    try:
        with session.Session(spice.compose(FIT_DECK, corner, values), folder / "fit") as run:
            run.command(f"save {' '.join(FIT_NODES)}")
            run.advance(FREE_START - 0.5 / f_curve - CURVE_LEAD)
            for boost in strengths:
                commands = [session.reference_alter(corner.vdd, f_curve, FREE_START),
                            f"alter vinj_boost = {corner.vdd * boost:.12g}"]
                curves[boost] = run.branch(folder / ("curve" if boost else "curve_locked"), commands,
                                           FREE_START + (CURVE_PULSES + 0.3) / f_curve, FIT_WAVES)

            # fit pulses, paused between the last one and the next reference edge
            run.command(session.reference_alter(corner.vdd, F_REF, FIRST_EDGE))
            run.advance(STEP_PAUSE)
            figures = fit(spice.read_table(run.write(folder / "fit" / "waves.txt", FIT_WAVES)), corner.vdd)
            if not figures["locked"]:
                session.cancel(list(curves.values()))
                return figures, None, None

            # reference steps, one fork each
            for name, step in STEPS.items():
                steps[name] = run.branch(folder / f"step_{name}",
                                         [session.reference_alter(corner.vdd, F_REF, FIRST_EDGE + step / TARGET)],
                                         STEP_STOP, FIT_WAVES)
            run.save_log()
    except BaseException:
        session.cancel([*curves.values(), *steps.values()])
        raise
    return figures, curves, steps


def curve_terms(folder, curves, vdd, f_zero):
    """Correction terms at the ACQUIRE strength and those of the first segment, once the curve forks have ended."""
    running = list(curves.values())
    while running:
        running.remove(session.wait(running))
    terms = {boost: curve(folder / ("curve" if boost else "curve_locked") / "waves.txt", vdd, f_zero) for boost in curves}
    return terms[ACQUIRE_BOOST], terms[0]


def stepped_tables(steps):
    """The step forks' tables by name, once every fork has ended."""
    running = list(steps.values())
    while running:
        running.remove(session.wait(running))
    return {name: spice.read_table(branch.folder / "waves.txt") for name, branch in steps.items()}


def start_side(corner_name, environ=None):
    """The settling run's start: 45 degrees late from two codes below at ss_hot, 45 degrees early from two codes
    above elsewhere, unless TURVANE_LOOP_START names one."""
    environ = os.environ if environ is None else environ
    side = environ.get("TURVANE_LOOP_START") or ("late" if corner_name in LATE_CORNERS else "early")
    if side not in STARTS:
        raise spice.SimulationError(f"TURVANE_LOOP_START is {side}, not one of {', '.join(STARTS)}")
    return side


def settle_values(fit_figures, coarse, fine, trim, theta_start, stop):
    keys = ("f_zero", "coarse_zero", "fine_zero", "fine_slope", "coarse_slope", "c_offset", "c_sin", "c_cos",
            "c_offset_boost", "c_sin_boost", "c_cos_boost", "width", "div2_delay", "div2_cm", "div2_amp", "tank_cm")
    values = {key: fit_figures[key] for key in keys}
    values.update(f_target=TARGET, f_ref=F_REF, coarse=coarse, fine=fine, trim=trim, theta_start=theta_start,
                  stop=stop, step=SETTLE_STEP, ref_delay=SETTLE_REF_DELAY, rst_release=SETTLE_RELEASE)
    return values


def settle_start(corner, folder, fit_figures, coarse, fine, trim, error):
    """Time of the first enabled pulse and the fitted phase that puts it error cycles from the lock phase, from
    a short run of the settling deck.

    The fitted phase runs free until the first enabled pulse, so one run from zero gives the start."""
    pre = spice.run_deck(SETTLE_DECK, corner, settle_values(fit_figures, coarse, fine, trim, 0.0, SETTLE_PRE),
                         folder / "settle_pre")
    enabled = enabled_from(pre)
    table = spice.read_table(pre / "waves.txt")
    centres, _ = injection.pulses(table["time"], table[column(table, "inj_pulse")], corner.vdd)
    centres = centres[centres > enabled]
    if not centres.size:
        raise spice.SimulationError(f"no enabled pulse before {SETTLE_PRE * 1e9:.1f} ns in {pre}")
    theta_lock = float(injection.wrap(fit_figures["lock_phase"] - TARGET * centres[0]))
    theta_first = float(np.interp(centres[0] - 60e-12, table["time"], table[column(table, "theta")]))
    return {"first_pulse": float(centres[0]), "theta_lock": theta_lock,
            "theta_start": float(injection.wrap(theta_lock + error - theta_first))}


def settle(corner, folder, fit_figures, coarse, fine, trim, start):
    """Fitted-oscillator run from the start that settle_start gives; lock figures from the fitted phase. The
    run prints the start error that it actually had."""
    theta_lock = start["theta_lock"]
    run = spice.run_deck(SETTLE_DECK, corner, settle_values(fit_figures, coarse, fine, trim, start["theta_start"],
                                                            SETTLE_STOP), folder / "settle")
    table = spice.read_table(run / "waves.txt")
    t = table["time"]
    theta = table[column(table, "theta")]
    start_error = float(injection.wrap(np.interp(start["first_pulse"] - 60e-12, t, theta) - theta_lock))
    out_edges = injection.edges_from_phase(t, theta, TARGET)
    ref_edges = measure.crossings(t, table["v(ref_src)"], corner.vdd / 2, "rise")
    changes = vcd.read((run / "logic.vcd").read_text())
    # changes after the reset, and the final codes from the whole dump, since a code may never change
    fine_times, _ = vcd.bus(changes, [f"fine{bit}" for bit in range(5, -1, -1)], at_least=3e-9)
    _, fine_values = vcd.bus(changes, [f"fine{bit}" for bit in range(5, -1, -1)])
    _, coarse_values = vcd.bus(changes, [f"coarse{bit}" for bit in range(4, -1, -1)])
    _, trim_values = vcd.bus(changes, [f"trim{bit}" for bit in range(7, -1, -1)])
    state_times, state_values = vcd.bus(changes, ["state2", "state1", "state0"])
    ref_edges = ref_edges[ref_edges > start["first_pulse"]]
    last, settled = lock.settling(ref_edges, out_edges, fine_times)
    return {"last": last, "settled": settled, "first_pulse": start["first_pulse"], "start_error": start_error,
            "coarse": coarse_values[-1], "fine": fine_values[-1], "trim": trim_values[-1], "end": t[-1],
            "locked_at": locked_from(state_times, state_values), "window_start": last.start}


def final_distance(figures, coarse, fine):
    """Distance of a final code from 32 times the reference, in fine steps, on the settling run's fitted oscillator."""
    keys = ("f_zero", "fine_slope", "coarse_slope", "fine_zero", "coarse_zero")
    values = [figures[key] for key in keys]
    if not all(np.isfinite(value) for value in values) or figures["fine_slope"] == 0:
        raise measure.MeasureError(f"the fitted oscillator {dict(zip(keys, values))} gives no distance")
    error = figures["f_zero"] - TARGET + figures["fine_slope"] * (fine - figures["fine_zero"]) \
        + figures["coarse_slope"] * (coarse - figures["coarse_zero"])
    return abs(error / figures["fine_slope"])


def locked_from(times, states):
    """Time at which the logic last entered LOCKED and stayed there to the end, or None."""
    if not len(states) or states[-1] != LOCKED:
        return None
    index = len(states) - 1
    while index > 0 and states[index - 1] == LOCKED:
        index -= 1
    return times[index]


def landing(fit_figures, coarse, fine, crossings, arrival):
    """Reference shift (s) and wanted arrival phase (cycles) that put the transistor run's first enabled pulse at
    the lock phase of its code.

    crossings are the tank's zero crossings just before the pulse, from a run of the same deck stopped there.
    The pulse must find the tank at the phase where the correction cancels the drift of this code, which the
    correction curve of the ACQUIRE strength gives relative to the zero code, since the run stays in ACQUIRE."""
    offset = fit_figures["fine_slope"] * (fine - fit_figures["fine_zero"]) \
        + fit_figures["coarse_slope"] * (coarse - fit_figures["coarse_zero"])
    terms = (fit_figures["c_offset_boost"], fit_figures["c_sin_boost"], fit_figures["c_cos_boost"])
    here = injection.stable_phase(terms, offset / F_REF + (fit_figures["f_zero"] - TARGET) / F_REF)
    there = injection.stable_phase(terms, (fit_figures["f_zero"] - TARGET) / F_REF)
    if here is None or there is None:
        raise spice.SimulationError(f"the correction curve holds no lock {offset / 1e6:.2f} MHz from the zero code")
    wanted = float(fit_figures["lock_phase"] + injection.wrap(here - there)) % 0.5
    frequency = 1 / measure.period(crossings) / 2
    found = injection.phase_at(arrival, crossings, frequency)
    return (wanted - found) % 0.5 / frequency, wanted


def deck_devices(deck, corner):
    """Every kit device of a composed deck with the node names that its terminals need."""
    found = stress.whole_deck(stress.expand(deck, skip=[corner.header]))
    return found, stress.nodes(found)


def transistor_stop():
    """Stop time of the transistor deck, past the latest landing that the settling start allows.

    The run pauses itself before it, and a later stop moves no time point, so it is set before the landing is
    known."""
    return reference_edge(LANDING_LAST) + (TRANSISTOR_CYCLES + 1.375) * T_REF


def transistor(corner, folder, coarse, fine, trim, ready):
    """The whole transistor deck, started in lock at the given codes and trim, run for TRANSISTOR_CYCLES reference
    cycles after the first pulse.

    One transient pauses just before its own first enabled pulse, found by reading inj_en before each
    reference edge. It starts before the fit figures and the settling deck's first pulse are known, and ready()
    gives both at that pause. The pulse's delay from its edge is taken from the settling deck's first pulse,
    since both decks share the reference path. The tank's phase there sets a shift of every later reference
    edge, which the paused run takes before it goes on. The logic has loaded the warm codes on the earlier
    edges, so the shift leaves a few degrees of start error. The run also gives the largest voltage across two
    terminals of any kit device of the deck from that pause on, with the pulses running."""
    started = time.thread_time()
    end = TRANSISTOR_CYCLES + 0.125
    values = {"coarse": coarse, "fine": fine, "trim": trim, "rst_release": SETTLE_RELEASE, "f_ref": F_REF,
              "ref_delay": SETTLE_REF_DELAY, "stop": transistor_stop(), "step": STEP}
    deck = spice.compose(TRANSISTOR_DECK, corner, values)
    found, stress_nodes = deck_devices(deck, corner)
    with session.Session(deck, folder / "transistor") as run:
        # At ff_cold the whole deck's operating point fails gmin and source stepping, and ngspice's default
        # fallback, 10 us of transient with the core oscillating, ran for over 45 minutes. Two nanoseconds
        # of it give a start point, and the run lands the tank later anyway.
        run.command(f"optran 1 1 1 {TRANSIENT_OP_STEP:.12g} {TRANSIENT_OP_STOP:.12g} 0")
        waves = {"ref_src", "clk_out", "xtop.tank_p", "xtop.tank_n", "xtop.inj_pulse"}
        # ngspice cuts a long command line short, so the names go in a few at a time
        names = sorted(waves | set(stress_nodes))
        for first in range(0, len(names), 20):
            run.command(f"save {' '.join(names[first:first + 20])}")
        edge = enabled_edge(run, folder / "transistor" / "enabled.vcd", LANDING_LAST)
        fit_figures, arrival = ready()
        settle_edge = int(np.floor((arrival - SETTLE_REF_DELAY) / T_REF))
        delay = arrival - reference_edge(settle_edge)
        if edge > settle_edge + LANDING_SPAN:
            raise spice.SimulationError(f"the logic had not enabled injection by "
                                        f"{reference_edge(settle_edge + LANDING_SPAN) * 1e9:.3f} ns")
        pause = reference_edge(edge) - LANDING_LEAD
        landed = reference_edge(edge) + delay
        landing_table = spice.read_table(run.write(folder / "transistor" / "landing.txt", ["v(xtop.tank_p)-v(xtop.tank_n)"]))
        zero = measure.crossings(landing_table["time"], landing_table[column(landing_table, "tank_p)-v")], 0.0, "both")
        recent = zero[zero > pause - 2e-9]
        shift, wanted = landing(fit_figures, coarse, fine, recent, landed)
        # the deck's source rises first at ref_delay, with 100 ps edges
        run.command(session.reference_alter(corner.vdd, F_REF, SETTLE_REF_DELAY + shift))
        run.advance(landed + shift + end * T_REF)
        run.write(folder / "transistor" / "waves.txt", ["v(ref_src)", "v(clk_out)", "v(xtop.tank_p)-v(xtop.tank_n)",
                                                        "v(xtop.inj_pulse)"])
        run.command(f"eprvcd {' '.join(LOGIC_NODES)} > {folder / 'transistor' / 'logic.vcd'}")
        run.save_log()

        # device stress
        nodes = run.vectors(["time", *stress_nodes])
        running = nodes.pop("time") >= pause
        terminal_max, device = stress.largest({node: wave[running] for node, wave in nodes.items()}, found)
    run_folder = folder / "transistor"
    table = spice.read_table(run_folder / "waves.txt")
    t = table["time"]
    enabled = enabled_from(run_folder)
    centres, _ = injection.pulses(t, table[column(table, "inj_pulse")], corner.vdd)
    centres = centres[centres > enabled]
    if centres.size < CHECK_CYCLES:
        raise spice.SimulationError(f"only {centres.size} enabled pulses in the transistor run")
    if abs(centres[0] - landed - shift) > T_REF / 4:
        raise spice.SimulationError(f"the first enabled pulse came at {centres[0] * 1e9:.3f} ns, not at "
                                    f"{(landed + shift) * 1e9:.3f} ns where the run was landed (enabled at "
                                    f"{enabled * 1e9:.3f} ns)")
    zero = measure.crossings(t, table[column(table, "tank_p)-v")], 0.0, "both")
    pulse_phases = injection.tank_phase(centres[:-1], zero)
    ref_edges = measure.crossings(t, table["v(ref_src)"], corner.vdd / 2, "rise")
    out_edges = measure.crossings(t, table["v(clk_out)"], corner.vdd / 2, "rise")
    check = ref_edges[-(CHECK_CYCLES + 1):]
    counts = [int(np.count_nonzero((out_edges >= begin) & (out_edges < end))) for begin, end in zip(check[:-1], check[1:])]
    phase = lock.phases(check, out_edges)
    skipped = [edge for edge in check[:-2] if not np.any((centres > edge) & (centres < edge + T_REF / 2))]
    held = pulse_phases[centres[:-1] >= check[0]]
    return {"counts": counts, "phase": phase, "check": check, "skipped": skipped, "held": held,
            "start_error": float(injection.wrap(pulse_phases[0] - wanted)), "first": centres[0], "end": t[-1],
            "terminal_max": terminal_max, "device": device, "devices": len(found),
            "cpu_s": time.thread_time() - started}


class TransistorProcess:
    """The transistor run in a forked process of its own, so that it can start beside the fit run, which holds this
    process's ngspice library. The landing data go in through a pipe, and the figures come back the same way."""

    def __init__(self, *arguments):
        context = multiprocessing.get_context("fork")
        self.pipe, child = context.Pipe()
        sys.stdout.flush()
        sys.stderr.flush()
        self.process = context.Process(target=self._run, args=(child, arguments), daemon=True)
        self.process.start()
        child.close()

    @staticmethod
    def _run(pipe, arguments):
        def ready():
            message = pipe.recv()
            if isinstance(message, BaseException):
                raise message
            return message

        try:
            pipe.send(transistor(*arguments, ready))
        except BaseException as error:
            pipe.send(spice.SimulationError(f"the transistor run failed: {error}"))

    def land(self, fit_figures, arrival):
        self.pipe.send((fit_figures, arrival))

    def fail(self, error):
        try:
            self.pipe.send(spice.SimulationError(f"no landing for the transistor run: {error}"))
        except OSError:
            pass

    def result(self):
        try:
            answer = self.pipe.recv()
        except EOFError:
            self.process.join()
            answer = spice.SimulationError(f"the transistor run ended without figures (exit code {self.process.exitcode})")
        self.process.join()
        if isinstance(answer, BaseException):
            raise answer
        return answer

    def stop(self):
        if self.process.is_alive():
            self.process.kill()
        self.process.join()


def step_model_figures(fit_figures, terms, lock_arrival, step):
    """The step testbench's parameters: this corner's curve at the fit's strength, free-running frequency, pulse
    timing, the transistors' phase at the last pulse before the step, and the step (cycles)."""
    return {"CORR_OFFSET": terms[0], "CORR_SINE": terms[1], "CORR_COSINE": terms[2],
            "F_ZERO_GHZ": fit_figures["f_zero"] / 1e9, "PERIOD_PS": T_REF * 1e12, "WIDTH_PS": fit_figures["width"] * 1e12,
            "PHASE_LOCK": lock_arrival, "STEP_PS": step / TARGET * 1e12, "PULSES": STEP_PULSES}


def write_step(path, lock_arrival, phases):
    """Transistor and model phases (degrees) at each pulse of every step, from phases {name: (transistor, model)}."""
    names = list(phases)
    lines = ["pulse," + ",".join(f"{name}_transistor_deg,{name}_model_deg" for name in names),
             "0," + ",".join(f"{lock_arrival * 360:.4f},{lock_arrival * 360:.4f}" for _ in names)]
    for index in range(STEP_PULSES):
        lines.append(f"{index + 1}," + ",".join(f"{phases[name][0][index] * 360:.4f},{phases[name][1][index] * 360:.4f}"
                                                for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds():
    """CPU seconds of this process, which runs the transistor deck in ngspice's library, and of its ngspice runs."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def phase_hold(phases):
    """Largest distance (cycles) of tank phases, taken modulo a half cycle, from their median.

    The phases are unwrapped around the first before the median, because a lock phase near zero reads
    both just above zero and just under a half cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise measure.MeasureError("no finite tank phases to judge the hold on")
    around = injection.wrap(phases - phases[0])
    return float(np.max(np.abs(around - np.median(around))))


def correction_sign(check, phase, skipped, expected):
    """1 when each gate's skipped pulses let the phase drift the expected way and the next pulse moves it back.

    Skipped edges next to each other belong to one gate, which removes pulses in a row."""
    if not skipped:
        raise measure.MeasureError("no pulse was skipped in the checked cycles")
    indices = sorted(int(np.argmin(np.abs(check - edge))) for edge in skipped)
    gates = [[indices[0]]]
    for index in indices[1:]:
        if index == gates[-1][-1] + 1:
            gates[-1].append(index)
        else:
            gates.append([index])
    right = True
    for gate in gates:
        first, last = gate[0], gate[-1]
        if last + 2 >= len(phase):
            raise measure.MeasureError("a skipped pulse lies too near the end of the checked cycles")
        drift = phase[last + 1] - phase[first]
        correction = phase[last + 2] - phase[last + 1]
        right = right and drift * expected > 0 and drift * correction < 0
    return int(right)


def main():
    started = time.time()
    corner = spice.Corner()
    folder = corner.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM.is_file():
        raise spice.SimulationError(f"{COSIM} is missing: run 'make build' first")

    # fit run
    zero = zero_code(corner, folder)
    print(f"coarse_zero = {zero['coarse_zero']}")
    print(f"fine_zero = {zero['fine_zero']}")
    print(f"fine_slope_mhz = {zero['fine_slope'] / 1e6:.4f}")
    searched = time.time()

    # The transistor run starts now, beside the fit run and its forks, and waits at its first enabled pulse for
    # the curve and the settling start, which its landing needs.
    coarse, fine_zero = zero["coarse_zero"], zero["fine_zero"]
    side = start_side(corner.name)
    fine_offset, start_error = STARTS[side]
    fine_start = fine_zero + fine_offset
    trim_start = int(os.environ.get("TURVANE_LOOP_TRIM", "96"))
    # three fine codes slower than the zero-error code, so a skipped pulse lets the phase drift later by a few ps
    offset = TRANSISTOR_OFFSET if fine_zero + TRANSISTOR_OFFSET <= 63 else -TRANSISTOR_OFFSET
    transistor_run = TransistorProcess(corner, folder, coarse, fine_zero + offset, trim_start)
    try:
        finish(corner, folder, zero, transistor_run, side, fine_start, trim_start, start_error, offset, started,
               searched)
    finally:
        transistor_run.stop()


def finish(corner, folder, zero, transistor_run, side, fine_start, trim_start, start_error, offset, started, searched):
    """The fit, curve, step, settling and model runs, and every figure from them and from the transistor run."""
    coarse, fine_zero = zero["coarse_zero"], zero["fine_zero"]
    fit_figures, curves, stepped = fit_runs(corner, folder, zero)
    fitted = time.time()
    fit_figures.update(zero)
    print(f"f_zero_ghz = {fit_figures['f_zero'] / 1e9:.6f}")
    print(f"search_error_mhz = {(fit_figures['f_zero'] - zero['f_search']) / 1e6:.4f}")
    print(f"free_drift_mhz = {fit_figures['drift'] / 1e6:.4f}")
    print(f"tank_cm_v = {fit_figures['tank_cm']:.4f}")
    print(f"sample_margin_ps = {fit_figures['sample_margin'] * 1e12:.1f}")
    print(f"pulse_width_ps = {fit_figures['width'] * 1e12:.2f}")
    print(f"fit_phase_spread_deg = {fit_figures['spread'] * 360:.1f}")
    print(f"fit_locked = {int(fit_figures['locked'])}")
    if not fit_figures["locked"]:
        # The transistor injection does not hold the zero-error code, so there is no lock to fit or to settle into.
        steps = np.diff(np.unwrap(fit_figures["phases"] * 4 * np.pi)) / (4 * np.pi)
        print(f"fit_phase_step_deg = {float(np.median(steps)) * 360:.1f}")
        print("locked = 0")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return
    print(f"lock_phase_deg = {fit_figures['lock_phase'] * 360:.2f}")

    marks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        try:
            terms, terms_locked = curve_terms(folder, curves, corner.vdd, fit_figures["f_zero"])
            marks["curve"] = time.time()
            fit_figures.update(c_offset_boost=terms[0], c_sin_boost=terms[1], c_cos_boost=terms[2],
                               c_offset=terms_locked[0], c_sin=terms_locked[1], c_cos=terms_locked[2])
            for name, value in zip(("offset", "sin", "cos"), terms):
                print(f"corr_{name}_deg = {value * 360:.3f}")
            if ACQUIRE_BOOST:
                for name, value in zip(("offset", "sin", "cos"), terms_locked):
                    print(f"corr_locked_{name}_deg = {value * 360:.3f}")
            # the pull of one pulse against a small error at the lock phase, 1 for a pulse that removes it all
            pull = -4 * np.pi * (terms[1] * np.cos(4 * np.pi * fit_figures["lock_phase"])
                                 - terms[2] * np.sin(4 * np.pi * fit_figures["lock_phase"]))
            print(f"pull_at_lock = {pull:.4f}")

            # settling start, then the settling run beside the transistor run
            if not 0 <= fine_start <= 63:
                raise spice.SimulationError(f"the {side} start needs fine code {fine_start}, outside the bank")
            start_job = pool.submit(settle_start, corner, folder, fit_figures, coarse, fine_start, trim_start, start_error)

            def hand_on(job):
                marks["start"] = time.time()
                if job.exception() is None:
                    transistor_run.land(fit_figures, job.result()["first_pulse"])
                else:
                    transistor_run.fail(job.exception())

            start_job.add_done_callback(hand_on)
            settling_job = pool.submit(lambda: settle(corner, folder, fit_figures, coarse, fine_start, trim_start,
                                                      start_job.result()))
            tables = stepped_tables(stepped)
            marks["steps"] = time.time()
        except BaseException:
            session.cancel([*curves.values(), *stepped.values()])
            raise

        # reference step, transistors against the model
        errors, phases = {}, {}
        for name, step in STEPS.items():
            lock_arrival, transistor_phases = step_response(tables[name], corner.vdd, fit_figures["f_zero"], STEP_PAUSE)
            printed = phase_step.run_model(step_model_figures(fit_figures, terms, lock_arrival, step),
                                           folder / f"step_model_{name}")
            model_lock, model_phases = phase_step.read_model(printed, STEP_PULSES)
            # The testbench's pulse edges fall on whole femtoseconds, so its start can be a few millionths of a cycle off.
            if abs(injection.wrap(model_lock - lock_arrival)) > 1e-5:
                raise measure.MeasureError(f"the {name} step model started at {model_lock:.6f} cycles, not at "
                                           f"{lock_arrival:.6f}")
            errors[name] = phase_step.model_error(model_phases, transistor_phases, step)
            phases[name] = (transistor_phases, model_phases)
        write_step(folder / "step.csv", lock_arrival, phases)
        print(f"step_deg = {STEPS['late'] * 360:.1f}")
        print(f"step_pulses = {STEP_PULSES}")
        print(f"step_lock_arrival_deg = {lock_arrival * 360:.2f}")
        for name, (error, pulse) in errors.items():
            print(f"model_error_{name}_pct = {error:.1f}")
            print(f"model_error_{name}_pulse = {pulse}")
        worst, worst_pulse = max(errors.values())
        print(f"model_error_pct = {worst:.1f}")
        print(f"model_error_pulse = {worst_pulse}")
        sys.stdout.flush()

        settling = settling_job.result()
    run = transistor_run.result()
    # wall time of each stage, to find the bench's longest chain
    print(f"wall times: search {searched - started:.0f} s, fit run {fitted - searched:.0f} s, curve runs "
          f"{marks['curve'] - fitted:.0f} s and step runs {marks['steps'] - fitted:.0f} s after it, settling start "
          f"{marks.get('start', time.time()) - marks['curve']:.0f} s, settling run to its end {time.time() - marks.get('start', time.time()):.0f} s, with the "
          f"transistor run from the end of the search", file=sys.stderr)
    last = settling["last"]
    settle_ok = settling["settled"] is not None
    print(f"f_ref_mhz = {F_REF / 1e6:.3f}")
    print(f"start_late = {int(side == 'late')}")
    print(f"fine_start = {fine_start}")
    print(f"start_error_deg = {settling['start_error'] * 360:.1f}")
    print(f"settle_locked = {int(settle_ok)}")
    # the logic's own lock detection must have chosen the track gear before the judged cycles
    logic_locked = settling["locked_at"] is not None and settling["locked_at"] <= settling["window_start"]
    print(f"logic_locked = {int(logic_locked)}")
    if settling["locked_at"] is not None:
        print(f"logic_locked_ns = {(settling['locked_at'] - settling['first_pulse']) * 1e9:.1f}")
    print(f"settle_ns = {((settling['settled'] if settle_ok else settling['end']) - settling['first_pulse']) * 1e9:.1f}")
    print(f"period_error_ppm = {last.period_ppm:.3f}")
    print(f"phase_pp_ps = {last.phase_pp_ps:.3f}")
    print(f"fine_changes = {last.fine_changes}")
    print(f"coarse_final = {settling['coarse']}")
    print(f"fine_final = {settling['fine']}")
    print(f"trim_final = {settling['trim']}")
    from_zero = settling['fine'] - fine_zero + FINE_PER_COARSE * (settling['coarse'] - coarse)
    print(f"fine_from_zero = {from_zero}")
    print(f"final_distance_steps = {final_distance(fit_figures, settling['coarse'], settling['fine']):.3f}")

    # transistor run
    count_ok = all(count == RATIO for count in run["counts"])
    hold = phase_hold(run["held"])
    hold_ok = hold <= FIT_SPREAD
    sign = correction_sign(run["check"], run["phase"], run["skipped"], 1 if offset > 0 else -1) if hold_ok else 0
    print(f"transistor_start_error_deg = {run['start_error'] * 360:.1f}")
    print(f"transistor_phase_hold_deg = {hold * 360:.2f}")
    print(f"transistor_cycles = {(run['end'] - run['first']) / T_REF:.1f}")
    print(f"transistor_count_min = {min(run['counts'])}")
    print(f"transistor_count_max = {max(run['counts'])}")
    print(f"transistor_correction_sign = {sign}")
    print(f"transistor_phase_pp_ps = {(run['phase'].max() - run['phase'].min()) * 1e12:.3f}")
    print(f"locked = {int(settle_ok and logic_locked and abs(from_zero) <= 1 and count_ok and hold_ok and sign == 1)}")
    print(f"terminal_max_v = {run['terminal_max']:.4f}")
    print(f"terminal_devices = {run['devices']}")
    print(f"largest terminal voltage on {run['device']}", file=sys.stderr)
    print(f"transistor_cpu_s = {run['cpu_s']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, vcd.VcdError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
