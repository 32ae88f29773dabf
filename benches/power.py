#!/usr/bin/env python3
"""Turvane power in lock: the whole analog deck at the zero-error code on transistors, and the logic's gate
netlist from the kit's Liberty with the activity of a recorded LOCKED trace."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from turvane import injection, logic_power, logic_trace, measure, power, spice  # noqa: E402

RATIO = 32
ANALOG_DECK = spice.ROOT / "benches" / "power.spice"
# The tank runs free while the bias and tail settle, and the pulses pull it in from whatever phase it has
# when they start. Lock is judged on the measured cycles alone, as the fit run judges it.
REF_DELAY = 21e-9
PULL_CYCLES = 10
MEASURE_CYCLES = 6
HELD_SPREAD = loop.FIT_SPREAD
# The sample trim sits wherever the detector dithers in LOCKED. Its code moves the whole deck's current by
# less than 0.05 mA (0.366 to 0.414 mA in the reference group from trim 0 to 255 at tt), so it is held at
# the settling run's starting trim.
TRIM = 96

LOGIC_NETLIST = spice.ROOT / "build" / "flow_synth" / "tvn_logic.v"
LOGIC_SCRIPT = spice.ROOT / "benches" / "power_logic.tcl"
LOGIC_TRACE = spice.ROOT / "build" / "power_trace" / "logic_trace.vcd"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LOGIC_PERIOD = 16e-9


def analog(corner, folder, coarse, fine):
    """Mean supply current (A) of each analog block group over the last MEASURE_CYCLES reference cycles, held locked."""
    period = loop.T_REF
    stop = REF_DELAY + (PULL_CYCLES + MEASURE_CYCLES + 0.25) * period
    values = {"coarse": coarse, "fine": fine, "trim": TRIM, "f_ref": loop.F_REF, "ref_delay": REF_DELAY,
              "stop": stop, "step": loop.STEP}
    run = spice.run_deck(ANALOG_DECK, corner, values, folder / "analog", timeout=1800)
    table = spice.read_table(run / "waves.txt")
    t = table["time"]

    ref_edges = measure.crossings(t, table["v(ref_src)"], corner.vdd / 2, "rise")
    edges = ref_edges[-(MEASURE_CYCLES + 1):]
    if ref_edges.size < PULL_CYCLES + MEASURE_CYCLES or edges[0] < REF_DELAY + (PULL_CYCLES - 0.5) * period:
        raise measure.MeasureError(f"the analog run holds {ref_edges.size} reference edges, too few to pull in and measure")

    # lock: 32 output cycles a reference cycle and one tank phase at every pulse
    out_edges = measure.crossings(t, table["v(clk_out)"], corner.vdd / 2, "rise")
    counts = [int(np.count_nonzero((out_edges >= begin) & (out_edges < end))) for begin, end in zip(edges[:-1], edges[1:])]
    centres, _ = injection.pulses(t, table["v(xtop.inj_pulse)"], corner.vdd)
    zero = measure.crossings(t, table["v(xtop.tank_p)-v(xtop.tank_n)"], 0.0, "both")
    held = centres[(centres > edges[0]) & (centres < edges[-1])]
    if held.size < MEASURE_CYCLES - 1:
        raise measure.MeasureError(f"only {held.size} injection pulses in the measured cycles")
    spread = loop.phase_hold(injection.tank_phase(held, zero))
    currents = power.block_currents(table, edges)
    return currents, {"counts": counts, "spread": spread, "edges": edges}


def logic(corner, folder):
    """Power (W) of the logic's cells and of the pins on its inputs, from the kit's tt Liberty in OpenSTA, with the
    registers and inputs toggling as in the recorded trace."""
    if not LOGIC_NETLIST.is_file():
        raise spice.SimulationError(f"{LOGIC_NETLIST} is missing: run 'make logic-netlist' first")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise spice.SimulationError(f"no Liberty {liberty}")
    if not LOGIC_TRACE.is_file():
        raise spice.SimulationError(f"{LOGIC_TRACE} is missing: run 'make power-trace' first")
    text = LOGIC_TRACE.read_text()
    signals = logic_trace.read(text, "tvn_logic")
    length = logic_trace.duration(text)
    registers = logic_power.flops(LOGIC_NETLIST.read_text())

    folder = folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    activity = folder / "activity.tcl"
    activity.write_text(logic_power.annotations(signals, registers, length, LOGIC_PERIOD))
    environment = dict(os.environ, TURVANE_LIBERTY=str(liberty), TURVANE_NETLIST=str(LOGIC_NETLIST),
                       TURVANE_ACTIVITY=str(activity))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(LOGIC_SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    report = done.stdout + done.stderr
    (folder / "sta.log").write_text(report)
    if done.returncode != 0 or "Error" in report:
        raise spice.SimulationError(f"OpenSTA failed on the logic (log {folder / 'sta.log'})")
    figures, capacitance = logic_power.read_report(done.stdout)
    inputs = logic_power.port_switching(capacitance, logic_power.input_toggles(signals, length), corner.vdd)
    return figures, inputs, len(registers)


def main():
    started = time.time()
    corner = spice.Corner()
    if corner.name != "tt":
        raise spice.SimulationError(f"the power rows are judged at tt, not at {corner.name}")
    folder = corner.folder / "power"
    folder.mkdir(parents=True, exist_ok=True)

    # zero-error code, as the loop bench finds it
    zero = loop.zero_code(corner, folder / "search")
    coarse, fine = zero["coarse_zero"], zero["fine_zero"]
    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    searched = time.time()

    # analog deck in lock
    currents, lock = analog(corner, folder, coarse, fine)
    locked = all(count == RATIO for count in lock["counts"]) and lock["spread"] <= HELD_SPREAD
    print(f"count_min = {min(lock['counts'])}")
    print(f"count_max = {max(lock['counts'])}")
    print(f"phase_hold_deg = {lock['spread'] * 360:.2f}")
    print(f"locked = {int(locked)}")
    for block, current in currents.items():
        print(f"{block}_ma = {current * 1e3:.4f}")
    analog_ma = sum(currents.values()) * 1e3
    print(f"analog_ma = {analog_ma:.4f}")
    if not locked:
        raise measure.MeasureError(f"the analog deck did not hold lock (counts {lock['counts']}, phase held within "
                                   f"{lock['spread'] * 360:.2f} degrees), so its currents are not the locked IP's")
    analog_done = time.time()
    print(f"analog_mw = {power.total_mw(corner.vdd, currents):.4f}")

    # logic, from Liberty
    figures, inputs, flops = logic(corner, folder)
    print(f"logic_flops = {flops}")
    print(f"logic_ma = {figures['total'] / corner.vdd * 1e3:.4f}")
    print(f"logic_inputs_ma = {inputs / corner.vdd * 1e3:.4f}")
    print(f"logic_leakage_ua = {figures['leakage'] / corner.vdd * 1e6:.4f}")
    currents.update(logic=figures["total"] / corner.vdd, logic_inputs=inputs / corner.vdd)
    print(f"estimate_mw = {power.total_mw(corner.vdd, currents):.4f}")
    print(f"wall times: search {searched - started:.0f} s, analog {analog_done - searched:.0f} s, logic "
          f"{time.time() - analog_done:.0f} s", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, logic_trace.TraceError, logic_power.PowerError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
