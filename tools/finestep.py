#!/usr/bin/env python3
"""Fine-step code sequence in LOCKED at one corner: the model bench's block figures, the detector's input
noise from .noise, and the logic bench on the model for a long run at constant conditions and under a
drifting sample path. Writes doc/finestep_<corner>.txt."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turvane import finestep, jitter, measure, parameters, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from model import build  # noqa: E402  the model bench's own build of the logic bench

NOISE_DECK = ROOT / "benches" / "bbpd_noise.spice"

# the model bench's printed figures, by the logic bench parameter that takes each
SCALES = {"PUSHING_MHZ_PER_V": ("pushing_mhz_per_10mv", 100.0)}
NAMES = ("F_MID_GHZ", "COARSE_STEP_MHZ", "FINE_PER_COARSE",
         *(f"COARSE_BIT{bit}_UNITS" for bit in range(5)), *(f"FINE_BIT{bit}_UNITS" for bit in range(6)),
         "PUSHING_MHZ_PER_V", "CORR_OFFSET", "CORR_SINE", "CORR_COSINE", "BUFFER_PS", "PULSE_DELAY_PS",
         "PULSE_WIDTH_PS", "TRIM_PS", "TRIM_COARSE_PS", "TRIM_FINE_PS", "DECIDE_PS", "DIV2_PS", "CONVERTER_PS",
         "TSPC_PS", "RETIME_PS", "OUTBUF_PS")

# We take the pair's integration as 10 ps, about what its current needs to pull the drains a threshold
# below vdd. A longer one would average more of the noise away, so this errs high.
INTEGRATION = 10e-12
# the divider deck's tank is driven from the start, so its first crossings are skipped
DIVIDER_SETTLE = 8e-9

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def model_figures(log):
    """{logic bench parameter: value} from the model bench's printed figures."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    values = {}
    for name in NAMES:
        figure, scale = SCALES.get(name, (name.lower(), 1.0))
        if figure not in found or not np.isfinite(found[figure]):
            raise measure.MeasureError(f"{log} gives no {figure}")
        values[name] = found[figure] * scale
    return values


def detector_noise(corner, folder, divider_waves, integration=INTEGRATION):
    """The detector's input noise as an rms voltage and as an rms shift of its sampling moment (s)."""
    table = spice.read_columns(divider_waves, ("v(div2_p)-v(div2_n)", "v(vdd)"))
    time_points, difference = table["time"], table["v(div2_p)-v(div2_n)"]
    keep = time_points > DIVIDER_SETTLE
    swing = float(np.max(difference[keep]) - np.min(difference[keep])) / 2
    slope = finestep.crossing_slope(time_points[keep], difference[keep])
    done = spice.run_deck(NOISE_DECK, corner, {"input_cm": corner.vdd - swing / 2}, folder)
    noise = spice.read_table(done / "noise.txt")
    if "inoise_spectrum" not in noise:
        raise spice.SimulationError(f"{done / 'noise.txt'} holds no input noise")
    volts = finestep.integrated_noise(noise["frequency"], noise["inoise_spectrum"], integration)
    return volts, volts / slope, slope


def model_term(values, record, f_ref=125e6, ratio=32):
    """{case: band rms (s)}, the larger, and the phase per code (s) at the zero-error code, from the model's own
    tank and correction figures. The noise bench gives the same term from its own block runs."""
    tank = {"f_mid_ghz": values["F_MID_GHZ"], "coarse_step_mhz": values["COARSE_STEP_MHZ"],
            "fine_per_coarse": values["FINE_PER_COARSE"],
            "coarse_units": [values[f"COARSE_BIT{bit}_UNITS"] for bit in range(5)],
            "fine_units": [values[f"FINE_BIT{bit}_UNITS"] for bit in range(6)]}
    pull = jitter.pull_at_lock((values["CORR_OFFSET"], values["CORR_SINE"], values["CORR_COSINE"]))
    table = np.array([[parameters.model_frequency(tank, coarse, fine) for fine in range(64)] for coarse in range(32)])
    coarse, fine = np.unravel_index(int(np.argmin(np.abs(table - ratio * f_ref))), table.shape)
    f_zero = float(table[coarse, fine])
    step = abs(f_zero - float(table[coarse, fine + 1 if fine < 63 else fine - 1]))
    terms, worst = finestep.fine_step_term(record, lambda c, f: parameters.model_frequency(tank, c, f),
                                           1 / (f_ref * pull * f_zero))
    return terms, worst, step / (f_ref * pull * f_zero)


def print_estimate(values, path):
    terms, worst, per_code = model_term(values, finestep.read_record(path))
    print(f"model_phase_per_code_ps = {per_code * 1e12:.6g}")
    for name, value in terms.items():
        print(f"model_fine_step_{name}_fs = {value * 1e15:.6g}")
    print(f"model_fine_step_fs = {worst * 1e15:.6g}")


def run_case(binary, folder, name, span_us, drift_rate, drift_span):
    """The bench's output and CPU seconds for one case."""
    log = folder / f"{name}.log"
    command = [str(binary), f"+finestep_us={span_us:g}", f"+drift_ps_per_us={drift_rate:g}",
               f"+drift_span_ps={drift_span:g}"]
    # The cases run side by side, so each one's CPU time is read from its own process.
    with log.open("w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise spice.SimulationError(f"the logic bench stopped with status {process.returncode} (log {log})")
    return log.read_text(), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--span-us", type=float, default=20000.0)
    parser.add_argument("--drift-ps-per-us", type=float, default=0.01)
    parser.add_argument("--drift-span-ps", type=float, default=50.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--model-run", type=Path, help="a model bench run folder of this corner to reuse")
    parser.add_argument("--estimate-only", action="store_true",
                        help="read the record already at --out and print the model's estimate of the term")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wall = time.monotonic()
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()

    # block figures, as the model bench takes them
    model_run = arguments.model_run
    if model_run is None:
        model_run = folder / "model"
        log = folder / "model.log"
        with log.open("w") as handle:
            subprocess.run(["signoff", "sim", "signoff/turvane.toml", "model", "--corner", arguments.corner,
                            "--out", str(model_run)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    bench = model_run.resolve() / "spec" / "model" / arguments.corner
    values = model_figures(bench / "command.log")
    if arguments.estimate_only:
        print_estimate(values, arguments.out)
        return 0

    # detector noise
    corner = spice.Corner({"SIGNOFF_HEADER": str(bench / "header.spice"), "SIGNOFF_NETLIST": str(bench / "cells.spice"),
                           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": arguments.corner})
    corner.vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (bench / "header.spice").read_text()).group(1))
    volts, seconds, slope = detector_noise(corner, folder / "detector", bench / "model" / "divider" / "waves.txt")
    print(f"detector_noise_mv = {volts * 1e3:.6g}")
    print(f"div2_slope_mv_per_ps = {slope * 1e-9:.6g}")
    print(f"detector_noise_ps = {seconds * 1e12:.6g}")

    # the two long runs side by side
    values["DETECTOR_NOISE_PS"] = seconds * 1e12
    binary = build(folder, {**values, "DETECTOR_SEED": arguments.seed})
    cases = {"constant": (0.0, 0.0), "drift": (arguments.drift_ps_per_us, arguments.drift_span_ps)}
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(run_case, binary, folder, name, arguments.span_us, *drift)
                   for name, drift in cases.items()}
        outputs = {name: future.result() for name, future in futures.items()}
    sequences = {name: finestep.parse_bench(text, arguments.span_us) for name, (text, _) in outputs.items()}

    header = [
        f"Fine-step code sequences in LOCKED at {arguments.corner}, generated by tools/finestep.py (make finestep); "
        "do not edit",
        f"revision {revision}{' with uncommitted changes' if dirty else ''}, seed {arguments.seed}",
        f"model: the logic bench (real logic) on the block models with the model bench's figures at this corner",
        f"detector input noise {volts * 1e3:.4g} mV rms over a {INTEGRATION * 1e12:g} ps integration, "
        f"{seconds * 1e12:.4g} ps rms at a div2 slope of {slope * 1e-9:.4g} mV/ps",
        f"length {arguments.span_us:g} us a case; drift case: sample path triangle of "
        f"+-{arguments.drift_span_ps:g} ps at {arguments.drift_ps_per_us:g} ps/us",
        *(f"cpu_seconds {name} {cpu:.0f}" for name, (_, cpu) in outputs.items()),
        "parameters " + " ".join(f"{name}={value:.6g}" for name, value in values.items()),
    ]
    arguments.out.write_text(finestep.format_record(header, sequences, arguments.span_us))
    for name, sequence in sequences.items():
        print(f"{name}_changes = {len(sequence['changes'])}")
        print(f"{name}_cpu_s = {outputs[name][1]:.6g}")
    print_estimate(values, arguments.out)
    print(f"wall_s = {time.monotonic() - wall:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, finestep.RecordError, jitter.BudgetError) as error:
        print(f"finestep run failed: {error}", file=sys.stderr)
        sys.exit(1)
