#!/usr/bin/env python3
"""noise bench: jitter estimate from simulated sensitivities and .noise at the corner that signoff gives."""

import concurrent.futures
import csv
import multiprocessing
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import inj  # noqa: E402
import model  # noqa: E402
from turvane import cases, finestep, jitter, measure, parameters, session, spice, tank  # noqa: E402

RATIO = 32
F_REF = 125e6
TARGET = RATIO * F_REF
ISF_DECK = spice.ROOT / "benches" / "noise_isf.spice"
BIAS_DECK = spice.ROOT / "benches" / "noise_bias.spice"
PATH_DECK = spice.ROOT / "benches" / "noise_path.spice"
PATH_BIAS_DECK = spice.ROOT / "benches" / "noise_path_bias.spice"
STEP = 5e-12

# the free run's last FREE_WINDOW gives the frequency and phase that place the kicks
FREE_WINDOW = 2e-9
KICK_LEAD = 2.5e-9

# Kicks land at KICKS phases spread evenly over the cycle, about SPACING apart, so the swing has recovered
# before each step is read. Each kick is a triangle of 20 ps rise and fall. Two sizes check that the step
# grows with the charge.
KICKS = 24
SPACING = 5e-9
RISE = 20e-12
CHARGES = (5e-15, 10e-15)
LINEARITY_LIMIT = 0.15
# a kick's corners fall between time points, since an altered source sets no breakpoint
CHARGE_TOLERANCE = 0.05

# .noise sweep: the baseband up to 100 MHz and the carrier's neighbourhood, 4 points a decade
NOISE_START = 1e4
NOISE_STOP = 1e10
BASEBAND_STOP = 1e8

# Reference path: the timed nodes of segment A's pulse, in the order that the rising reference edge reaches
# them. The run pauses PATH_LEAD before the third rising edge, once the pulse gates and the driver's supply
# repeat from cycle to cycle. Each node takes kicks of PATH_CHARGE at PATH_SPREAD of its own transition time
# around its crossing, and each kick stands for PATH_WIDTH of that time. inj_pulse takes them on both edges.
PATH_NODES = ("ref_b", "ref_buf", "delay0", "delay1", "delay2", "sharp_1", "sharp_2", "sharp_3", "edge_b", "edge",
              "drive_b", "width", "width_b", "width_sharp", "late", "stop", "inj_pulse")
PATH_TOP = ("ref_buf", "inj_pulse")
PATH_STEP = 2e-12
PATH_FIRST_EDGE = 2e-9
PATH_LEAD = 0.3e-9
# A kicked run ends this long after the pulse's fall or its own kick, whichever is later, which holds the
# kick's charge window and the fall's crossing.
PATH_TAIL = 50e-12
PATH_RISE = 10e-12
PATH_CHARGE = 0.3e-15
PATH_SPREAD = (-1.5, -0.9, -0.3, 0.3, 0.9, 1.5)
PATH_WIDTH = 0.6
# below this, kicks read from a run at PATH_STEP would measure the integration's noise
PATH_LEAST_SHIFT = 1e-15
WHITE_FREQUENCY = 1e9

# the track gear removes one pulse in 256 reference cycles
GATE_PERIOD = 256
REFERENCE_FS = 100.0

# The tail and the bias feed the core's pair, which steers their noise to one side or the other.
STEERED = (".xcore.xmtail", ".xcore.xrtail_filter", ".xbias.")

# make finestep's recorded code sequences, one file a corner
RECORDS = spice.ROOT / "doc"

# device groups for the phase-noise plot, by the instance name in the .noise vector
GROUPS = (("core", ".xcore."), ("bias", ".xbias."), ("line", ".xline."), ("banks", (".xcoarse.", ".xfine.")),
          ("loads", (".xdiv2.", ".xoutbuf.", ".xinj.")))


def block_runs(corner, folder, settle):
    """The tank's frequency at each code of flipped_codes and segment A's correction curve, from the model
    bench's runs. Its other block runs give nothing that this bench uses, so they are left out."""
    runs = tank.linear_runs(parameters.flipped_codes(), 3)
    context = multiprocessing.get_context("spawn")
    # the injection runs in its own process, since the curve forks ngspice's library
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as separate, \
            concurrent.futures.ThreadPoolExecutor(max(1, spice.jobs() - 1)) as pool:
        curve = separate.submit(model.injection_curve, corner, folder / "inj", settle)
        flips = [pool.submit(model.oscillator, corner, folder / "osc", run, settle) for run in runs]
        found = [result for future in flips for result in future.result()]
        return {"frequencies": {code: frequency for code, frequency, _, _ in found}, "curve": curve.result()}


def noise_points(deck, folder, points):
    """The folders of a .noise deck's runs at several points, each point a (name, alter commands) pair.

    Loading the kit's models costs about ten times one .noise run, so the circuit is loaded once and forked,
    and each copy takes its share of the points: their alters, then the deck's own .control commands, which
    write into the point's folder."""
    commands = session.control(deck) + ["destroy all"]
    count = min(spice.jobs(), len(points))
    run = session.Session(deck, folder / "deck")
    running = []
    try:
        for start in range(count):
            share = [(folder / name, [*alters, *commands]) for name, alters in points[start::count]]
            running.append(run.fork(folder / f"share_{start}", share))
        while running:
            running.remove(session.wait(running))
    finally:
        session.cancel(running)
        run.close()
    return [folder / name for name, _ in points]


def zero_code(blocks):
    """(coarse, fine), its frequency and its fine step (Hz) of the code nearest 32 times the reference, from the
    model's tank parameters."""
    tank = parameters.tank_parameters(blocks["frequencies"])
    table = np.array([[parameters.model_frequency(tank, coarse, fine) for fine in range(64)] for coarse in range(32)])
    coarse, fine = np.unravel_index(int(np.argmin(np.abs(table - TARGET))), table.shape)
    coarse, fine = int(coarse), int(fine)
    neighbour = fine + 1 if fine < 63 else fine - 1
    step = abs(table[coarse, fine] - table[coarse, neighbour])
    if not step > 0:
        raise measure.MeasureError(f"no fine step at code ({coarse}, {fine})")
    return (coarse, fine), float(table[coarse, fine]), float(step)


def recorded_sequence(corner_name, folder=RECORDS):
    """The corner's recorded code sequences in LOCKED; a corner without a readable record fails."""
    return finestep.read_record(Path(folder) / f"finestep_{corner_name}.txt")


def kick_plan(time, difference, now, frequency):
    """Centre of the first kick, at a rising zero crossing at least KICK_LEAD after now, and the kick period,
    which moves each kick 1/KICKS of a cycle later on the tank."""
    rising = measure.crossings(time, difference, 0.0, "rise")
    rising = rising[rising > time[-1] - FREE_WINDOW]
    if rising.size < 3:
        raise measure.MeasureError("fewer than three rising crossings at the end of the free run")
    last = float(np.mean(rising - np.arange(rising.size)[::-1] / frequency))
    first = last + np.ceil((now + KICK_LEAD - last) * frequency) / frequency
    period = (round(SPACING * frequency) + 1 / KICKS) / frequency
    return first, period


def kick_alter(source, charge, centre, period=1.0, rise=RISE):
    """The alter command that makes a kick source a triangle of the given charge, first centred at centre.

    ngspice reads a pulse width of 0 as its default, the stop time, which turned each kick into a step, so
    the width is 1 fs."""
    return (f"alter @{source}[pulse] = [ 0 {charge / rise:.12g} {centre - rise:.12g} {rise:.12g} {rise:.12g} 1e-15 "
            f"{period:.12g} ]")


def isf_runs(corner, folder, code, settle):
    """{name: waveform path} of the free run carried on without kicks ("none") and with each kick charge, the
    kick centres, the end of the last kick's read window, and the free-running frequency."""
    values = {"coarse": code[0], "fine": code[1], "step": STEP, "stop": 1e-6}
    run = session.Session(spice.compose(ISF_DECK, corner, values), folder / "free")
    branches = {}
    try:
        run.command("save tank_p tank_n @ikicks[current]")
        run.advance(settle + FREE_WINDOW)
        wave = run.vectors(("time", "tank_p", "tank_n"))
        keep = np.append(np.diff(wave["time"]) > 0, True)
        time, difference = wave["time"][keep], (wave["tank_p"] - wave["tank_n"])[keep]
        frequency = measure.frequency(time, difference, start=time[-1] - FREE_WINDOW)
        first, period = kick_plan(time, difference, run.now(), frequency)
        stop = first + KICKS * period
        kicks = first + period * np.arange(KICKS)
        expressions = ("v(tank_p)-v(tank_n)", "v(tank_p)", "v(tank_n)", "@ikicks[current]")
        pending = [("none", [])] + [(f"kick_{charge * 1e15:g}fc", [kick_alter("ikicks", charge, first, period)])
                                    for charge in CHARGES]
        done = {}
        while pending or branches:
            while pending and len(branches) < spice.jobs():
                name, commands = pending.pop(0)
                branches[run.branch(folder / name, commands, stop - 0.05e-9, expressions)] = name
            finished = session.wait(list(branches))
            done[branches.pop(finished)] = finished.folder / "waves.txt"
    finally:
        session.cancel(list(branches))
        run.close()
    return done, kicks, stop, frequency


def read_isf(done, kicks, stop, frequency):
    """Kick phases, sensitivity (rad/C) at each charge, and the tank voltages of the run without kicks at each
    kick centre."""
    tables = {name: spice.read_columns(path, ("v(tank_p)-v(tank_n)", "v(tank_p)", "v(tank_n)", "@ikicks[current]"))
              for name, path in done.items()}
    reference = tables["none"]
    both = measure.crossings(reference["time"], reference["v(tank_p)-v(tank_n)"], 0.0, "both")
    rising = measure.crossings(reference["time"], reference["v(tank_p)-v(tank_n)"], 0.0, "rise")
    phases = jitter.kick_phases(rising, kicks, frequency)
    curves = {}
    for charge in CHARGES:
        table = tables[f"kick_{charge * 1e15:g}fc"]
        kicked = measure.crossings(table["time"], table["v(tank_p)-v(tank_n)"], 0.0, "both")
        steps = jitter.kick_steps(both, kicked, kicks, stop, frequency)
        delivered = jitter.kick_charges(table["time"], table["@ikicks[current]"], kicks, 2 * RISE)
        if np.max(np.abs(delivered / charge - 1)) > CHARGE_TOLERANCE:
            raise measure.MeasureError(f"the {charge * 1e15:g} fC kicks delivered {np.min(delivered) * 1e15:.3g} to "
                                       f"{np.max(delivered) * 1e15:.3g} fC")
        curves[charge] = jitter.sensitivity(steps, 1.0) / delivered
    bias = [(float(np.interp(kick, reference["time"], reference["v(tank_p)"])),
             float(np.interp(kick, reference["time"], reference["v(tank_n)"]))) for kick in kicks]
    return phases, curves, bias


def bias_noise(corner, folder, code, bias):
    """For each bias point: {device: one-sided density (A^2/Hz) at each sweep frequency}, and the frequencies."""
    values = {"coarse": code[0], "fine": code[1], "vp": bias[0][0], "vn": bias[0][1], "fstart": NOISE_START,
              "fstop": NOISE_STOP}
    points = [(f"bias_{index:02d}", [f"alter vtank_p = {vp:.12g}", f"alter vtank_n = {vn:.12g}"])
              for index, (vp, vn) in enumerate(bias)]
    folders = noise_points(spice.compose(BIAS_DECK, corner, values), folder, points)

    def one(done):
        table = spice.read_table(done / "devices.txt")
        if "frequency" not in table or "onoise_spectrum" not in table:
            raise spice.SimulationError(f"{done / 'devices.txt'} holds no noise spectrum")
        names = jitter.device_names(table)
        if not names:
            raise spice.SimulationError(f"{done / 'devices.txt'} holds no device contributions")
        densities = {name: table[name] ** 2 for name in names}
        densities["onoise_spectrum"] = table["onoise_spectrum"] ** 2
        return table["frequency"], densities

    found = [one(done) for done in folders]
    frequencies = found[0][0]
    names = set(found[0][1])
    for sweep, densities in found[1:]:
        if sweep.shape != frequencies.shape or not np.allclose(sweep, frequencies) or set(densities) != names:
            raise spice.SimulationError("the bias points' .noise runs differ in sweep or devices")
    return frequencies, {name: np.array([densities[name] for _, densities in found]) for name in names}


def steered(name):
    """Whether a source's current reaches the tank through the core's pair, which steers it to the side that
    is low, rather than on a tank node of its own."""
    return any(mark in name for mark in STEERED)


def path_node(name):
    return name if name in PATH_TOP else f"xrefbuf.{name}"


def pulse_centre(time, pulse, vdd, after):
    """Centre (s) of the first inj_pulse pulse after a time, between its crossings of half the supply."""
    rise = measure.crossings(time, pulse, vdd / 2, "rise")
    rise = rise[rise > after]
    if rise.size == 0:
        raise measure.MeasureError("no inj_pulse rise after the pause")
    fall = measure.crossings(time, pulse, vdd / 2, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise measure.MeasureError("no inj_pulse fall after its rise")
    return (rise[0] + fall[0]) / 2, rise[0], fall[0]


def path_events(table, vdd, pause):
    """(node, crossing time, transition time) of each timed node's edge after the pause, from the run without
    kicks; inj_pulse has two."""
    time = table["time"]
    events = []
    for name in PATH_NODES:
        voltage = table[f"v({path_node(name)})"]
        found = measure.crossings(time, voltage, vdd / 2, "both")
        found = found[found > pause]
        count = 2 if name == "inj_pulse" else 1
        if found.size < count:
            raise measure.MeasureError(f"{name} does not cross half the supply after the pause")
        for crossing in found[:count]:
            slope = abs(float(np.interp(crossing, time, np.gradient(voltage, time))))
            events.append((name, float(crossing), 0.8 * vdd / slope))
    return events


def path_runs(corner, folder, f_ref):
    """The run without kicks and every kicked run of the reference path, each as (node, kick centre, width of
    the edge that it stands for, pulse-centre shift in s), with the tables of the run without kicks."""
    period = 1 / f_ref
    pause = PATH_FIRST_EDGE + 2 * period - PATH_LEAD
    expressions = ["v(ref_in)", *(f"v({path_node(name)})" for name in PATH_NODES)]
    run = session.Session(spice.compose(PATH_DECK, corner, {"f_ref": f_ref, "step": PATH_STEP, "stop": 1e-6}),
                          folder / "free")
    running = {}
    try:
        run.command("save " + " ".join(expression[2:-1] for expression in expressions) + " "
                    + " ".join(f"@ikick_{name}[current]" for name in PATH_NODES))
        run.advance(pause)
        # the pulse comes about 1 ns after its edge, 1.2 ns at ss_hot, so the run ends after it
        base = run.branch(folder / "none", [], pause + PATH_LEAD + 2.5e-9, expressions)
        session.wait([base])
        table = spice.read_columns(base.folder / "waves.txt", expressions)
        time, pulse = table["time"], table["v(inj_pulse)"]
        centre, _, fall = pulse_centre(time, pulse, corner.vdd, pause)
        kicks = sorted((crossing + spread * transition, name, transition)
                       for name, crossing, transition in path_events(table, corner.vdd, pause)
                       for spread in PATH_SPREAD)
        if kicks[0][0] - PATH_RISE <= pause:
            raise measure.MeasureError(f"a kick at {kicks[0][0]:.4g} s falls before the pause")

        found = []
        for index, (moment, name, transition) in enumerate(kicks):
            # the paused run moves up to each kick, so a branch only runs from its kick to the pulse's end
            run.approach(moment - PATH_RISE - 20e-12, PATH_STEP)
            while len(running) >= spice.jobs():
                done = session.wait(list(running))
                found.append(running.pop(done) + (done.folder / "waves.txt",))
            command = kick_alter(f"ikick_{name}", PATH_CHARGE, moment, rise=PATH_RISE)
            # the last kicks, on the pulse's own fall, can come after it
            until = max(fall, moment) + PATH_TAIL
            branch = run.branch(folder / f"kick_{index:02d}_{name}", [command], until,
                                ["v(inj_pulse)", f"@ikick_{name}[current]"])
            running[branch] = (name, moment, PATH_WIDTH * transition)
        while running:
            done = session.wait(list(running))
            found.append(running.pop(done) + (done.folder / "waves.txt",))
    finally:
        session.cancel(list(running))
        run.close()

    shifts = []
    for name, moment, width, path in sorted(found, key=lambda item: item[1]):
        kicked = spice.read_columns(path, ("v(inj_pulse)", f"@ikick_{name}[current]"), least_rows=10)
        moved, _, _ = pulse_centre(kicked["time"], kicked["v(inj_pulse)"], corner.vdd, pause)
        delivered = jitter.kick_charges(kicked["time"], kicked[f"@ikick_{name}[current]"], [moment], 2 * PATH_RISE)[0]
        if abs(delivered / PATH_CHARGE - 1) > CHARGE_TOLERANCE:
            raise measure.MeasureError(f"the kick on {name} at {moment:.5g} s delivered {delivered * 1e15:.3g} fC")
        shifts.append((name, moment, width, (moved - centre) * PATH_CHARGE / delivered))
    return table, shifts


def path_noise(corner, folder, table, shifts):
    """.noise of each kicked node's current at its kick's moment: (frequencies, densities in A^2/Hz, one row a kick)."""
    def voltages(moment):
        found = {node: float(np.interp(moment, table["time"], table[f"v({path_node(node)})"])) for node in PATH_NODES}
        return float(np.interp(moment, table["time"], table["v(ref_in)"])), found

    # each point forces every timed node and weights only the kicked node's current
    points = []
    for index, (name, moment, _, _) in enumerate(shifts):
        reference, forced = voltages(moment)
        alters = [f"alter vref = {reference:.12g}"]
        alters += [f"alter vforce_{node} = {forced[node]:.12g}" for node in PATH_NODES]
        alters += [f"alter hsense_{node} gain = {int(node == name)}" for node in PATH_NODES]
        points.append((f"bias_{index:02d}_{name}", alters))
    reference, forced = voltages(shifts[0][1])
    values = {f"v_{node}": value for node, value in forced.items()}
    values.update({"v_ref_in": reference, f"g_{shifts[0][0]}": 1.0, "fstart": NOISE_START, "fstop": NOISE_STOP})
    folders = noise_points(spice.compose(PATH_BIAS_DECK, corner, values), folder, points)

    def one(done):
        noise = spice.read_table(done / "noise.txt")
        if "onoise_spectrum" not in noise:
            raise spice.SimulationError(f"{done / 'noise.txt'} holds no noise spectrum")
        return noise["frequency"], noise["onoise_spectrum"] ** 2

    found = [one(done) for done in folders]
    frequencies = found[0][0]
    if any(sweep.shape != frequencies.shape or not np.allclose(sweep, frequencies) for sweep, _ in found):
        raise spice.SimulationError("the reference path's .noise runs differ in sweep")
    return frequencies, np.array([density for _, density in found])


def path_term(shifts, frequencies, densities, pull):
    """The reference path's jitter on the locked phase (s) over the band, and its white rms a pulse (s)."""
    if len(shifts) != np.shape(densities)[0]:
        raise jitter.BudgetError(f"{len(shifts)} kicks against {np.shape(densities)[0]} .noise runs")
    if max(abs(shift) for _, _, _, shift in shifts) < PATH_LEAST_SHIFT:
        raise measure.MeasureError("no kick moved the pulse measurably")
    white, baseband = 0.0, np.zeros_like(frequencies)
    for name in PATH_NODES:
        rows = [index for index, item in enumerate(shifts) if item[0] == name]
        h = np.array([shifts[index][3] for index in rows]) / PATH_CHARGE
        widths = np.array([shifts[index][2] for index in rows])
        variance, slow = jitter.edge_timing(h, densities[rows], widths, frequencies, WHITE_FREQUENCY)
        white += variance
        baseband += slow
    band = frequencies <= BASEBAND_STOP
    return jitter.pulse_jitter(frequencies[band], white, baseband[band], pull, F_REF), float(np.sqrt(white))


def group_of(name):
    for group, marks in GROUPS:
        marks = (marks,) if isinstance(marks, str) else marks
        if any(mark in name for mark in marks):
            return group
    return "other"


def oscillator_term(frequencies, densities, h, signs, carrier, pull):
    """Free-running and locked phase noise (one-sided, rad^2/Hz) at the baseband offsets, the locked phase noise
    of each device group, and the locked oscillator's rms jitter (s) over the band."""
    baseband = frequencies <= BASEBAND_STOP
    offsets = frequencies[baseband]
    log_frequency = np.log(frequencies)
    at_carrier = np.array([np.exp(np.interp(np.log(carrier), log_frequency, np.log(row)))
                           for row in densities["onoise_spectrum"]])
    weights = {name: jitter.device_terms(h, values[:, baseband], signs if steered(name) else None)
               for name, values in densities.items() if name != "onoise_spectrum"}
    free = jitter.free_phase_noise(offsets, h, at_carrier, weights)
    highpass = jitter.injection_highpass(offsets, pull, F_REF)
    locked = free * highpass
    by_group = {"carrier band": jitter.free_phase_noise(offsets, h, at_carrier, {}) * highpass}
    for name, weight in weights.items():
        group = group_of(name)
        by_group.setdefault(group, np.zeros_like(offsets))
        by_group[group] += weight ** 2 / (2 * np.pi * offsets) ** 2 * highpass
    rms = jitter.band_rms(offsets, locked) / (2 * np.pi * carrier)
    return offsets, free, locked, by_group, rms


def write_spectrum(path, offsets, free, locked, by_group):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        groups = sorted(by_group)
        writer.writerow(["offset_hz", "free_rad2_per_hz", "locked_rad2_per_hz", *groups])
        for index, offset in enumerate(offsets):
            writer.writerow([f"{offset:.6g}", f"{free[index]:.6g}", f"{locked[index]:.6g}",
                             *(f"{by_group[group][index]:.6g}" for group in groups)])


def main():
    corner = spice.Corner()
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    settle = model.settle_time(corner)
    record = recorded_sequence(corner.name)

    # block figures: the tank's code table and segment A's correction curve
    blocks = block_runs(corner, folder / "blocks", settle)
    block_cpu = spice.cpu_seconds()
    code, f_zero, fine_step = zero_code(blocks)
    terms = blocks["curve"]["terms"]
    pull = jitter.pull_at_lock(terms)
    phase_per_code = fine_step / F_REF / pull / f_zero

    # recorded code changes in LOCKED, each moving the phase by its frequency step times T_ref / beta
    tank_figures = parameters.tank_parameters(blocks["frequencies"])
    sequences, fine_step_term = finestep.fine_step_term(
        record, lambda coarse, fine: parameters.model_frequency(tank_figures, coarse, fine), 1 / (F_REF * pull * f_zero))

    # impulse sensitivity at the zero-error code
    done, kicks, stop, frequency = isf_runs(corner, folder / "isf", code, settle)
    phases, curves, bias = read_isf(done, kicks, stop, frequency)
    isf_cpu = spice.cpu_seconds() - block_cpu
    small, large = (curves[charge] for charge in CHARGES)
    mismatch = jitter.linearity(small, large)
    if mismatch > LINEARITY_LIMIT:
        raise jitter.BudgetError(f"the sensitivity at {CHARGES[0] * 1e15:g} fC differs from {CHARGES[1] * 1e15:g} fC "
                                 f"by {mismatch:.2f} of its rms, so the kicks are not small")
    h = (small + large) / 2
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_cycles", *(f"rad_per_fc_{charge * 1e15:g}" for charge in CHARGES), "vp", "vn"])
        for index in range(KICKS):
            writer.writerow([f"{phases[index]:.5f}", *(f"{curves[charge][index] * 1e-15:.6g}" for charge in CHARGES),
                             f"{bias[index][0]:.5f}", f"{bias[index][1]:.5f}"])

    # device noise at the kicks' bias points
    frequencies, densities = bias_noise(corner, folder / "bias", code, bias)
    noise_cpu = spice.cpu_seconds() - block_cpu - isf_cpu
    signs = np.sign([vp - vn for vp, vn in bias])
    offsets, free, locked, by_group, oscillator = oscillator_term(frequencies, densities, h, signs, frequency, pull)
    write_spectrum(folder / "phase_noise.csv", offsets, free, locked, by_group)

    # reference buffer and pulse generator
    table, shifts = path_runs(corner, folder / "path", F_REF)
    frequencies_path, densities_path = path_noise(corner, folder / "path", table, shifts)
    reference_path, path_white = path_term(shifts, frequencies_path, densities_path, pull)
    path_cpu = spice.cpu_seconds() - block_cpu - isf_cpu - noise_cpu
    with open(folder / "path_kicks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "kick_ns", "width_ps", "shift_fs_per_fc"])
        for name, moment, width, shift in shifts:
            writer.writerow([name, f"{moment * 1e9:.5f}", f"{width * 1e12:.3f}", f"{shift / PATH_CHARGE:.5g}"])

    # removed pulses at one fine code of residual
    drift = fine_step / F_REF / f_zero
    removed = jitter.removed_pulse(drift, pull, GATE_PERIOD)

    budget = {
        "reference": REFERENCE_FS * 1e-15,
        "oscillator": oscillator,
        "reference_path": reference_path,
        "removed_pulse": removed,
        "fine_step": fine_step_term,
    }
    figures = {
        "coarse_zero": code[0],
        "fine_zero": code[1],
        "fine_step_mhz": fine_step / 1e6,
        "pull_at_lock": pull,
        "phase_per_code_ps": phase_per_code * 1e12,
        "isf_free_ghz": frequency / 1e9,
        "isf_rms_rad_per_fc": float(np.sqrt(np.mean(h ** 2))) * 1e-15,
        "isf_mean_rad_per_fc": float(np.mean(h)) * 1e-15,
        "isf_linearity": mismatch,
        "free_dbc_1mhz": 10 * np.log10(np.interp(np.log(1e6), np.log(offsets), free) / 2),
        "locked_dbc_1mhz": 10 * np.log10(np.interp(np.log(1e6), np.log(offsets), locked) / 2),
        "injection_corner_mhz": pull * F_REF / (2 * np.pi) / 1e6,
        "pulse_white_fs": path_white * 1e15,
        **{f"fine_step_{name}_fs": value * 1e15 for name, value in sequences.items()},
        **{f"fine_step_{name}_changes": len(record[name]["changes"]) for name in sequences},
        **{f"{name}_fs": value * 1e15 for name, value in budget.items() if value is not None},
        "block_cpu_s": block_cpu,
        "isf_cpu_s": isf_cpu,
        "noise_cpu_s": noise_cpu,
        "path_cpu_s": path_cpu,
        "cpu_s": spice.cpu_seconds(),
    }
    print("noise bench: every jitter figure is an estimate from simulated sensitivities and .noise, not a measured "
          "random jitter", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    missing = [name for name, value in budget.items() if value is None]
    if missing:
        known = jitter.total({name: value for name, value in budget.items() if value is not None})
        print(f"known_terms_fs = {known * 1e15:.6g}")
        for name in missing:
            print(f"noise bench: term {name} not simulated yet, so noise.jitter_ps is not given", file=sys.stderr)
        return 1
    print(f"jitter_ps = {jitter.total(budget) * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, jitter.BudgetError, cases.CaseError, inj.LockError,
            finestep.RecordError, concurrent.futures.BrokenExecutor) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
