import math

import numpy as np
import pytest

from turvane import phase_step
from turvane.measure import MeasureError
from turvane.spice import SimulationError

FIGURES = {"CORR_OFFSET": 0.03, "CORR_SINE": -0.045, "CORR_COSINE": -0.03, "F_ZERO_GHZ": 4.0006, "PERIOD_PS": 8000.0,
           "WIDTH_PS": 45.0, "PHASE_LOCK": 0.02, "STEP_PS": -12.5, "PULSES": 5}


def injection_map(figures):
    """The injection model's phase at each pulse after the step, worked out pulse by pulse."""
    offset, sine, cosine = figures["CORR_OFFSET"], figures["CORR_SINE"], figures["CORR_COSINE"]
    advance = figures["F_ZERO_GHZ"] * 1e-3
    phase = figures["PHASE_LOCK"]
    found = []
    for index in range(figures["PULSES"] + 1):
        arrival = phase % 0.5
        if index:
            found.append(arrival)
        step = offset + sine * math.sin(4 * math.pi * arrival) + cosine * math.cos(4 * math.pi * arrival)
        gap = figures["PERIOD_PS"] + (figures["STEP_PS"] if index == 0 else 0.0)
        phase += step + advance * gap
    return np.array(found)


def ring(frequency, centres, jumps, stop=40e-9, points=400001):
    """A tank at frequency whose phase jumps by jumps (cycles) 20 ps after each centre."""
    t = np.linspace(0, stop, points)
    phase = frequency * t + 0.1
    for centre, jump in zip(centres, jumps):
        phase = phase + np.where(t > centre + 20e-12, jump, 0.0)
    return t, np.sin(2 * np.pi * phase)


def test_arrivals_are_the_phase_before_each_pulse():
    frequency = 4.0e9
    centres = 3e-9 + np.arange(5) * 8.0e-9
    jumps = np.array([0.1, -0.08, 0.04, 0.0, 0.12])
    t, v = ring(frequency, centres, jumps)
    expected = (frequency * centres + 0.1 + np.concatenate([[0], np.cumsum(jumps)[:-1]])) % 0.5
    found = phase_step.arrivals(t, v, centres, frequency)
    assert found == pytest.approx(expected, abs=1e-4)
    # jumps of the other sign would have put the later pulses elsewhere
    swapped = (frequency * centres + 0.1 - np.concatenate([[0], np.cumsum(jumps)[:-1]])) % 0.5
    assert np.max(np.abs(found[1:] - swapped[1:])) > 0.05


def test_arrivals_need_crossings_before_the_pulse():
    t, v = ring(4.0e9, [], [])
    with pytest.raises(MeasureError, match="crossings before it"):
        phase_step.arrivals(t, v, [0.1e-9], 4.0e9)


def test_model_error_is_the_largest_gap_over_the_step():
    transistor = np.array([0.460, 0.480, 0.495, 0.002])
    assert phase_step.model_error([0.470, 0.480, 0.495, 0.002], transistor, -0.05) == pytest.approx((20.0, 1))
    assert phase_step.model_error([0.460, 0.480, 0.495, 0.497], transistor, -0.05) == pytest.approx((10.0, 4))
    # the sign of the step does not matter, its size does
    assert phase_step.model_error([0.460, 0.480, 0.495, 0.497], transistor, 0.1) == pytest.approx((5.0, 4))


def test_model_error_needs_matching_finite_phases():
    with pytest.raises(MeasureError, match="same pulses"):
        phase_step.model_error([0.1, 0.2], [0.1, 0.2, 0.3], -0.05)
    with pytest.raises(MeasureError, match="finite"):
        phase_step.model_error([0.1, np.nan], [0.1, 0.2], -0.05)
    with pytest.raises(MeasureError, match="not zero"):
        phase_step.model_error([0.1], [0.1], 0.0)


def test_read_model_takes_every_pulse():
    text = "lock_phase = 0.020000000\nstep_phase 1 = 0.450000000\nstep_phase 2 = 0.490000000\n" \
           "model/tvn_step_tb.sv:56: $finish called at 24012000 (1fs)\n"
    lock, phases = phase_step.read_model(text, 2)
    assert lock == pytest.approx(0.02)
    assert phases == pytest.approx([0.45, 0.49])


@pytest.mark.parametrize("text", [
    "lock_phase = 0.02\nstep_phase 1 = 0.45\n",
    "step_phase 1 = 0.45\nstep_phase 2 = 0.49\n",
    "lock_phase = 0.02\nstep_phase 1 = 0.45\nstep_phase 1 = 0.46\nstep_phase 2 = 0.49\n",
    "lock_phase = 0.02\nstep_phase 1 = 0.45\nstep_phase 2 = nonsense\n",
    "lock_phase = 0.02\nstep_phase 1 = 0.45\nstep_phase 2 = 0.75\n",
])
def test_read_model_refuses_a_garbled_print(text):
    with pytest.raises(MeasureError):
        phase_step.read_model(text, 2)


def test_model_command_sets_every_figure():
    command = phase_step.model_command(FIGURES, "out.vvp")
    assert command[0] == "iverilog"
    for name in phase_step.FIGURES:
        assert sum(part.startswith(f"-Ptvn_step_tb.{name}=") for part in command) == 1
    assert "-Ptvn_step_tb.STEP_PS=-12.5" in command and "-Ptvn_step_tb.PULSES=5" in command


@pytest.mark.parametrize("change", [{"F_ZERO_GHZ": None}, {"GAIN": 1.0}, {"CORR_SINE": math.nan}, {"PULSES": 2.5}])
def test_model_command_refuses_a_missing_or_bad_figure(change):
    figures = dict(FIGURES)
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(MeasureError):
        phase_step.model_command(figures, "out.vvp")


def test_step_model_follows_the_injection_map(tmp_path):
    lock, phases = phase_step.read_model(phase_step.run_model(FIGURES, tmp_path), FIGURES["PULSES"])
    assert lock == pytest.approx(FIGURES["PHASE_LOCK"], abs=1e-6)
    assert phases == pytest.approx(injection_map(FIGURES), abs=2e-5)
    # the first pulse after the step arrives about the step early
    assert phases[0] == pytest.approx(FIGURES["PHASE_LOCK"] - 0.05 + 0.5, abs=0.01)
    later = dict(FIGURES, STEP_PS=12.5)
    _, phases = phase_step.read_model(phase_step.run_model(later, tmp_path / "later"), FIGURES["PULSES"])
    assert phases == pytest.approx(injection_map(later), abs=2e-5)


def test_step_model_refuses_a_missing_figure(tmp_path):
    with pytest.raises(SimulationError, match="the run"):
        phase_step.run_model(dict(FIGURES, F_ZERO_GHZ=0.0), tmp_path)
