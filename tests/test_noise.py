import importlib.util
from pathlib import Path

import numpy as np
import pytest

from turvane import jitter
from turvane.measure import MeasureError

_spec = importlib.util.spec_from_file_location("noise_bench",
                                               Path(__file__).resolve().parent.parent / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)

FREQUENCY = 3.9e9
VDD = 1.8


def test_kick_plan_lands_on_a_rising_crossing_and_walks_the_cycle():
    time = np.linspace(0, 10e-9, 200001)
    difference = np.sin(2 * np.pi * (FREQUENCY * time - 0.3))
    first, period = noise.kick_plan(time, difference, time[-1], FREQUENCY)
    assert first >= time[-1] + noise.KICK_LEAD
    assert (FREQUENCY * first - 0.3) % 1 == pytest.approx(0.0, abs=1e-4)
    kicks = first + period * np.arange(noise.KICKS)
    phases = (FREQUENCY * kicks - 0.3) % 1
    assert np.sort(phases) == pytest.approx(np.arange(noise.KICKS) / noise.KICKS, abs=1e-4)
    assert period == pytest.approx(noise.SPACING, abs=(0.5 + 1 / noise.KICKS) / FREQUENCY)


def pulse_wave(rise, fall, stop=3e-9):
    time = np.linspace(0, stop, 30001)
    up = np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
    down = np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return time, VDD * (up - down)


def test_pulse_centre_of_a_known_pulse():
    time, pulse = pulse_wave(1.0e-9, 1.05e-9)
    centre, rise, fall = noise.pulse_centre(time, pulse, VDD, 0.5e-9)
    assert (rise, fall) == pytest.approx((1.0e-9, 1.05e-9), abs=1e-14)
    assert centre == pytest.approx(1.025e-9, abs=1e-14)
    with pytest.raises(MeasureError):
        noise.pulse_centre(time, pulse, VDD, 1.2e-9)
    time, pulse = pulse_wave(1.0e-9, 5e-9)
    with pytest.raises(MeasureError, match="fall"):
        noise.pulse_centre(time, pulse, VDD, 0.5e-9)


def path_table(slope=1.8 / 100e-12):
    """Every timed node ramps through half the supply at its own time, inj_pulse rising then falling."""
    time = np.linspace(0, 4e-9, 40001)
    table = {"time": time}
    for index, name in enumerate(noise.PATH_NODES):
        crossing = 1e-9 + 50e-12 * index
        ramp = np.clip(VDD / 2 + slope * (time - crossing), 0, VDD)
        if name == "inj_pulse":
            ramp = ramp - np.clip(VDD / 2 + slope * (time - crossing - 0.5e-9), 0, VDD)
        table[f"v({noise.path_node(name)})"] = ramp
    return table


def test_path_events_find_each_edge_and_its_transition():
    events = noise.path_events(path_table(), VDD, 0.5e-9)
    assert len(events) == len(noise.PATH_NODES) + 1
    names = [name for name, _, _ in events]
    assert names.count("inj_pulse") == 2
    first = events[0]
    assert first[0] == "ref_b"
    assert first[1] == pytest.approx(1e-9, abs=1e-14)
    # 80% of the supply at 18 mV/ps
    assert first[2] == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.path_events(path_table(), VDD, 3.5e-9)


def shifts_and_densities(shift):
    sweep = np.geomspace(1e4, 1e10, 25)
    shifts = [(name, 1e-9 + index * 1e-12, 10e-12, shift)
              for name in noise.PATH_NODES for index in range(len(noise.PATH_SPREAD))]
    densities = np.full((len(shifts), sweep.size), 1e-22)
    return shifts, sweep, densities


def test_path_term_of_white_noise():
    shifts, sweep, densities = shifts_and_densities(0.3e-12)
    found, white = noise.path_term(shifts, sweep, densities, 1.0)
    # h = 1 ps/fC on every kick, each standing for 10 ps
    h = 0.3e-12 / noise.PATH_CHARGE
    expected = np.sqrt(len(shifts) * h ** 2 * 1e-22 / 2 * 10e-12)
    assert white == pytest.approx(expected, rel=1e-6)
    assert found == pytest.approx(expected * np.sqrt(1 - 2 * 1e4 / noise.F_REF), rel=1e-3)
    # the injection passes less of it with a weaker pull
    assert noise.path_term(shifts, sweep, densities, 0.5)[0] < found


def test_path_term_fails_when_no_kick_moved_the_pulse():
    shifts, sweep, densities = shifts_and_densities(0.0)
    with pytest.raises(MeasureError):
        noise.path_term(shifts, sweep, densities, 0.5)
    shifts, sweep, densities = shifts_and_densities(0.3e-12)
    with pytest.raises(jitter.BudgetError):
        noise.path_term(shifts, sweep, densities[:-1], 0.5)


def test_oscillator_term_of_white_noise_alone():
    sweep = np.geomspace(1e4, 1e10, 25)
    phases = np.arange(24) / 24
    h = 1e11 * np.cos(2 * np.pi * phases)
    signs = np.sign(np.sin(2 * np.pi * phases) + 1e-9)
    densities = {"onoise_spectrum": np.full((24, 25), 1e-22),
                 "onoise_r.xline.r1p": np.full((24, 25), 1e-22)}
    offsets, free, locked, groups, rms = noise.oscillator_term(sweep, densities, h, signs, 4e9, 0.5)
    assert free == pytest.approx(0.5 * 1e22 * 1e-22 / (2 * np.pi * offsets) ** 2, rel=1e-6)
    assert locked == pytest.approx(free * jitter.injection_highpass(offsets, 0.5, noise.F_REF), rel=1e-9)
    assert set(groups) == {"carrier band", "line"}
    assert rms == pytest.approx(jitter.band_rms(offsets, locked) / (2 * np.pi * 4e9), rel=1e-9)


def test_steered_and_grouped_names():
    assert noise.steered("onoise.m.xcore.xmtail.msky130_fd_pr__pfet_01v8_lvt")
    assert noise.steered("onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt")
    assert not noise.steered("onoise.m.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt")
    assert noise.group_of("onoise_r.xline.r1p") == "line"
    assert noise.group_of("onoise.m.xfine.xm1.m") == "banks"
    assert noise.group_of("onoise.m.xsomething.m") == "other"


RESISTORS = """Two resistors' thermal noise at their junction
Vinput input 0 dc 0 ac 1
R1 input out 1k
R2 out 0 1k
.control
noise v(out) vinput dec 1 1e3 1e6
setplot noise1
wrdata noise.txt onoise_spectrum
quit
.endc
.end
"""


def test_noise_points_run_each_point_from_one_deck(tmp_path, monkeypatch):
    # 4kT of the two resistors in parallel, at 27 C
    four_kt = 4 * 1.380649e-23 * 300.15
    points = [(name, [f"alter r2 = {value}"]) for name, value in (("high", "3k"), ("low", "1k"), ("again", "3k"))]
    for jobs in ("1", "2"):
        monkeypatch.setenv("TURVANE_JOBS", jobs)
        folders = noise.noise_points(RESISTORS, tmp_path / jobs, points)
        assert folders == [tmp_path / jobs / name for name, _ in points]
        for folder, parallel in zip(folders, (750.0, 500.0, 750.0)):
            table = noise.spice.read_table(folder / "noise.txt")
            assert table["onoise_spectrum"] ** 2 == pytest.approx(four_kt * parallel, rel=2e-3)


def test_noise_points_fail_on_a_bad_point_or_deck(tmp_path):
    with pytest.raises(noise.spice.SimulationError, match="nosuch"):
        noise.noise_points(RESISTORS, tmp_path / "bad", [("good", ["alter r2 = 2k"]), ("bad", ["alter nosuch = 1"])])
    with pytest.raises(noise.spice.SimulationError, match="control block"):
        noise.noise_points(RESISTORS.replace(".control\n", ""), tmp_path / "garbled", [("one", [])])
