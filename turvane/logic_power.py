"""The logic's power from the kit's Liberty: register and input activity from a recorded trace, and OpenSTA's report."""

import re

FLOP = re.compile(r"^\s*(sky130_fd_sc_hd__df\w+|sky130_fd_sc_hd__edf\w+|sky130_fd_sc_hd__sdf\w+)\s+(\\\S+|\S+)\s*\(",
                  re.M)
INPUTS = ["early", "phase", "rst_n", "spi_sclk", "spi_csn", "spi_mosi"]
CLOCKS = ["clk_log", "ref_clk"]


class PowerError(ValueError):
    """A netlist, trace or report that can't give the logic's power."""


def flops(netlist):
    """[(instance, signal, bit)] of every flip-flop of a flat gate netlist, the register read from the instance's
    name as synthesis gives it (u_control.state[2]$_DFF_PN0_ holds bit 2 of u_control.state)."""
    found = []
    for cell, name in FLOP.findall(netlist):
        name = name[1:] if name.startswith("\\") else name
        match = re.fullmatch(r"(.+?)(?:\[(\d+)\])?(?:\$\S*)?", name)
        if not match:
            raise PowerError(f"flip-flop {name} ({cell}) names no register")
        found.append((name, match[1], int(match[2] or 0)))
    if not found:
        raise PowerError("the netlist holds no flip-flop")
    return found


def bit_activity(signal, index, stop):
    """(transitions, share of time at 1) of one bit of a written case's signal from 0 to stop."""
    if stop <= 0:
        raise PowerError("the window must have a length")
    level = signal.at(0.0)
    if level is None:
        raise PowerError("the signal is unknown at the start")
    level = (level >> index) & 1
    time, high, transitions = 0.0, 0.0, 0
    for stamp, value in signal.changes:
        if stamp <= 0:
            continue
        if stamp > stop:
            break
        if value is None:
            raise PowerError(f"the signal goes unknown at {stamp:g} s")
        new = (value >> index) & 1
        if new != level:
            high += (stamp - time) * level
            time, level = stamp, new
            transitions += 1
    high += (stop - time) * level
    return transitions, high / stop


def annotations(signals, registers, stop, period, clock="clk_log"):
    """OpenSTA commands that set the activity (transitions a period of clock) and duty of every register output
    and logic input from a written case of length stop."""
    lines = []
    missing = sorted({signal for _, signal, _ in registers if signal not in signals})
    if missing:
        raise PowerError(f"the trace holds no value for the registers {', '.join(missing[:8])}")
    for instance, signal, index in registers:
        if index >= signals[signal].width:
            raise PowerError(f"{signal} has no bit {index}")
        transitions, duty = bit_activity(signals[signal], index, stop)
        lines.append(f"set_power_activity -pins [get_pins {{{instance}/Q}}] -activity {transitions * period / stop:.6g} "
                     f"-clock {clock} -duty {duty:.6g}")
    for name in INPUTS:
        if name not in signals:
            raise PowerError(f"the trace lacks input {name}")
        width = signals[name].width
        for index in range(width):
            port = f"{name}[{index}]" if width > 1 else name
            transitions, duty = bit_activity(signals[name], index, stop)
            lines.append(f"set_power_activity -input_ports [get_ports {{{port}}}] "
                         f"-activity {transitions * period / stop:.6g} -clock {clock} -duty {duty:.6g}")
    return "\n".join(lines) + "\n"


def input_toggles(signals, stop):
    """{input port: transitions a second} of every clock and input of a written case."""
    rates = {}
    for name in CLOCKS + INPUTS:
        if name not in signals:
            raise PowerError(f"the trace lacks input {name}")
        width = signals[name].width
        for index in range(width):
            port = f"{name}[{index}]" if width > 1 else name
            rates[port] = bit_activity(signals[name], index, stop)[0] / stop
    return rates


def read_report(text):
    """Internal, switching, leakage and total power (W) of report_power's Total line, and the largest pin
    capacitance (pF) of each net that report_net printed."""
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not total:
        raise PowerError("the report has no Total line")
    try:
        figures = dict(zip(("internal", "switching", "leakage", "total"), map(float, total.groups())))
    except ValueError as error:
        raise PowerError(f"unreadable Total line: {total[0]}") from error
    capacitance = {}
    for net, low, high in re.findall(r"^Net (\S+)\s*\n\s*Pin capacitance: (\d[\d.]*(?:[eE][+-]?\d+)?)(?:-(\d[\d.]*(?:[eE][+-]?\d+)?))?", text, re.M):
        capacitance[net] = float(high or low)
    return figures, capacitance


def port_switching(capacitance, rates, vdd):
    """Power (W) of charging the pins on each input net, which no cell of the netlist drives, from the pin
    capacitance (pF) and the transitions a second of every input."""
    missing = sorted(set(rates) - set(capacitance))
    if missing:
        raise PowerError(f"no pin capacitance for {', '.join(missing)}")
    return sum(0.5 * capacitance[port] * 1e-12 * vdd ** 2 * rate for port, rate in rates.items())
