import importlib.util
import stat
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from turvane import cases, measure, parameters, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

F_MID = 3.9e9
SHARES = [0.006 * 2 ** bit for bit in range(5)] + [0.00015 * 2 ** bit for bit in range(6)]


def frequencies():
    """The flipped codes' frequencies from a line law with binary shares."""
    middle = parameters.MIDDLE
    found = {}
    for code in parameters.flipped_codes():
        added = 0.0
        for bit in range(5):
            added += (((code[0] >> bit) & 1) - ((middle[0] >> bit) & 1)) * SHARES[bit]
        for bit in range(6):
            added += (((code[1] >> bit) & 1) - ((middle[1] >> bit) & 1)) * SHARES[5 + bit]
        found[code] = F_MID / (1 + added) ** 0.5
    return found


def blocks(**changes):
    found = frequencies()
    curve = {"terms": (0.033, -0.043, -0.035), "free": F_MID, "width": 50e-12, "delay": 800e-12, "buffer": 90e-12}
    values = {
        "frequencies": found,
        "pushed": found[parameters.MIDDLE] - 1.84e6,
        "curve": curve,
        "sample": {"fixed": 100e-12, "coarse": 40e-12, "fine": 1.1e-12, "decide": 60e-12, "misfit": 20e-12},
        "divider": {"div2_ps": 30.0, "converter_ps": 40.0, "tspc_ps": 50.0, "retime_ps": 60.0, "outbuf_ps": 20.0},
    }
    curve.update(changes)
    return values


def test_settle_time_takes_the_corner_or_the_slowest():
    assert model.settle_time(SimpleNamespace(name="tt")) == pytest.approx(24.5e-9)
    assert model.settle_time(SimpleNamespace(name="ff_cold")) == pytest.approx(22.5e-9)
    assert model.settle_time(SimpleNamespace(name="unlisted")) == pytest.approx(35.5e-9)


def test_model_values_carry_the_curve_and_the_pulse_timing():
    values = model.model_values(blocks())
    assert (values["CORR_OFFSET"], values["CORR_SINE"], values["CORR_COSINE"]) == (0.033, -0.043, -0.035)
    # the model's delay runs to the pulse's start, half a width before its centre
    assert values["PULSE_DELAY_PS"] == pytest.approx(775.0)
    assert values["PULSE_WIDTH_PS"] == pytest.approx(50.0)
    assert values["BUFFER_PS"] == pytest.approx(90.0)
    assert values["F_MID_GHZ"] == pytest.approx(3.9)
    # a supply 10 mV low that lowers the frequency is a positive pushing
    assert values["PUSHING_MHZ_PER_V"] == pytest.approx(1.84 / 0.01)


def test_model_values_refuse_a_figure_that_is_not_a_number():
    with pytest.raises(measure.MeasureError):
        model.model_values(blocks(delay=float("nan")))


def fake_bench(folder, text, status):
    """A logic bench binary that prints text and exits with status."""
    binary = folder / "Vtvn_logic_bench"
    (folder / "log.txt").write_text(text)
    binary.write_text(f"#!/bin/sh\ncat {folder / 'log.txt'}\nexit {status}\n")
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    return binary


LOG = """\
harmonic_31                    pass  start 0.17 MHz from harmonic 31, flag 1.29 us after ACQUIRE, relock 9.73 us after the flag, states ASPAL
harmonic_33                    pass  start 0.19 MHz from harmonic 33, flag 1.21 us after ACQUIRE, relock 7.68 us after the flag, states ASPAL
logic.cases = 2
logic.failures = 0
"""


def test_run_cases_reads_a_whole_range(tmp_path):
    found, _ = model.run_cases(fake_bench(tmp_path, LOG, 0), tmp_path, 7, 8)
    assert sorted(found) == ["harmonic_31", "harmonic_33"]


def test_run_cases_refuses_a_short_range_or_a_wrong_status(tmp_path):
    with pytest.raises(cases.CaseError):
        model.run_cases(fake_bench(tmp_path, LOG, 0), tmp_path, 7, 9)
    with pytest.raises(cases.CaseError):
        model.run_cases(fake_bench(tmp_path, LOG, 1), tmp_path, 7, 8)
    with pytest.raises(spice.SimulationError):
        model.run_cases(fake_bench(tmp_path, LOG, 2), tmp_path, 7, 8)
