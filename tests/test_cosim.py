"""The logic in ngspice d_cosim, built with Icarus and with Verilator."""

import subprocess

import numpy as np
import pytest

from turvane import spice

from turvane import measure
from turvane.spice import ROOT, read_table, run

DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SOURCES = [str(ROOT / name) for name in (ROOT / "rtl" / "files.f").read_text().split()]
WRAPPER = ROOT / "rtl" / "cosim" / "tvn_logic_cosim.sv"
ICARUS_MODEL = ('.model tvn_logic_model d_cosim simulation="ivlng" sim_args=["build/cosim/tvn_logic_cosim.vvp"]'
                ' delay=800p')

REFERENCE_START = 0.5e-9
REFERENCE_PERIOD = 8e-9


def build_icarus(folder):
    target = folder / "build" / "cosim"
    target.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-s", "tvn_logic_cosim", "-o", str(target / "tvn_logic_cosim.vvp"),
                    *SOURCES, str(WRAPPER)], check=True)
    lines = DECK.read_text().splitlines()
    swapped = [ICARUS_MODEL if line.startswith(".model tvn_logic_model") else line for line in lines]
    assert swapped != lines, "the deck has no tvn_logic_model line to swap"
    return "\n".join(swapped) + "\n"


def build_verilator(folder):
    # vlnggen names its library after the last .v file and writes it where it runs.
    target = folder / "build" / "cosim"
    target.mkdir(parents=True)
    (target / "tvn_logic_cosim.v").symlink_to(WRAPPER)
    subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "tvn_logic_cosim", "--timescale", "1ps/1ps",
                    *SOURCES, "tvn_logic_cosim.v"], cwd=target, check=True, capture_output=True)
    assert (target / "tvn_logic_cosim.so").is_file(), "vlnggen made no library"
    return DECK.read_text()


def check_smoke(folder, deck):
    log = run(deck, folder, "cosim_smoke")
    # ngspice carries on with a dead model when the library does not load.
    assert "failed to load" not in log and "Cannot open shared library" not in log, log
    waves = read_table(folder / "cosim_smoke.txt")
    time = waves["time"]

    # Read the codes in the middle of each reference cycle, away from any edge
    middles = np.arange(REFERENCE_START + REFERENCE_PERIOD / 2, time[-1], REFERENCE_PERIOD)
    middles = middles[middles > 20e-9]
    index = np.searchsorted(time, middles)
    codes = {name: waves[name][index] for name in ("coarse", "fine", "trim", "state", "injection", "request", "boost")}
    for name, values in codes.items():
        assert values == pytest.approx(np.round(values), abs=0.01), f"{name} is not a clean code"

    loaded = middles > 150e-9
    assert np.all(codes["state"][loaded] == pytest.approx(3)), "warm start did not enter ACQUIRE"
    assert np.all(codes["coarse"][loaded] == pytest.approx(12))
    assert np.all(codes["fine"][loaded] == pytest.approx(40))
    assert np.all(codes["request"] == pytest.approx(0))
    assert np.all(codes["boost"] == pytest.approx(0)), "the second injection segment pulsed with its GEARS bit at reset"
    moved = codes["trim"][np.round(codes["trim"]) != 0]
    assert moved[0] == pytest.approx(0x95), "the trim did not start from the warm code"

    # Two injection pulses in a row removed every 8 reference cycles
    falls = measure.crossings(time, waves["injection"], 0.5, "fall")
    rises = measure.crossings(time, waves["injection"], 0.5, "rise")
    assert falls.size >= 12
    assert np.diff(falls) == pytest.approx(np.full(falls.size - 1, 8 * REFERENCE_PERIOD), abs=20e-12)
    lows = measure.nearest_after(rises, falls) - falls
    lows = lows[np.isfinite(lows)]
    assert lows == pytest.approx(np.full(lows.size, 2 * REFERENCE_PERIOD), abs=20e-12)


def test_smoke_deck_with_icarus(tmp_path):
    check_smoke(tmp_path, build_icarus(tmp_path))


def test_smoke_deck_with_verilator(tmp_path):
    check_smoke(tmp_path, build_verilator(tmp_path))


# We test a missing library with the Verilator model only, because a missing
# Icarus file hung ngspice in 17 of 40 runs here.
def test_a_missing_library_is_caught(tmp_path):
    with pytest.raises(spice.SimulationError, match="failed to load"):
        check_smoke(tmp_path, DECK.read_text())
