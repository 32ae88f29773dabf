import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("retime_bench", Path(__file__).resolve().parent.parent / "benches" / "retime_post.py")
retime = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(retime)

VDD = 1.8
EDGE = 50e-12
NAMES = ["time", "v(vdd)", "v(div2)", "v(ref_buf)", "v(sync_req)", "v(rst)", "v(clk_log)"]


def pulses(t, starts, stops):
    """Rail-to-rail pulses from each start to its stop, with 50 ps edges."""
    points = [(0.0, 0.0)]
    for start, stop in zip(starts, stops):
        points += [(start, 0.0), (start + EDGE, VDD), (stop, VDD), (stop + EDGE, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def clock(t, first, period, stop=np.inf, high=None):
    """A clock from first on, each pulse high for high (half a period by default), none from stop on."""
    starts = np.arange(first, min(t[-1], stop), period)
    return starts, pulses(t, starts, starts + (period / 2 if high is None else high))


def write_case(folder, name, t, columns):
    data = np.column_stack([t, *(columns[key] for key in NAMES[1:])])
    np.savetxt(folder / name, data, header=" ".join(NAMES), comments="")


def ramp_case(period=16e-9):
    t = np.arange(0, 400e-9, 20e-12)
    _, clk_log = clock(t, 105e-9, period)
    zero = np.zeros(t.shape)
    return t, {"v(vdd)": np.interp(t, [0, 100e-9], [0, VDD]), "v(div2)": zero, "v(ref_buf)": zero,
               "v(sync_req)": zero, "v(rst)": zero, "v(clk_log)": clk_log}


def stopped_case(sync_high=True):
    t = np.arange(0, 340e-9, 20e-12)
    references = [2e-9, 10e-9, 18e-9, 26e-9]
    _, clk_log = clock(t, 40e-9, 16e-9)
    sync = pulses(t, [20e-9], [1.0]) if sync_high else np.zeros(t.shape)
    return t, {"v(vdd)": np.full(t.shape, VDD), "v(div2)": np.zeros(t.shape),
               "v(ref_buf)": pulses(t, references, [r + 4e-9 for r in references]),
               "v(sync_req)": sync, "v(rst)": pulses(t, [28e-9], [36e-9]), "v(clk_log)": clk_log}


def phase_case(cut=1e-9, second_reset=True):
    """First reset 2.5 to 10.5 ns, clk_log rises at 11 and 27 ns, the second reset from 27 ns + cut
    to 8 ns later, and clk_log restarts 0.5 ns after it ends."""
    t = np.arange(0, 60e-9, 10e-12)
    cut_at = 27e-9 + cut
    resets = ([2.5e-9, cut_at], [10.5e-9, cut_at + 8e-9]) if second_reset else ([2.5e-9], [10.5e-9])
    if second_reset:
        restart = np.arange(cut_at + 8.5e-9, t[-1], 16e-9)
        starts = [11e-9, 27e-9, *restart]
        stops = [19e-9, cut_at, *(restart + 8e-9)]
    else:
        starts = list(np.arange(11e-9, t[-1], 16e-9))
        stops = [start + 8e-9 for start in starts]
    return t, {"v(vdd)": np.full(t.shape, VDD), "v(div2)": np.zeros(t.shape),
               "v(ref_buf)": np.zeros(t.shape), "v(sync_req)": np.zeros(t.shape),
               "v(rst)": pulses(t, *resets), "v(clk_log)": pulses(t, starts, stops)}


def write_netlist(folder, overshoot=0.2):
    (folder / "cells.spice").write_text(
        ".subckt tvn_test a b vdd vss\n"
        "XMn b a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
        "XMp b a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15\n"
        ".ends tvn_test\n")
    (folder / "run.sp").write_text("* test\n.include cells.spice\nXretime in out vdd vss tvn_test\n.end\n")
    t = np.arange(0, 2e-9, 10e-12)
    driven = VDD * (t > 1e-9)
    output = VDD - driven + overshoot * np.exp(-((t - 1e-9) / 50e-12) ** 2)
    data = np.column_stack([t, driven, output, np.full(t.shape, VDD), np.zeros(t.shape)])
    np.savetxt(folder / "nodes.txt", data, header="time in out vdd vss", comments="")


def bench_folder(folder, cuts=None, ramp_period=16e-9):
    write_case(folder, "ramp.txt", *ramp_case(ramp_period))
    write_case(folder, "stopped.txt", *stopped_case())
    for phase, cut in enumerate(cuts or [1e-9] * retime.PHASES):
        write_case(folder, f"phase_{phase}", *phase_case(cut))
    write_netlist(folder)
    return folder


def test_known_figures(tmp_path):
    figures, device, _ = retime.analyse(bench_folder(tmp_path))
    assert figures["ramp_cycles"] == 19
    assert figures["stopped_cycles"] == 18
    # 27 ns to the restart at 27 + 1 + 8 + 0.5 ns
    assert figures["sync_cycle_min_ns"] == pytest.approx(9.5, abs=0.02)
    assert figures["sync_high_min_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["sync_reset_min_ns"] == pytest.approx(8.0, abs=0.02)
    assert figures["terminal_max_v"] == pytest.approx(VDD + 0.2, abs=0.01)
    assert device == "xretime.xmp" or device == "xretime.xmn"


def test_twice_the_clock_counts_twice(tmp_path):
    figures, _, _ = retime.analyse(bench_folder(tmp_path, ramp_period=8e-9))
    assert figures["ramp_cycles"] == 37


@pytest.mark.parametrize("worst", [0, retime.PHASES - 1])
def test_shortest_cycle_at_either_end(tmp_path, worst):
    cuts = [3e-9] * retime.PHASES
    cuts[worst] = 0.2e-9
    figures, _, cycles = retime.analyse(bench_folder(tmp_path, cuts))
    assert figures["sync_cycle_min_ns"] == pytest.approx(8.7, abs=0.02)
    assert figures["sync_high_min_ns"] == pytest.approx(0.2, abs=0.02)
    assert np.argmin(cycles) == worst


def test_reset_that_never_comes_fails(tmp_path):
    bench_folder(tmp_path)
    write_case(tmp_path, "phase_4", *phase_case(second_reset=False))
    with pytest.raises(retime.MeasureError, match="second sync"):
        retime.analyse(tmp_path)


def test_reference_without_request_fails(tmp_path):
    bench_folder(tmp_path)
    write_case(tmp_path, "stopped.txt", *stopped_case(sync_high=False))
    with pytest.raises(retime.MeasureError, match="sync_req is low"):
        retime.analyse(tmp_path)


def test_short_run_fails(tmp_path):
    bench_folder(tmp_path)
    t, columns = ramp_case()
    keep = t < 350e-9
    write_case(tmp_path, "ramp.txt", t[keep], {name: wave[keep] for name, wave in columns.items()})
    with pytest.raises(retime.MeasureError, match="before its window ends"):
        retime.analyse(tmp_path)


def test_missing_case_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "phase_3").unlink()
    with pytest.raises(retime.MeasureError, match="phase_3"):
        retime.analyse(tmp_path)


def test_garbled_case_fails(tmp_path):
    bench_folder(tmp_path)
    path = tmp_path / "stopped.txt"
    path.write_text(path.read_text().replace("\n", "\nnot a number\n", 5))
    with pytest.raises(retime.MeasureError, match="stopped"):
        retime.analyse(tmp_path)


def test_missing_node_voltages_fail(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "nodes.txt").unlink()
    with pytest.raises(retime.MeasureError, match="node voltages"):
        retime.analyse(tmp_path)
