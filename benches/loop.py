#!/usr/bin/env python3
"""Turvane closed loop with the tracking logic in d_cosim, in the two-run form.

A transistor fit run at the zero-error code comes first; where it shows no lock the bench stops there.
The settling run uses the transistor reference buffer, sample trim, detector and injection gates with an
oscillator and dividers fitted to transistor runs of the same corner; the transistor run then starts the
whole transistor deck at the settled codes and checks the count and the sign of the injection's correction.
"""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from turvane import injection, lock, measure, spice, tank, vcd  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
TARGET = RATIO * F_REF
START_OFFSET = 2
FINE_PER_COARSE = 39
COSIM = spice.ROOT / "build" / "cosim" / "tvn_logic_cosim.so"
FIT_MODEL = spice.ROOT / "benches" / "osc_fit.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# run lengths and numerics
STEP = 5e-12
SETTLE_STEP = 20e-12
FIT_DELAY = 10e-9
FIT_PULSES = 9
FIT_SPREAD = 0.02
SETTLE_STOP = float(os.environ.get("TURVANE_SETTLE_STOP", "1.3e-6"))
SETTLE_PRE = 120e-9
TRANSISTOR_CYCLES = 12
CHECK_CYCLES = 10
REF_DELAY = 20e-9
LOGIC_DELAY = 800e-12

WIDTHS = {"coarse": 5, "fine": 6, "trim": 8}
LOGIC_OUT = ["state2", "state1", "state0", "sync_req", "inj_en", *[f"trim{bit}" for bit in range(7, -1, -1)],
             *[f"fine{bit}" for bit in range(5, -1, -1)], *[f"coarse{bit}" for bit in range(4, -1, -1)]]
COARSE_PORTS = " ".join(f"a_coarse{bit}" for bit in range(4, -1, -1))
FINE_PORTS = " ".join(f"a_fine{bit}" for bit in range(5, -1, -1))
TRIM_PORTS = " ".join(f"a_{name}" for name in LOGIC_OUT if name.startswith("trim"))
ANALOG = ["tvn_bias", "tvn_refbuf", "tvn_samptrim", "tvn_inj", "tvn_core", "tvn_line", "tvn_bank_coarse",
          "tvn_bank_fine", "tvn_div2cml", "tvn_bbpd", "tvn_outbuf"]


def bits(name, value):
    return [(value >> bit) & 1 for bit in reversed(range(WIDTHS[name]))]


def reference(delay):
    """50 ohm source with 100 ps edges, rising at delay and every period after it.

    It starts high, so the pulse gate's flop (which has no reset) samples the logic's reset state on the
    first falling edge and no pulse comes before the logic enables injection."""
    return [f"Vref ref_src vss PULSE({{vdd}} 0 {delay - T_REF / 2:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
            "Rref ref_src ref_in 50"]


def header(title, corner, *more):
    return [title, corner.includes(*more), "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]


def control(name, stop, saves, columns, extra=(), step=STEP):
    return [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(saves)}", f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt {' '.join(columns)}",
            *extra, "quit", ".endc", ".end", ""]


def logic(coarse, fine, trim, phase_nodes):
    """The logic in d_cosim with its warm start codes, and kit buffers on every output that reaches a block."""
    warm = bits("trim", trim) + bits("fine", fine) + bits("coarse", coarse)
    nodes = [f"warm_{index}" for index in range(len(warm))]
    inputs = " ".join(f"d{index}" for index in range(26, -1, -1))
    return [
        "* logic: reset released after 2 ns, warm start codes",
        "Vrst rst_n vss PWL(0 0 2n 0 2.1n {vdd})",
        *(f"Vwarm{index} {node} vss {{vdd*{level}}}" for index, (node, level) in enumerate(zip(nodes, warm))),
        f"Aadc [{' '.join(nodes)} vdd {phase_nodes} early rst_n ref_buf clk_log] [{inputs}] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"Alogic [{inputs}] [{' '.join(LOGIC_OUT)}] logic",
        f'.model logic d_cosim simulation="{COSIM}" delay={LOGIC_DELAY:g}',
        f"Adac [{' '.join(LOGIC_OUT)}] [{' '.join('l_' + node for node in LOGIC_OUT)}] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        *(f"Xbuf_{node} l_{node} vss vss vdd vdd a_{node} sky130_fd_sc_hd__buf_2" for node in LOGIC_OUT if not node.startswith("state")),
        "",
    ]


def fixed_codes(coarse, fine, trim):
    return [f"Vcode_{name}{bit} a_{name}{bit} vss {{vdd*{level}}}"
            for name, value in (("coarse", coarse), ("fine", fine), ("trim", trim))
            for bit, level in zip(range(WIDTHS[name] - 1, -1, -1), bits(name, value))]


def fit_deck(corner, coarse, fine, delay, stop, name):
    """Transistor oscillator, injection, reference path and dividers, codes fixed, trim at its top, every pulse on."""
    return "\n".join(header(f"Turvane injection fit at {corner.name}", corner) + reference(delay) + fixed_codes(coarse, fine, 255) + [
        "Vinj_en inj_en vss {vdd}",
        "Xbias vdd vss vbn_core vbn_cml vbp tvn_bias",
        "Xrefbuf vdd vss ref_in inj_en inj_pulse ref_buf tvn_refbuf",
        f"Xsamptrim vdd vss ref_buf {TRIM_PORTS} samp_clk tvn_samptrim",
        "Xinj tank_p tank_n inj_pulse vss tvn_inj",
        "Xcore tank_p tank_n vdd vss vbn_core tvn_core",
        "Xline tank_p tank_n t2_p t2_n tvn_line",
        f"Xcoarse tank_p tank_n {COARSE_PORTS} vdd vss tvn_bank_coarse",
        f"Xfine t2_p t2_n {FINE_PORTS} vdd vss tvn_bank_fine",
        "Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml",
        "Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd",
        "Xoutbuf tank_p tank_n clk_out vdd vss tvn_outbuf",
        "Cconverter clk_out vss 30f",
        "* first tspc stage and retimer on div2",
        "Cwire_div2 div2 vss 8f",
        ".ic v(tank_p)={vdd/2+0.05} v(tank_n)={vdd/2-0.05}",
    ] + control(name, stop, ["ref_src", "inj_pulse", "tank_p", "tank_n", "div2_p", "div2_n", "samp_clk"],
                ["v(ref_src)", "v(inj_pulse)", "v(tank_p)-v(tank_n)", "v(div2_p)", "v(div2_n)", "v(samp_clk)"]))


def settle_deck(corner, coarse, fine, trim, fit, theta_start, theta_lock, stop, name):
    """Fitted oscillator and dividers around the transistor reference path, detector and logic."""
    parameters = " ".join(f"{key}={value:.9g}" for key, value in (
        ("f_target", TARGET), ("f_zero", fit["f_zero"]), ("coarse_zero", fit["coarse_zero"]), ("fine_zero", fit["fine_zero"]),
        ("fine_slope", fit["fine_slope"]), ("coarse_slope", fit["coarse_slope"]), ("alpha", fit["alpha"]),
        ("width", fit["width"]), ("theta_lock", theta_lock), ("div2_delay", fit["div2_delay"]),
        ("div2_cm", fit["div2_cm"]), ("div2_amp", fit["div2_amp"])))
    return "\n".join(header(f"Turvane settling run at {corner.name}", corner, "benches/osc_fit.spice") + [
        f'.include "{KIT_CELLS}"', *reference(REF_DELAY),
        "Xrefbuf vdd vss ref_in a_inj_en inj_pulse ref_buf tvn_refbuf",
        f"Xsamptrim vdd vss ref_buf {TRIM_PORTS} samp_clk tvn_samptrim",
        "Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd",
        "* injection gates as the pulse's load, drains at the tank's common mode",
        "Vtank tank vss {vdd/2}",
        "Xinj tank tank inj_pulse vss tvn_inj",
        f"Xosc inj_pulse {COARSE_PORTS} {FINE_PORTS} div2_p div2_n div2 clk_log theta vdd vss",
        f"+ tvn_osc_fit {parameters}",
        "Cwire_div2 div2 vss 8f",
        "Cwire_clk_log clk_log vss 10f",
        *logic(coarse, fine, trim, "vss vss vss"),
        f".ic v(theta)={theta_start:.9g}",
    ] + control(name, stop, ["ref_src", "inj_pulse", "theta"], ["v(ref_src)", "v(inj_pulse)", "v(theta)"],
                [f"eprvcd {' '.join(LOGIC_OUT)} > {name}.vcd"], SETTLE_STEP))


def transistor_deck(corner, coarse, fine, trim, delay, stop, name):
    """The whole transistor deck with the logic."""
    return "\n".join(header(f"Turvane closed loop on transistors at {corner.name}", corner, "cells/tvn_ilcm.spice") + [
        f'.include "{KIT_CELLS}"', *reference(delay),
        "Xtop vdd vss ref_in clk_out clk_log ref_buf early phase2 phase1 phase0",
        f"+ {COARSE_PORTS} {FINE_PORTS} {TRIM_PORTS} a_inj_en a_sync_req tvn_ilcm",
        "Cconverter clk_out vss 30f",
        *logic(coarse, fine, trim, "phase2 phase1 phase0"),
        ".ic v(xtop.tank_p)={vdd/2+0.05} v(xtop.tank_n)={vdd/2-0.05}",
    ] + control(name, stop, ["ref_src", "clk_out", "xtop.tank_p", "xtop.tank_n", "xtop.inj_pulse"],
                ["v(ref_src)", "v(clk_out)", "v(xtop.tank_p)-v(xtop.tank_n)", "v(xtop.inj_pulse)"],
                [f"eprvcd {' '.join(LOGIC_OUT)} > {name}.vcd"]))


def zero_code(corner, folder):
    """The (coarse, fine) code nearest 32 times the reference, with the local fine and coarse slopes."""
    search = folder / "search"
    coarse_codes = [0, 8, 16, 24, 31]
    sweep = dict(zip(coarse_codes, tank.frequencies(corner, search, [(code, 32) for code in coarse_codes])))
    order = sorted(sweep)
    estimate = int(round(np.interp(-TARGET, [-sweep[code] for code in order], order)))
    estimate = min(max(estimate, 1), 30)
    codes = [(estimate - 1, 32), (estimate, 32), (estimate + 1, 32), (estimate, 0), (estimate, 63)]
    found = dict(zip(codes, tank.frequencies(corner, search, codes)))
    coarse = min((estimate - 1, estimate, estimate + 1), key=lambda code: abs(found[(code, 32)] - TARGET))
    if coarse != estimate:
        codes = [(coarse, 0), (coarse, 63)]
        found.update(zip(codes, tank.frequencies(corner, search, codes)))
    fines = [0, 32, 63]
    curve = [found[(coarse, code)] for code in fines]
    if not curve[2] <= TARGET <= curve[0]:
        raise spice.SimulationError(f"coarse {coarse} does not span {TARGET / 1e9:.3f} GHz: {curve[0] / 1e9:.4f} to {curve[2] / 1e9:.4f} GHz")
    guess = int(round(np.interp(-TARGET, [-value for value in curve], fines)))
    near = [code for code in range(guess - 2, guess + 3) if 0 <= code <= 63]
    found.update(zip([(coarse, code) for code in near], tank.frequencies(corner, search, [(coarse, code) for code in near])))
    fine = min(near, key=lambda code: abs(found[(coarse, code)] - TARGET))
    slope = np.polyfit(near, [found[(coarse, code)] for code in near], 1)[0]
    coarse_slope = found[(coarse + 1, 32)] - found[(coarse, 32)] if (coarse + 1, 32) in found else found[(coarse, 32)] - found[(coarse - 1, 32)]
    return coarse, fine, found[(coarse, fine)], float(slope), float(coarse_slope)


def enabled_from(folder, name):
    """Time at which the logic first raises inj_en, from the run's change dump."""
    times, values = vcd.bus(vcd.read((folder / f"{name}.vcd").read_text()), ["inj_en"])
    rises = [time for time, value in zip(times, values) if value == 1]
    if not rises:
        raise spice.SimulationError(f"the logic never enabled injection in run {name}")
    return rises[0]


def lock_delay(table, vdd, wanted, frequency, after=0.0):
    """Reference delay that puts the first pulse after a time at tank phase wanted (cycles modulo a half), and its centre.

    The pulse gate's flop has no reset, so a pulse can come on the first reference edge before the logic enables it."""
    centres, _ = injection.pulses(table["time"], table[column(table, "inj_pulse")], vdd)
    centres = centres[centres > after]
    if centres.size == 0:
        raise spice.SimulationError("no enabled pulse in the run")
    zero = measure.crossings(table["time"], table[column(table, "tank_p")], 0.0, "both")
    before = zero[zero < centres[0] - 20e-12]
    if before.size < 8:
        raise spice.SimulationError("too few tank crossings before the first pulse")
    half = float(np.mean(np.diff(before[-8:])))
    phase = 0.5 * ((centres[0] - before[-1]) % half) / half
    return (wanted - phase) % 0.5 / frequency, centres[0]


def column(table, part):
    found = [key for key in table if part in key]
    if not found:
        raise spice.SimulationError(f"no column {part} in the written table")
    return found[0]


def margin_of(table, centres, vdd):
    """Smallest time from the sample edge to the pulse centre of the same reference edge (negative when the pulse leads)."""
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(ref_src)"], vdd / 2, "rise")
    samples = measure.crossings(t, table["v(samp_clk)"], vdd / 2, "rise")
    own_edges = np.array([ref_edges[ref_edges < centre][-1] for centre in centres])
    margin = centres - measure.nearest_after(samples, own_edges)
    if np.any(np.isnan(margin)):
        raise measure.MeasureError("a reference edge has no sample edge after it")
    return float(np.min(margin))


def fit(corner, folder, coarse, fine, f_zero):
    """Pull, lock phase, pulse width and divider figures from transistor runs at the zero code."""
    spice.run(fit_deck(corner, coarse, fine, FIT_DELAY, FIT_DELAY + T_REF + 2e-9, "fit_pre"), folder, "fit_pre")
    pre = spice.read_table(folder / "fit_pre.txt")
    shift, _ = lock_delay(pre, corner.vdd, 0.125, f_zero)
    stop = FIT_DELAY + shift + FIT_PULSES * T_REF + 1e-9
    spice.run(fit_deck(corner, coarse, fine, FIT_DELAY + shift, stop, "fit"), folder, "fit")
    table = spice.read_table(folder / "fit.txt")
    t = table["time"]
    centres, widths = injection.pulses(t, table[column(table, "inj_pulse")], corner.vdd)
    zero = measure.crossings(t, table[column(table, "tank_p")], 0.0, "both")
    phases = injection.tank_phase(centres, zero)
    settled = float(np.angle(np.mean(np.exp(4j * np.pi * phases[-3:]))) / (4 * np.pi)) % 0.5
    # locked when the last four pulses find the tank at one phase, within 0.02 cycles
    spread = float(np.max(np.abs(injection.wrap(phases[-4:] - settled))))
    if spread > FIT_SPREAD:
        return {"locked": False, "spread": spread, "phases": phases, "sample_margin": margin_of(table, centres, corner.vdd),
                "width": float(np.median(widths))}
    alpha = injection.pull_strength(phases - settled)
    rising = measure.crossings(t, table[column(table, "tank_p")], 0.0, "rise")
    div2 = measure.crossings(t, table["v(div2_p)"] - table["v(div2_n)"], 0.0, "both")
    late = rising[rising > centres[-3]]
    delay = float(np.median([(div2[div2 > edge][0] - edge) % (1 / f_zero) for edge in late[:8]]))
    window = t > centres[-3]
    swing = table["v(div2_p)"][window] - table["v(div2_n)"][window]
    ref_edges = measure.crossings(t, table["v(ref_src)"], corner.vdd / 2, "rise")
    return {
        "locked": True, "spread": spread, "sample_margin": margin_of(table, centres, corner.vdd),
        "f_zero": f_zero, "alpha": alpha, "lock_phase": settled, "width": float(np.median(widths)),
        "pulse_delay": float(np.median([centre - ref_edges[ref_edges < centre][-1] for centre in centres])),
        "div2_delay": delay, "div2_cm": float(np.mean(table["v(div2_p)"][window] + table["v(div2_n)"][window]) / 2),
        "div2_amp": float((np.max(swing) - np.min(swing)) / 4),
    }


def settle(corner, folder, fit_figures, coarse, fine, trim):
    """Fitted-oscillator run from a 90 degree phase error; lock figures from the fitted phase."""
    spice.run(settle_deck(corner, coarse, fine, trim, fit_figures, 0.0, 0.0, SETTLE_PRE, "settle_pre"), folder, "settle_pre")
    pre = spice.read_table(folder / "settle_pre.txt")
    enabled = enabled_from(folder, "settle_pre")
    centres, _ = injection.pulses(pre["time"], pre[column(pre, "inj_pulse")], corner.vdd)
    centres = centres[centres > enabled]
    theta_lock = float(injection.wrap(fit_figures["lock_phase"] - TARGET * centres[0]))

    # A pulse before the logic enables injection pulls the phase too, so the start is found in two passes.
    theta_start = 0.0
    for attempt in range(2):
        spice.run(settle_deck(corner, coarse, fine, trim, fit_figures, theta_start, theta_lock, centres[0], "settle_pre"),
                  folder, "settle_pre")
        pre = spice.read_table(folder / "settle_pre.txt")
        theta_first = float(np.interp(centres[0] - 60e-12, pre["time"], pre[column(pre, "theta")]))
        theta_start += float(injection.wrap(theta_lock + 0.25 - theta_first))
    spice.run(settle_deck(corner, coarse, fine, trim, fit_figures, theta_start, theta_lock, SETTLE_STOP, "settle"), folder, "settle")
    table = spice.read_table(folder / "settle.txt")
    t = table["time"]
    theta = table[column(table, "theta")]
    start_error = float(injection.wrap(np.interp(centres[0] - 60e-12, t, theta) - theta_lock))
    out_edges = injection.edges_from_phase(t, theta, TARGET)
    ref_edges = measure.crossings(t, table["v(ref_src)"], corner.vdd / 2, "rise")
    changes = vcd.read((folder / "settle.vcd").read_text())
    fine_times, fine_values = vcd.bus(changes, [f"fine{bit}" for bit in range(5, -1, -1)], at_least=3e-9)
    _, coarse_values = vcd.bus(changes, [f"coarse{bit}" for bit in range(4, -1, -1)], at_least=3e-9)
    _, trim_values = vcd.bus(changes, [f"trim{bit}" for bit in range(7, -1, -1)], at_least=3e-9)
    ref_edges = ref_edges[ref_edges > centres[0]]
    last, settled = lock.settling(ref_edges, out_edges, fine_times)
    return {"last": last, "settled": settled, "first_pulse": centres[0], "enabled": enabled, "start_error": start_error,
            "coarse": coarse_values[-1], "fine": fine_values[-1], "trim": trim_values[-1], "end": t[-1]}


def transistor(corner, folder, coarse, fine, trim, fit_figures, enabled):
    """The whole transistor deck at the given codes and trim, run to twelve reference cycles after injection starts.

    A second run to place the first pulse at the lock phase would double the cost, so the first pulse lands where
    the start leaves it; the checked cycles are the last ten, after the pull-in."""
    stop = enabled + (TRANSISTOR_CYCLES + 1) * T_REF + 1e-9
    spice.run(transistor_deck(corner, coarse, fine, trim, REF_DELAY, stop, "transistor"), folder, "transistor")
    table = spice.read_table(folder / "transistor.txt")
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(ref_src)"], corner.vdd / 2, "rise")
    out_edges = measure.crossings(t, table["v(clk_out)"], corner.vdd / 2, "rise")
    check = ref_edges[-(CHECK_CYCLES + 1):]
    counts = [int(np.count_nonzero((out_edges >= start) & (out_edges < stop))) for start, stop in zip(check[:-1], check[1:])]
    phase = lock.phases(check, out_edges)
    centres, _ = injection.pulses(t, table[column(table, "inj_pulse")], corner.vdd)
    skipped = [edge for edge in check[:-2] if not np.any((centres > edge) & (centres < edge + T_REF / 2))]
    first = centres[centres > enabled_from(folder, "transistor")][0]
    zero = measure.crossings(t, table[column(table, "tank_p")], 0.0, "both")
    start_error = float(injection.wrap(injection.tank_phase([first], zero)[0] - fit_figures["lock_phase"]))
    return {"counts": counts, "phase": phase, "check": check, "skipped": skipped, "start_error": start_error,
            "first": first, "end": t[-1]}


def correction_sign(check, phase, skipped, expected):
    """1 when each skipped pulse lets the phase drift the expected way and the next pulse moves it back."""
    if not skipped:
        raise measure.MeasureError("no pulse was skipped in the checked cycles")
    right = True
    for edge in skipped:
        index = int(np.argmin(np.abs(check - edge)))
        if index + 2 >= len(phase):
            raise measure.MeasureError("a skipped pulse lies too near the end of the checked cycles")
        drift = phase[index + 1] - phase[index]
        correction = phase[index + 2] - phase[index + 1]
        right = right and drift * expected > 0 and drift * correction < 0
    return int(right)


def main():
    started = time.time()
    corner = spice.Corner()
    folder = corner.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM.is_file():
        raise spice.SimulationError(f"{COSIM} is missing: run 'make build' first")

    coarse, fine_zero, f_zero, fine_slope, coarse_slope = zero_code(corner, folder)
    print(f"coarse_zero = {coarse}")
    print(f"fine_zero = {fine_zero}")
    print(f"f_zero_ghz = {f_zero / 1e9:.6f}")
    print(f"fine_slope_mhz = {fine_slope / 1e6:.4f}")

    fit_figures = fit(corner, folder, coarse, fine_zero, f_zero)
    fit_figures.update(coarse_zero=coarse, fine_zero=fine_zero, fine_slope=fine_slope, coarse_slope=coarse_slope)
    print(f"sample_margin_ps = {fit_figures['sample_margin'] * 1e12:.1f}")
    print(f"pulse_width_ps = {fit_figures['width'] * 1e12:.2f}")
    print(f"fit_phase_spread_deg = {fit_figures['spread'] * 360:.1f}")
    print(f"fit_locked = {int(fit_figures['locked'])}")
    if not fit_figures["locked"]:
        # The transistor injection does not hold the zero-error code, so there is no lock to fit or to settle into.
        steps = np.diff(np.unwrap(fit_figures["phases"] * 4 * np.pi)) / (4 * np.pi)
        print(f"fit_phase_step_deg = {float(np.median(steps)) * 360:.1f}")
        print("locked = 0")
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
        return
    print(f"pull_alpha = {fit_figures['alpha']:.4f}")
    print(f"lock_phase_deg = {fit_figures['lock_phase'] * 360:.2f}")

    fine_start = fine_zero + START_OFFSET if fine_zero + START_OFFSET <= 63 else fine_zero - START_OFFSET
    trim_start = int(os.environ.get("TURVANE_LOOP_TRIM", "96"))
    settling = settle(corner, folder, fit_figures, coarse, fine_start, trim_start)
    last = settling["last"]
    settle_ok = settling["settled"] is not None
    print(f"fine_start = {fine_start}")
    print(f"start_error_deg = {settling['start_error'] * 360:.1f}")
    print(f"settle_locked = {int(settle_ok)}")
    print(f"settle_ns = {((settling['settled'] if settle_ok else settling['end']) - settling['first_pulse']) * 1e9:.1f}")
    print(f"period_error_ppm = {last.period_ppm:.3f}")
    print(f"phase_pp_ps = {last.phase_pp_ps:.3f}")
    print(f"fine_changes = {last.fine_changes}")
    print(f"coarse_final = {settling['coarse']}")
    print(f"fine_final = {settling['fine']}")
    print(f"trim_final = {settling['trim']}")
    from_zero = settling['fine'] - fine_zero + FINE_PER_COARSE * (settling['coarse'] - coarse)
    print(f"fine_from_zero = {from_zero}")

    # two fine codes slower than the settled code, so the free cycle drifts the phase later by a few ps
    offset = START_OFFSET if settling["fine"] + START_OFFSET <= 63 else -START_OFFSET
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = transistor(corner, folder, settling["coarse"], settling["fine"] + offset, settling["trim"], fit_figures,
                     settling["enabled"])
    transistor_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    count_ok = all(count == RATIO for count in run["counts"])
    sign = correction_sign(run["check"], run["phase"], run["skipped"], 1 if offset > 0 else -1)
    print(f"transistor_start_error_deg = {run['start_error'] * 360:.1f}")
    print(f"transistor_cycles = {(run['end'] - run['first']) / T_REF:.1f}")
    print(f"transistor_count_min = {min(run['counts'])}")
    print(f"transistor_count_max = {max(run['counts'])}")
    print(f"transistor_correction_sign = {sign}")
    print(f"transistor_phase_pp_ps = {(run['phase'].max() - run['phase'].min()) * 1e12:.3f}")
    print(f"locked = {int(settle_ok and abs(from_zero) <= 1 and count_ok and sign == 1)}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, vcd.VcdError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
