#!/usr/bin/env python3
"""model bench: block runs at the corner that signoff gives, then the logic bench on the model with their figures."""

import concurrent.futures
import multiprocessing
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import inj  # noqa: E402
import make_trim_deck  # noqa: E402
import trim_post  # noqa: E402
from turvane import cases, injection, measure, parameters, spice, tank  # noqa: E402

BENCHES = spice.ROOT / "benches"
TRIM_DECK = BENCHES / "model_trim.spice"
DIVIDER_DECK = BENCHES / "model_divider.spice"

# Slowest settling time constant at each corner (bank plates, divider clock bias), as the inj bench has them.
# Every run that reads a free-running frequency waits five of them first.
TIME_CONSTANTS = {"tt": 4.9e-9, "ss_hot": 7.1e-9, "ff_cold": 4.5e-9}
SETTLE_CONSTANTS = 5

# The oscillator runs take a 10 ps step with the trapezoidal correction, which halves their cost. At tt the
# middle code read 0.5 MHz above the same run at 5 ps, and the fine bit 0 step 1% below it.
OSC_STEP = 10e-12
OSC_WINDOW = 1.5e-9

# Segment A's curve from the inj bench's deck, with the free window and the pulses cut to what the fit needs.
# The reference's first fall, half a period (up to 4.3 ns) before its first rise, must come after the pause.
FREE_WINDOW = 2e-9
REFERENCE_LEAD = 5e-9
CURVE_PULSES = 6

# The divider deck's tank is driven at full swing from the start, so only the divider's own bias nodes
# settle (the clock bias in about 1.5 ns at ss_hot), and it is read after five of those.
F_TANK = 4e9
DIVIDER_SETTLE = 8e-9

# case ranges of the logic bench (tb/tvn_logic_bench_cases.sv) and the cases of each row
CASE_RUNS = ((0, 2), (7, 11))
COLD = ("cold_start_122.5MHz", "cold_start_125MHz", "cold_start_127.5MHz")
HARMONIC = ("harmonic_31", "harmonic_33")
LOSS = ("ref_lost_window_cycle_4", "ref_lost_window_cycle_40", "ref_lost_window_cycle_62")
CASE_TIMEOUT = 1200


def settle_time(corner):
    """Five of the corner's slowest time constants, or of the slowest listed for a corner not listed."""
    return SETTLE_CONSTANTS * TIME_CONSTANTS.get(corner.name, max(TIME_CONSTANTS.values()))


def oscillator(corner, folder, run, settle, dvdd=0.0):
    """[(code, frequency in Hz, differential peak in V, common mode in V)] of one run of codes of the osc deck."""
    first, stride, count = run
    found = []
    written = tank.run_codes(corner, folder, first, stride, count, settle=settle, window=OSC_WINDOW, step=OSC_STEP,
                             dvdd=dvdd)
    for index, (table, path) in enumerate(written):
        frequency, swing, _ = tank.waveform_figures(table, path)
        common = float(np.mean(table["v(tank_p)+v(tank_n)"])) / 2
        code = (first[0] + index * stride[0], first[1] + index * stride[1])
        found.append((code, frequency, swing, common))
    return found


def injection_curve(corner, folder, settle):
    """Segment A's correction terms (cycles), the free-running frequency (Hz), the pulse width, its centre's
    delay after ref_buf and ref_buf's delay after ref_in (s), from the inj bench's free run and curve run with
    the boost low.

    The inj bench keeps its free run's length in module constants, so they are set here, in a process of its
    own: the free run stops FREE_WINDOW after the settling. The curve takes CURVE_PULSES pulses."""
    inj.FREE_STOP = settle + FREE_WINDOW
    inj.REF_START = inj.FREE_STOP + REFERENCE_LEAD
    run = inj.free_run(corner, folder)
    try:
        time, difference, common_mode, _, pulse = inj.read(run.write(run.folder / "waves.txt", inj.WAVES))
        free, _, _, _ = inj.free_figures(time, difference, common_mode, pulse, corner.vdd, settle=settle,
                                         stop=inj.FREE_STOP)
        terms, source_delay, waves = inj.curve(run, corner, folder / "curve", free, boost=0, pulses=CURVE_PULSES)
    finally:
        run.close()
    time, _, _, ref_buf, pulse = inj.read(waves)
    if np.max(inj.read(waves, boost=True)[4]) > corner.vdd / 2:
        raise inj.LockError("segment B pulsed with its boost low")
    width, delay = inj.pulse_figures(time, ref_buf, pulse, corner.vdd)
    # The source's edges are linear and its 50 ohm sees a few fF, so ref_in crosses half the supply in the
    # middle of each edge.
    buffer = source_delay - delay - inj.EDGE / 2
    return {"terms": terms, "free": free, "width": width, "delay": delay, "buffer": buffer}


def sample_path(corner, folder):
    """The sample trim's law and misfit, and the detector's decision time (s)."""
    done = spice.run_deck(TRIM_DECK, corner, {}, folder)
    wave = spice.read_columns(done / "trim.txt", trim_post.COLUMNS)
    vdd, ref_rises, codes, kept, delays = trim_post.cycles(wave)
    if sorted(codes[kept]) != sorted(make_trim_deck.MODEL_CODES):
        raise measure.MeasureError(f"the trim deck held codes {sorted(codes[kept])}, not "
                                   f"{make_trim_deck.MODEL_CODES}")
    fixed, coarse, fine, misfit = parameters.trim_law(codes[kept], delays[kept])
    decide_ps, wrong = trim_post.detector(wave, vdd, ref_rises, delays, kept)
    if wrong:
        raise measure.MeasureError(f"the detector decided {wrong} cycles wrongly")
    return {"fixed": fixed, "coarse": coarse, "fine": fine, "misfit": misfit, "decide": decide_ps * 1e-12}


def divider(corner, folder, common, swing):
    """Divider, retimer and output buffer delays (ps) on a tank driven at the oscillator's own swing."""
    values = {"f_tank": F_TANK, "tank_cm": common, "tank_peak": swing}
    done = spice.run_deck(DIVIDER_DECK, corner, values, folder)
    columns = ("v(vdd)", "v(tank_p)-v(tank_n)", "v(div2_p)-v(div2_n)", "v(div2)", "v(div4)", "v(div8)", "v(div16)",
               "v(div32)", "v(clk_log)", "v(ref_buf)", "v(phase2)", "v(phase1)", "v(phase0)", "v(clk_out)")
    table = spice.read_columns(done / "waves.txt", columns)
    return parameters.divider_delays(table, float(np.median(table["v(vdd)"])), DIVIDER_SETTLE, 1 / F_TANK)


def block_runs(corner, folder, settle):
    """Every block figure that the model takes, from runs side by side."""
    codes = parameters.flipped_codes()
    runs = tank.linear_runs(codes, 3)
    context = multiprocessing.get_context("spawn")
    # the injection runs in its own process, since the curve forks ngspice's library
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as separate, \
            concurrent.futures.ThreadPoolExecutor(max(1, spice.jobs() - 1)) as pool:
        curve = separate.submit(injection_curve, corner, folder / "inj", settle)
        flips = [pool.submit(oscillator, corner, folder / "osc", run, settle) for run in runs]
        pushed = pool.submit(oscillator, corner, folder / "osc", (parameters.MIDDLE, (0, 0), 1), settle,
                             -tank.PUSH_VOLTS)
        sampled = pool.submit(sample_path, corner, folder / "trim")
        found = [result for future in flips for result in future.result()]
        _, _, swing, common = next(result for result in found if result[0] == parameters.MIDDLE)
        divided = pool.submit(divider, corner, folder / "divider", common, swing)
        return {"frequencies": {code: frequency for code, frequency, _, _ in found}, "pushed": pushed.result()[0][1],
                "swing": swing, "common": common, "curve": curve.result(), "sample": sampled.result(),
                "divider": divided.result()}


def model_values(blocks):
    """The model's parameters, by name, from the block figures."""
    tank_figures = parameters.tank_parameters(blocks["frequencies"])
    curve, sample, delays = blocks["curve"], blocks["sample"], blocks["divider"]
    values = {
        "F_MID_GHZ": tank_figures["f_mid_ghz"],
        "COARSE_STEP_MHZ": tank_figures["coarse_step_mhz"],
        "FINE_PER_COARSE": tank_figures["fine_per_coarse"],
        **{f"COARSE_BIT{bit}_UNITS": units for bit, units in enumerate(tank_figures["coarse_units"])},
        **{f"FINE_BIT{bit}_UNITS": units for bit, units in enumerate(tank_figures["fine_units"])},
        "PUSHING_MHZ_PER_V": (blocks["frequencies"][parameters.MIDDLE] - blocks["pushed"]) / 1e6 / tank.PUSH_VOLTS,
        "CORR_OFFSET": curve["terms"][0],
        "CORR_SINE": curve["terms"][1],
        "CORR_COSINE": curve["terms"][2],
        "BUFFER_PS": curve["buffer"] * 1e12,
        "PULSE_DELAY_PS": (curve["delay"] - curve["width"] / 2) * 1e12,
        "PULSE_WIDTH_PS": curve["width"] * 1e12,
        "TRIM_PS": sample["fixed"] * 1e12,
        "TRIM_COARSE_PS": sample["coarse"] * 1e12,
        "TRIM_FINE_PS": sample["fine"] * 1e12,
        "DECIDE_PS": sample["decide"] * 1e12,
        "DIV2_PS": delays["div2_ps"],
        "CONVERTER_PS": delays["converter_ps"],
        "TSPC_PS": delays["tspc_ps"],
        "RETIME_PS": delays["retime_ps"],
        "OUTBUF_PS": delays["outbuf_ps"],
    }
    for name, value in values.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} came out as {value}")
    return values


def build(folder, values):
    """The logic bench built in its own folder with the values as -G overrides."""
    target = folder / "logic_bench"
    shutil.rmtree(target, ignore_errors=True)
    # One C++ file in place of Verilator's parallel pieces and their precompiled headers, which saves
    # about 5 CPU-seconds.
    flags = " ".join(["-MAKEFLAGS VM_PARALLEL_BUILDS=0", *(f"-G{name}={value:.10g}" for name, value in values.items())])
    log = folder / "logic_build.log"
    with log.open("w") as handle:
        done = subprocess.run(["make", "--no-print-directory", "logic-bench-build", f"LOGIC_BENCH_DIR={target}",
                               f"LOGIC_BENCH_FLAGS={flags}"], cwd=spice.ROOT, stdout=handle,
                              stderr=subprocess.STDOUT)
    binary = target / "Vtvn_logic_bench"
    if done.returncode != 0 or not binary.is_file():
        raise spice.SimulationError(f"the logic bench did not build, see {log}")
    return binary


def run_cases(binary, folder, first, last):
    """{name: Case} of one range of the logic bench's cases. The bench exits 1 when a case misses."""
    log = folder / f"cases_{first}_{last}.log"
    try:
        done = subprocess.run([str(binary), f"+first={first}", f"+last={last}"], capture_output=True, text=True,
                              timeout=CASE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError(f"the logic bench ran past {CASE_TIMEOUT} s on cases {first} to {last}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise spice.SimulationError(f"the logic bench stopped with status {done.returncode} (log {log})")
    found, counts = cases.read_log(done.stdout)
    if counts["cases"] != last - first + 1:
        raise cases.CaseError(f"the logic bench ran {counts['cases']} of cases {first} to {last} (log {log})")
    if (counts["failures"] != 0) != (done.returncode != 0):
        raise cases.CaseError(f"the logic bench exited {done.returncode} with {counts['failures']} failures (log {log})")
    return found, done.stdout


def cpu_seconds():
    """User and system CPU seconds of this process and of every process that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = spice.Corner()
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    settle = settle_time(corner)

    blocks = block_runs(corner, folder, settle)
    values = model_values(blocks)
    binary = build(folder, values)
    with concurrent.futures.ThreadPoolExecutor(len(CASE_RUNS)) as pool:
        results = list(pool.map(lambda span: run_cases(binary, folder, *span), CASE_RUNS))
    found = {}
    for part, text in results:
        found.update(part)
        print("\n".join(line for line in text.splitlines() if not line.startswith(("logic.", "- "))))

    coldstart, cold_notes = cases.worst_us(found, COLD, "cold start", whole=True)
    harmonic, harmonic_notes = cases.worst_us(found, HARMONIC, "harmonic flag")
    refloss, loss_notes = cases.worst_us(found, LOSS, "loss flag")
    for note in cold_notes + harmonic_notes + loss_notes:
        print(f"model bench: {note}", file=sys.stderr)

    low, high = injection.lock_ranges(blocks["curve"]["terms"], blocks["curve"]["free"] / inj.RATIO)
    figures = {
        "coldstart_us": coldstart,
        "harmonic_flag_us": harmonic,
        "refloss_flag_us": refloss,
        "f_mid_ghz": values["F_MID_GHZ"],
        "coarse_step_mhz": values["COARSE_STEP_MHZ"],
        "fine_per_coarse": values["FINE_PER_COARSE"],
        **{name.lower(): value for name, value in values.items() if name.endswith("_UNITS")},
        "pushing_mhz_per_10mv": values["PUSHING_MHZ_PER_V"] * 0.01,
        "corr_offset": values["CORR_OFFSET"],
        "corr_sine": values["CORR_SINE"],
        "corr_cosine": values["CORR_COSINE"],
        "lock_low_mhz": low / 1e6,
        "lock_high_mhz": high / 1e6,
        "tank_swing_v": blocks["swing"],
        "tank_cm_v": blocks["common"],
        **{name.lower(): value for name, value in values.items() if name.endswith("_PS")},
        "trim_misfit_ps": blocks["sample"]["misfit"] * 1e12,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, cases.CaseError, inj.LockError,
            concurrent.futures.BrokenExecutor) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
