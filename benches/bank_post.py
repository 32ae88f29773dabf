#!/usr/bin/env python3
"""Bank bench: capacitance and device counts of a bank's merged netlist beside its unmerged one."""

import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")


class NetlistError(RuntimeError):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    if suffix.startswith("meg"):
        return float(number) * 1e6
    if suffix and suffix[0] not in SCALE:
        raise NetlistError(f"unknown scale: {text!r}")
    return float(number) * (SCALE[suffix[0]] if suffix else 1.0)


def count(words):
    """The m= (or M=) of a device line, 1 when absent."""
    for word in words:
        if word.lower().startswith("m="):
            return int(round(value(word[2:])))
    return 1


def tally(path):
    """Wiring capacitance in fF, MOS devices, MOS units (m summed) and MIMs of one netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from error

    wiring = 0.0
    capacitors = mos = units = mims = 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line in {path}: {line!r}")
            wiring += value(words[3])
            capacitors += 1
        elif head.startswith("x") and any("cap_mim" in word for word in words):
            mims += 1
        elif head.startswith("x") and any(re.search(r"__[np]fet_", word) for word in words):
            mos += 1
            units += count(words)

    if capacitors == 0 or mims == 0 or mos == 0:
        raise NetlistError(f"{path} holds no extracted bank ({capacitors} capacitors, {mims} MIMs, {mos} MOS)")
    return {"wiring_ff": wiring * 1e15, "mos": mos, "mos_units": units, "mims": mims}


def main(argv):
    if len(argv) != 2:
        print("usage: bank_post.py CELL", file=sys.stderr)
        return 2
    cell = argv[1]
    folder = Path("build/merged")
    try:
        merged = tally(folder / f"{cell}.spice")
        unmerged = tally(folder / f"{cell}.unmerged.spice")
    except NetlistError as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        return 1

    for name, figures in (("merged", merged), ("unmerged", unmerged)):
        print(f"wiring_{name}_ff = {figures['wiring_ff']:.3f}")
        print(f"mos_{name} = {figures['mos']}")
        print(f"mos_units_{name} = {figures['mos_units']}")
        print(f"mims_{name} = {figures['mims']}")
    print(f"wiring_kept_pct = {100 * merged['wiring_ff'] / unmerged['wiring_ff']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
