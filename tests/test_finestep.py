import importlib.util
from pathlib import Path

import numpy as np
import pytest

from turvane import finestep, jitter

CASES = Path(__file__).resolve().parent / "cases" / "finestep"

_spec = importlib.util.spec_from_file_location("noise_bench",
                                               Path(__file__).resolve().parent.parent / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)

BENCH_OUTPUT = """finestep.start 12.806150 11 40 138
finestep.change 812.500000 11 41 137
finestep.change 2712.250000 11 40 138
finestep.end 20000.004000 11 40 138
finestep.changes = 2
finestep.outside_locked_cycles = 0
"""


def frequency_of(coarse, fine):
    return 3.9e9 + coarse * 21e6 + fine * 0.8e6


def test_known_record_reads_back():
    record = finestep.read_record(CASES / "known.txt")
    assert record["constant"] == {"start": (11, 40), "changes": [], "length_s": pytest.approx(20e-3)}
    assert record["drift"]["changes"] == [(pytest.approx(5e-3), 11, 41), (pytest.approx(15e-3), 11, 40)]


def test_phase_steps_have_size_and_sign_of_each_change():
    record = finestep.read_record(CASES / "known.txt")
    times, sizes = finestep.phase_steps(record["drift"], frequency_of, 3.5e-12 / 0.8e6)
    assert times == pytest.approx([5e-3, 15e-3])
    assert sizes == pytest.approx([3.5e-12, -3.5e-12])


def test_fine_step_term_is_the_square_pulse_and_takes_the_larger_case():
    record = finestep.read_record(CASES / "known.txt")
    terms, worst = finestep.fine_step_term(record, frequency_of, 3.5e-12 / 0.8e6)
    expected = jitter.step_sequence([5e-3, 15e-3], [3.5e-12, -3.5e-12], 20e-3)
    assert terms["constant"] == 0.0
    assert terms["drift"] == pytest.approx(expected)
    assert worst == pytest.approx(expected)
    swapped = {"constant": record["drift"], "drift": record["constant"]}
    assert finestep.fine_step_term(swapped, frequency_of, 3.5e-12 / 0.8e6)[1] == pytest.approx(expected)
    doubled = finestep.fine_step_term(record, frequency_of, 7e-12 / 0.8e6)[1]
    assert doubled == pytest.approx(2 * expected)


def test_bench_output_round_trips_through_the_record(tmp_path):
    sequence = finestep.parse_bench(BENCH_OUTPUT, 20000.0)
    assert sequence["start"] == (11, 40, 138)
    assert sequence["changes"][0] == (812.5, 11, 41, 137)
    path = tmp_path / "record.txt"
    path.write_text(finestep.format_record(["test"], {"constant": sequence, "drift": sequence}, 20000.0))
    record = finestep.read_record(path)
    assert record["drift"]["changes"][1] == (pytest.approx(2712.25e-6), 11, 40)
    assert record["constant"]["length_s"] == pytest.approx(20000.004e-6)


@pytest.mark.parametrize("text", [
    BENCH_OUTPUT.replace("finestep.end 20000.004000 11 40 138\n", ""),
    BENCH_OUTPUT.replace("20000.004000", "900.0"),
    BENCH_OUTPUT.replace("finestep.change 812.500000 11 41 137", "finestep.change 812.5 eleven 41 137"),
    "finestep.error no LOCKED within 40 us of enable\n" + BENCH_OUTPUT,
    "",
])
def test_incomplete_or_garbled_bench_output_fails(text):
    with pytest.raises(finestep.RecordError):
        finestep.parse_bench(text, 20000.0)


def garble(tmp_path, old, new):
    path = tmp_path / "record.txt"
    path.write_text((CASES / "known.txt").read_text().replace(old, new))
    return path


@pytest.mark.parametrize("old,new", [
    ("drift change 5000.000000 11 41 137", "drift change 5000.000000 11 41"),
    ("drift change 5000.000000 11 41 137", "drift change 5e3ms 11 41 137"),
    ("drift change 15000.000000 11 40 138", "drift change 4000.000000 11 40 138"),
    ("drift end 20000.000000 11 40 138\n", ""),
    ("constant start 0.000000 11 40 138\n", ""),
    ("case event time_us coarse fine trim\n", ""),
    ("drift change 5000.000000", "drift jump 5000.000000"),
    ("drift end 20000.000000 11 40 138", "drift end 20000.000000 11 40 138\ndrift change 21000.0 11 41 137"),
])
def test_garbled_record_fails(tmp_path, old, new):
    with pytest.raises(finestep.RecordError):
        finestep.read_record(garble(tmp_path, old, new))


def test_missing_record_fails(tmp_path):
    with pytest.raises(finestep.RecordError):
        finestep.read_record(tmp_path / "finestep_nokit.txt")


def test_noise_bench_reads_its_corner_record(tmp_path):
    path = tmp_path / "finestep_tt.txt"
    path.write_text((CASES / "known.txt").read_text())
    assert noise.recorded_sequence("tt", tmp_path)["drift"]["changes"][0][1:] == (11, 41)
    with pytest.raises(finestep.RecordError):
        noise.recorded_sequence("ss_hot", tmp_path)


def test_crossing_slope_of_a_known_sine():
    time = np.linspace(0, 2e-9, 20001)
    wave = 0.45 * np.sin(2 * np.pi * 2e9 * time + 0.1)
    assert finestep.crossing_slope(time, wave) == pytest.approx(0.45 * 2 * np.pi * 2e9, rel=1e-3)
    assert finestep.crossing_slope(time, -2 * wave) == pytest.approx(2 * 0.45 * 2 * np.pi * 2e9, rel=1e-3)
    with pytest.raises(finestep.RecordError):
        finestep.crossing_slope(time, np.abs(wave) + 0.1)


def test_integrated_noise_of_white_density():
    frequencies = np.geomspace(1e3, 1e13, 200001)
    density = np.full_like(frequencies, 4e-9)
    # a white density through an integration of T has a noise bandwidth of 1/(2 T)
    expected = 4e-9 * np.sqrt(1 / (2 * 10e-12))
    assert finestep.integrated_noise(frequencies, density, 10e-12) == pytest.approx(expected, rel=0.02)
    assert finestep.integrated_noise(frequencies, density, 40e-12) == pytest.approx(expected / 2, rel=0.02)
    with pytest.raises(finestep.RecordError):
        finestep.integrated_noise(frequencies[:100], density[:100], 10e-12)
    with pytest.raises(finestep.RecordError):
        finestep.integrated_noise(frequencies, -density, 10e-12)


def test_model_estimate_moves_the_phase_by_one_code_a_change():
    spec = importlib.util.spec_from_file_location("finestep_tool", Path(__file__).resolve().parent.parent / "tools" /
                                                  "finestep.py")
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    values = {"F_MID_GHZ": 3.89518, "COARSE_STEP_MHZ": 21.8326, "FINE_PER_COARSE": 30.3172,
              **{f"COARSE_BIT{bit}_UNITS": 2.0 ** (bit + 1) for bit in range(5)},
              **{f"FINE_BIT{bit}_UNITS": 2.0 ** bit for bit in range(6)},
              "CORR_OFFSET": 0.0320262, "CORR_SINE": -0.04242, "CORR_COSINE": -0.0315761}
    record = finestep.read_record(CASES / "known.txt")
    terms, worst, per_code = tool.model_term(values, record)
    pull = jitter.pull_at_lock((0.0320262, -0.04242, -0.0315761))
    assert 1e-12 < per_code < 10e-12
    assert pull == pytest.approx(4 * np.pi * np.sqrt(0.04242 ** 2 + 0.0315761 ** 2 - 0.0320262 ** 2))
    size = abs(tool.parameters.model_frequency({"f_mid_ghz": 3.89518, "coarse_step_mhz": 21.8326,
                                                "fine_per_coarse": 30.3172,
                                                "coarse_units": [2.0 ** (bit + 1) for bit in range(5)],
                                                "fine_units": [2.0 ** bit for bit in range(6)]}, 11, 41)
               - tool.parameters.model_frequency({"f_mid_ghz": 3.89518, "coarse_step_mhz": 21.8326,
                                                  "fine_per_coarse": 30.3172,
                                                  "coarse_units": [2.0 ** (bit + 1) for bit in range(5)],
                                                  "fine_units": [2.0 ** bit for bit in range(6)]}, 11, 40))
    expected = jitter.step_sequence([5e-3, 15e-3], [1.0, -1.0], 20e-3) * size / (125e6 * pull * 4e9)
    assert worst == pytest.approx(expected, rel=0.05)
    assert terms["constant"] == 0.0
