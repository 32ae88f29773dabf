#!/usr/bin/env python3
"""Write build/power_trace/logic_trace.vcd, every signal of the logic over one gating period in LOCKED, from a
change dump of the logic bench's 125 MHz cold start."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turvane import logic_trace  # noqa: E402

COLD_START_125 = 1
LOGIC = "tvn_power_trace.bench.xlogic"
# Two microseconds into LOCKED the track gear and the sync reset are long done. The window is one period
# of the track gear's gate (256 reference cycles), so it holds exactly one gated pulse.
SETTLE = 2e-6
LENGTH = 256 * 8e-9
# The window starts with both clocks low, clear of their edges, so no register is caught mid-change.
CLEAR = 1e-9
BENCH_FLAGS = ["--binary", "--timing", "--trace", "--unroll-count", "8", "-j", "2", "-Wall", "-Wno-DECLFILENAME",
               "-Wno-ZERODLY", "-Wno-BLKSEQ", "-Wno-PROCASSINIT", "-Wno-SYNCASYNCNET", "--timescale", "1ps/1fs",
               "--top-module", "tvn_power_trace"]


def run_bench(folder):
    """The change dump of the cold start at 125 MHz, from a traced build of the logic bench in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = (ROOT / "rtl" / "files.f").read_text().split()
    sources += [name for name in (ROOT / "model" / "files.f").read_text().split() if not name.endswith("_tb.sv")]
    sources += ["tb/tvn_logic_bench_cases.sv", "tb/tvn_logic_bench.sv", "tb/tvn_power_trace.sv", "model/tvn_exit.cpp"]
    subprocess.run(["verilator", *BENCH_FLAGS, "--Mdir", str(folder / "obj"), "-o", "Vtvn_power_trace",
                    *[str(ROOT / name) for name in sources]], check=True, cwd=folder)
    subprocess.run([str(folder / "obj" / "Vtvn_power_trace"), f"+first={COLD_START_125}", f"+last={COLD_START_125}"],
                   check=True, cwd=folder)
    return folder / "logic.vcd"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcd", type=Path, help="an existing dump of the bench's cold start, in place of a new run")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "power_trace")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power_trace" / "logic_trace.vcd")
    arguments = parser.parse_args()

    dump = arguments.vcd or run_bench(arguments.build)
    signals = logic_trace.read(dump.read_text(), LOGIC)
    start = logic_trace.quiet_start(signals, logic_trace.locked_since(signals) + SETTLE, CLEAR)

    # no register access in the window, so the SPI pins stay idle
    if logic_trace.steady(signals, "spi_csn", start, start + LENGTH) != 1:
        raise logic_trace.TraceError("the SPI is selected in the window")
    arguments.out.write_text(logic_trace.write(signals, start, start + LENGTH, sorted(signals),
                                               "written by tools/make_power_trace.py from the logic bench's "
                                               "cold_start_125MHz case"))
    print(f"{arguments.out}: {LENGTH * 1e9:.0f} ns from {start * 1e6:.4f} us")


if __name__ == "__main__":
    main()
