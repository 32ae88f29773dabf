"""Largest voltage across any two terminals of the kit devices under given instances, from saved node voltages."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError

MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_")
KIT = re.compile(r"(?i)^sky130_fd_pr__")


def library_lines(text):
    """A netlist's lines with continuations joined and comments taken out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped.split(";")[0].strip())
    return [line for line in lines if line]


def library(text):
    """{subcircuit name: (ports, element lines)} of a netlist, continuation lines joined."""
    cells, current = {}, None
    for line in library_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), [port.lower() for port in ports], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return cells


GROUND = ("0", "gnd")


def _instance(line):
    words = [word.lower() for word in line.split()]
    head = [word for word in words if "=" not in word]
    return head[0], head[1:-1], head[-1]


def devices(cells, line, prefix="", kind=MOS):
    """[(device path, terminal nodes)] of the devices whose model matches kind, with node names as the
    simulator saves them (drain, gate, source and body for a MOS)."""
    name, nodes, model = _instance(line)
    path = prefix + name
    if kind.match(model):
        if MOS.match(model) and len(nodes) != 4:
            raise MeasureError(f"{path} has {len(nodes)} nodes, a MOS needs 4")
        if len(nodes) < 2:
            raise MeasureError(f"{path} has {len(nodes)} node")
        return [(path, nodes)]
    if model not in cells:
        return []
    ports, body = cells[model]
    if len(ports) != len(nodes):
        raise MeasureError(f"{path} connects {len(nodes)} nodes to {model}'s {len(ports)} ports")
    mapping = dict(zip(ports, nodes))
    found = []
    for inner in body:
        if inner[0].lower() != "x":
            continue
        inner_name, inner_nodes, inner_model = _instance(inner)
        named = [mapping.get(node, f"{path}.{node}") for node in inner_nodes]
        for device, terminals in devices(cells, " ".join([inner_name, *named, inner_model]), f"{path}.", kind):
            found.append((device, terminals))
    return found


def largest(table, found):
    """(volts, device path) of the largest voltage between any two terminals over the table's time."""
    if not found:
        raise MeasureError("no device to check")
    best = (-1.0, "")
    for path, terminals in found:
        missing = [node for node in terminals if node not in table and node not in GROUND]
        if missing:
            raise MeasureError(f"no saved voltage for {', '.join(missing)} of {path}")
        waves = [np.zeros(1) if node in GROUND else np.asarray(table[node], dtype=float) for node in terminals]
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                value = float(np.max(np.abs(waves[first] - waves[second])))
                if value > best[0]:
                    best = (value, path)
    return best


_INCLUDE = re.compile(r"""(?i)^\s*\.include\s+["']?([^"'\s]+)["']?""")


def expand(text, skip=()):
    """A deck's text with every .include replaced by the file's own text, except the files in skip."""
    skipped = {Path(path).resolve() for path in skip}
    lines = []
    for line in text.splitlines():
        found = _INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1)).resolve()
        if path in skipped:
            continue
        if not path.is_file():
            raise MeasureError(f"the deck includes {path}, which does not exist")
        lines.append(expand(path.read_text(errors="replace"), skip))
    return "\n".join(lines)


def whole_deck(text, kind=KIT):
    """Every device of kind in a deck, through each subcircuit instance at its top level."""
    cells = library(text)
    top, depth = [], 0
    for line in library_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword[0] == "x":
            top.append(line)
    found = [device for line in top for device in devices(cells, line, kind=kind)]
    if not found:
        raise MeasureError("the deck holds no kit device")
    return found


def nodes(found):
    """The node names that the devices' terminals need, ground left out."""
    return sorted({node for _, terminals in found for node in terminals if node not in GROUND})
