#!/usr/bin/env python3
"""Write the coarse and fine capacitor banks, cells/tvn_bank_coarse.spice and cells/tvn_bank_fine.spice."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# unit sizes, shared by both banks
MIM_SIDE = 3.0
SWITCH_WIDTH = 16
SWITCH_FINGERS = 2
DIFFUSION = 0.29

# plate bias
# An off bit's plates sit at vdd less one NMOS VGS (0.77 to 1.13 V over the corners), not at vdd.
# They carry about 72% of the tank swing, so this keeps them within 1.95 V of the switch's gate and
# body and above vss. An on bit's plates go to vss. Each plate has BIAS_OHMS a unit of
# res_high_po_0p35. The plain poly resistor, not res_xhigh_po: the kit models res_xhigh_po's voltage
# coefficient with a behavioural source that took two thirds of every oscillator run's time.
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
# res_high_po_0p35 at tt and 25 C, from an operating point of the kit model: about 963 Ohm of heads
# and 994 Ohm a um of body
HEAD_OHMS = 963
OHMS_PER_UM = 994
# The bias resistors set the coarse bank's off-state Q. With the bit off, each plate sees its resistor
# beside the switch's junction and overlap capacitance (Cs, about 9 fF), so Q is near
# w*R*Cs*(1 + Cs/Cmim): 17 at ff_cold with 60 kOhm, 47 with 180 kOhm. The plate's time constant
# R*(Cmim + Cs) grows with it, and 180 kOhm gives 8.7 ns at ss_hot with the follower's tail included.
# The fine bank keeps 60 kOhm. Its fixed plates hold its Q near 100 at every corner, and the loss of
# its off plates damps the line's second mode: with 180 kOhm there, fine_to_coarse at ss_hot rose
# from 0.044 to 0.048.
BIAS_OHMS = {"tvn_bank_coarse": 180e3, "tvn_bank_fine": 60e3}
# The follower is held at its level by a bleed of about 2 uA a unit, so its last tens of mV settle in
# C*n*Vt/I, about 1.5 ns at ss_hot, which leaves the rest of the 10 ns to the plate resistors. Width
# and bleed scale together to keep every bit at one level. Bits under BLEED_FLOOR units take the
# floor's current and width, so that no bleed resistor is longer than about 72 um.
FOLLOWER_WIDTH = 1.5
BLEED_OHMS = 0.58e6
BLEED_FLOOR = 8
MIN_WIDTH = 0.42

# fixed plates at tap 2
# The fine bank against the 0.3 nH from tap 2 to the short sets the line's second mode. Bare, the bank
# swept that mode from about 19 to 12 GHz, and at coarse 1 it crossed the third harmonic, so the fine
# steps there ran backwards. About 1 pF of fixed plates across the fine bank holds the mode at 7.4 to
# 9.7 GHz over every code and corner, at least 1.5 GHz under the lowest third harmonic. The plates also
# raise the voltage at the tap, so a fine step is about a third larger than without them.
FIXED_PLATES = {"tvn_bank_fine": (4, 11.0)}

# (bits, units for bit k) for each bank
BANKS = {
    "tvn_bank_coarse": ("coarse", 5, lambda bit: 2 ** (bit + 1), "t10"),
    "tvn_bank_fine": ("fine", 6, lambda bit: 2 ** bit, "t2"),
}


def junctions(width, fingers):
    """ad, as, pd, ps for a device of total width W in nf fingers."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"ad={DIFFUSION * finger * drains:.4g} as={DIFFUSION * finger * sources:.4g} "
            f"pd={2 * (finger + DIFFUSION) * drains:.4g} ps={2 * (finger + DIFFUSION) * sources:.4g}")


def nfet(name, drain, gate, source, width, length, fingers=1, copies=1):
    line = (f"{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 W={width:g} L={length:g} nf={fingers} "
            f"{junctions(width, fingers)}")
    return line + (f" m={copies}" if copies > 1 else "")


def pfet(name, drain, gate, source, width, length, fingers=1):
    return (f"{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8 W={width:g} L={length:g} nf={fingers} "
            f"{junctions(width, fingers)}")


def length_for(ohms):
    """Body length (um) of res_high_po_0p35 for a resistance at tt and 25 C."""
    return max(0.5, (ohms - HEAD_OHMS) / OHMS_PER_UM)


def bias_driver(group, count):
    """Follower pull-up, pull-down and bleed for one bit's bias node."""
    # Two fingers above 7 um. Keep a multi-finger width out of 5.5 to 7 um, where the kit's bins stop
    # runs at ff_cold.
    share = max(count, BLEED_FLOOR)
    width = max(MIN_WIDTH, FOLLOWER_WIDTH * share)
    fingers = 2 if width > 7 else 1
    if count < BLEED_FLOOR:
        label = f"* bias driver at the floor of {BLEED_FLOOR} units, {width:g} um and about {2 * share} uA"
    else:
        label = f"* bias driver, about {FOLLOWER_WIDTH:g} um and 2 uA a unit for {count} units"
    return [
        label,
        nfet(f"XM{group}_follower", "vdd", f"{group}_b", f"{group}_bias", width, 0.15, fingers),
        nfet(f"XM{group}_pulldown", f"{group}_bias", group, "vss", width, 0.15, fingers),
        f"XR{group}_bleed {group}_bias vss vss {RESISTOR} l={length_for(BLEED_OHMS / share):.4g}",
    ]


# The switches of one bit are one kit instance with m set to the unit count. It runs as fast as a
# single device, and its junctions and the model's fixed 50 Ohm body resistors scale as separate
# devices would. A single device of the summed width has the same on-state figures but an off-state
# Q of 18 to 19 against 29 to 42, and 0.2 to 0.36 fF a unit less off capacitance.
def bank(block, prefix, bits, units_of, tap):
    ports = " ".join(f"{prefix}{bit}" for bit in reversed(range(bits)))
    total = sum(units_of(bit) for bit in range(bits))
    lines = [
        f"* {block}: {total} switched capacitor units at tap {tap}",
        "* Generated by tools/make_banks.py. Edit the generator and rerun it, never this file.",
        "* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2",
        f"* stripes (integer division), each stripe {DIFFUSION} um deep, so ad = {DIFFUSION}*Wf*stripes, "
        f"pd = 2*(Wf+{DIFFUSION})*stripes.",
        "",
        f".subckt {block} tp tn {ports} vdd vss",
        "",
        "* code inverters",
    ]
    for bit in reversed(range(bits)):
        lines.append(f"X{prefix}{bit}_inv {prefix}{bit} {prefix}{bit}_b vdd vss {block}_inv")
    for bit in reversed(range(bits)):
        count = units_of(bit)
        group = f"{prefix}{bit}"
        bias_length = length_for(BIAS_OHMS[block] / count)
        lines += ["", f"* bit {bit}: {count} unit{'s' if count > 1 else ''}"]
        for unit in range(count):
            lines.append(f"X{group}_u{unit} tp tn {group}_plate_p {group}_plate_n {block}_unit")
        lines += [
            "* one 16/0.15 switch a unit on the shared plates, as one instance with m",
            nfet(f"XM{group}_switch", f"{group}_plate_p", group, f"{group}_plate_n", SWITCH_WIDTH, 0.15,
                 SWITCH_FINGERS, count),
            f"* plate bias, {count} unit{'s' if count > 1 else ''} in parallel",
            f"XR{group}_bias_p {group}_plate_p {group}_bias vss {RESISTOR} l={bias_length:.4g}",
            f"XR{group}_bias_n {group}_plate_n {group}_bias vss {RESISTOR} l={bias_length:.4g}",
        ]
        lines += bias_driver(group, count)
    plates, side = FIXED_PLATES.get(block, (0, 0))
    if plates:
        lines += ["", "* fixed plates for the line's second mode, with alternate bottom plates for symmetry"]
        for plate in range(plates):
            ends = "tp tn" if plate % 2 == 0 else "tn tp"
            lines.append(f"XCfixed{plate + 1} {ends} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}")
    # The banks are drawn, so they carry no wire estimate: the extracted netlist has the real wiring.
    lines += [
        "",
        f".ends {block}",
        "",
        "* One unit's capacitors, 20 fF each and two in series. With its switch, the differential step",
        "* is 6.7 fF at tt.",
        f".subckt {block}_unit tp tn plate_p plate_n",
        f"XCp tp plate_p sky130_fd_pr__cap_mim_m3_1 W={MIM_SIDE} L={MIM_SIDE}",
        f"XCn tn plate_n sky130_fd_pr__cap_mim_m3_1 W={MIM_SIDE} L={MIM_SIDE}",
        f".ends {block}_unit",
        "",
        "* Inverted code bit for the follower gate",
        f".subckt {block}_inv in out vdd vss",
        "* drives one gate, so minimum size",
        nfet("XMn", "out", "in", "vss", 0.42, 0.15),
        pfet("XMp", "out", "in", "vdd", 0.84, 0.15),
        f".ends {block}_inv",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "cells", help="folder for the two files")
    options = parser.parse_args()
    for block, (prefix, bits, units_of, tap) in BANKS.items():
        (options.out / f"{block}.spice").write_text(bank(block, prefix, bits, units_of, tap))


if __name__ == "__main__":
    main()
