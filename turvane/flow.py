"""Figures of the flow bench, read from the routed logic's reports and the timing run."""

import argparse
import json
import re
import sys
import time
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATED = ("cell_delay", "net_delay")

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

# A slack this large means that no path was timed.
UNTIMED_NS = 1e3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A report is missing, incomplete or unreadable."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def timing_figures(text):
    """Worst setup and hold slack over both corners, and each corner's, from the timing run's log."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(rf"slack (\w+) (\w+) ({NUMBER})", line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowError(f"unreadable slack line: {line!r}")
        key = (match[1], match[2])
        if key in slack:
            raise FlowError(f"{match[1]} {match[2]} slack given twice")
        value = float(match[3])
        if abs(value) >= UNTIMED_NS:
            raise FlowError(f"{match[1]} {match[2]} slack {value} ns: no path was timed")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")

    figures = {}
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = min(slack[(corner, check)] for corner in CORNERS)
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return figures


def cell_figures(text):
    """Cell count and cell area of the routed netlist, from the timing run's log."""
    cells = re.findall(r"^cells (\d+)\s*$", text, re.MULTILINE)
    area = re.findall(rf"^area ({NUMBER})\s*$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise FlowError("the timing run gives no single cell count and area")
    if int(cells[0]) == 0:
        raise FlowError("the routed netlist has no cells")
    return {"cells": int(cells[0]), "area_um2": float(area[0])}


def derate_pct(text):
    """Smallest derate, in percent, that the timer holds early and late on cell and net delays.

    Reads the global set_timing_derate lines of an SDC written by the timer. A line without a
    delay kind applies to cell and net delays, and one without -early or -late to both.
    """
    margins = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "[" in line:
            continue
        flags = {word for word in words[1:] if word.startswith("-") and not re.fullmatch(NUMBER, word)}
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-rise", "-fall", "-clock", "-data"}
        if len(values) != 1 or flags - known:
            raise FlowError(f"unreadable derate line: {line!r}")
        value = float(values[0])
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in flags] or list(DERATED)
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        for kind in kinds:
            for side in sides:
                margin = (1.0 - value if side == "early" else value - 1.0) * 100.0
                key = (kind, side)
                margins[key] = min(margin, margins.get(key, margin))

    missing = [f"{side} {kind}" for kind in DERATED for side in ("early", "late") if (kind, side) not in margins]
    if missing:
        raise FlowError(f"no derate on {', '.join(missing)}")
    return min(margins[(kind, side)] for kind in DERATED for side in ("early", "late"))


def route_violations(text):
    """DRC and antenna violations left after detailed routing, from the route step's metrics (JSON).

    The antenna count appears once for each check, and JSON keeps the last, which is the final check.
    """
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the route metrics are not a table")
    counts = []
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the route metrics give no count for {key}")
        counts.append(value)
    return tuple(counts)


def child_cpu_seconds(text):
    """User and system seconds of the shell's children, the second line of its 'times' output."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise FlowError("the shell's times output has no two lines")
    seconds = []
    for word in lines[1].split():
        match = re.fullmatch(r"(\d+)m(\d+(?:\.\d*)?)s", word)
        if not match:
            raise FlowError(f"unreadable time {word!r}")
        seconds.append(int(match[1]) * 60 + float(match[2]))
    if len(seconds) != 2:
        raise FlowError("the shell's times output has no user and system time")
    return sum(seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="log of flow/timing.tcl")
    parser.add_argument("--sdc", required=True, help="SDC written by the timing run")
    parser.add_argument("--route", required=True, help="metrics (JSON) of the detailed route step")
    parser.add_argument("--times", required=True, help="the bench shell's 'times' output")
    parser.add_argument("--started", required=True, type=float, help="bench start, seconds since the epoch")
    args = parser.parse_args(argv)

    try:
        timing = read_text(args.timing)
        drc, antenna = route_violations(read_text(args.route))
        figures = {"route_violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna}
        figures.update(timing_figures(timing))
        figures["derate_pct"] = derate_pct(read_text(args.sdc))
        figures.update(cell_figures(timing))
        figures["cpu_s"] = child_cpu_seconds(read_text(args.times))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    figures["wall_s"] = time.time() - args.started

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
