import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tuning = load("plot_tuning")
lock_plot = load("plot_lock")

F_REF = 125e6
START_ERROR = 0.1
TAU = 60e-9
ENABLE = 20e-9
FIRST_PULSE = 22e-9 + 1.15e-9
# the reference crosses half swing halfway up its 100 ps edge
EDGE_LAG = 50e-12


# tuning curves

def write_codes(path, frequency):
    lines = ["coarse,fine,frequency_hz,swing_v,core_a"]
    codes = [(coarse, 0) for coarse in range(32)] + [(coarse, fine) for coarse in (1, 16, 30) for fine in range(1, 64)]
    lines += [f"{coarse},{fine},{frequency(coarse, fine):.9g},1.0,0.0025" for coarse, fine in codes]
    path.write_text("\n".join(lines) + "\n")


def test_tuning_curves(tmp_path):
    write_codes(tmp_path / "osc_codes.csv", lambda coarse, fine: 4.4e9 - 20e6 * coarse - 0.8e6 * fine)
    codes = tuning.read_codes(tmp_path)
    coarse, frequency = tuning.coarse_curve(codes)
    assert frequency[0] == pytest.approx(4.4) and frequency[31] == pytest.approx(4.4 - 0.62)
    fine, change = tuning.fine_curve(codes, 16)
    assert fine[0] == 0 and change[0] == 0
    assert change[63] == pytest.approx(-50.4)
    tuning.plot([("tt", codes)], tmp_path / "tuning.png")
    assert (tmp_path / "tuning.png").stat().st_size > 1000


def test_tuning_bad_input(tmp_path):
    with pytest.raises(ValueError):
        tuning.read_codes(tmp_path)
    write_codes(tmp_path / "osc_codes.csv", lambda coarse, fine: 4e9)
    text = (tmp_path / "osc_codes.csv").read_text()
    garbled = [line if not line.startswith("16,63,") else "16,63,four,1.0,0.0025" for line in text.splitlines()]
    (tmp_path / "osc_codes.csv").write_text("\n".join(garbled))
    with pytest.raises(ValueError):
        tuning.read_codes(tmp_path)
    (tmp_path / "osc_codes.csv").write_text("\n".join(line for line in text.splitlines() if not line.startswith("30,63,")))
    with pytest.raises(ValueError):
        tuning.read_codes(tmp_path)


# lock transient

def write_settle(folder, locked_at=1.0e-6, start_error=START_ERROR, final_state=4):
    """A settling run whose fitted phase starts start_error cycles late and decays, with its logic dump."""
    folder.mkdir()
    t = np.arange(0, 1.2e-6, 40e-12)
    period = 1 / F_REF
    since = (t - 6e-9) % period
    reference = np.clip(np.minimum(since, period / 2 - since + 100e-12) / 100e-12, 0, 1) * 1.8
    theta = -start_error * np.exp(-t / TAU)
    # a 300 ps pulse 1 ns after every reference edge, enabled from ENABLE on
    pulse = np.where((since > 1e-9) & (since < 1.3e-9), 1.8, 0.0)
    rows = np.column_stack([t, reference, pulse, theta])
    np.savetxt(folder / "waves.txt", rows, header="time v(ref_src) v(inj_pulse) v(theta)", comments="")

    names = ["inj_en"] + [f"fine{bit}" for bit in range(5, -1, -1)] + ["state2", "state1", "state0"]
    lines = ["$timescale 1ps $end", "$scope module logic $end"]
    lines += [f"$var wire 1 {chr(97 + index)} {name} $end" for index, name in enumerate(names)]
    lines += ["$upscope $end", "$enddefinitions $end", "#0"]

    def levels(enable, fine, state):
        bits = f"{enable}{fine:06b}{state:03b}"
        return [f"{bit}{chr(97 + index)}" for index, bit in enumerate(bits)]

    lines += levels(0, 30, 3)
    lines += [f"#{int(ENABLE * 1e12)}", *levels(1, 30, 3)]
    lines += [f"#{int(0.4e-6 * 1e12)}", *levels(1, 31, 3), f"#{int(locked_at * 1e12)}", *levels(1, 31, final_state)]
    (folder / "logic.vcd").write_text("\n".join(lines) + "\n")


def test_lock_known_phase(tmp_path):
    write_settle(tmp_path / "settle")
    ref_edges, phase, (fine_times, fine_values), locked_at = lock_plot.settling(tmp_path / "settle")
    # the first enabled pulse follows the reference edge at 22 ns, so the plot starts at the edge of 30 ns
    assert ref_edges[0] == pytest.approx(30e-9 + EDGE_LAG - FIRST_PULSE, abs=50e-12)
    # the tank starts late by START_ERROR cycles, so clk_out starts that much after its final phase
    since = ref_edges + FIRST_PULSE
    expected = START_ERROR * np.exp(-since / TAU) - START_ERROR * np.exp(-since[-1] / TAU)
    assert np.allclose(phase, expected, atol=2e-3)
    assert phase[0] == pytest.approx(START_ERROR * np.exp(-30e-9 / TAU), abs=2e-3)
    assert list(fine_values) == [30, 31]
    assert fine_times[0] == 0 and fine_times[1] == pytest.approx(0.4e-6 - FIRST_PULSE, abs=50e-12)
    assert locked_at == pytest.approx(1.0e-6 - FIRST_PULSE, abs=50e-12)
    lock_plot.plot(tmp_path / "settle", tmp_path / "lock.png", "tt")
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_lock_early_start_sign(tmp_path):
    write_settle(tmp_path / "settle", start_error=-START_ERROR)
    _, phase, _, _ = lock_plot.settling(tmp_path / "settle")
    assert phase[0] == pytest.approx(-START_ERROR * np.exp(-30e-9 / TAU), abs=2e-3)


def test_lock_never_locked(tmp_path):
    write_settle(tmp_path / "settle", final_state=5)
    assert lock_plot.settling(tmp_path / "settle")[3] is None


def test_lock_never_enabled(tmp_path):
    write_settle(tmp_path / "settle")
    path = tmp_path / "settle" / "logic.vcd"
    path.write_text(path.read_text().replace("1a", "0a"))
    with pytest.raises(ValueError, match="never enabled"):
        lock_plot.settling(tmp_path / "settle")


def test_lock_bad_input(tmp_path):
    write_settle(tmp_path / "settle")
    (tmp_path / "settle" / "logic.vcd").write_text("$timescale 1ps $end\n")
    with pytest.raises(ValueError):
        lock_plot.settling(tmp_path / "settle")
    (tmp_path / "settle" / "waves.txt").unlink()
    with pytest.raises(Exception, match="waveform"):
        lock_plot.settling(tmp_path / "settle")
