import importlib.util
from pathlib import Path

import numpy as np
import pytest

_root = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("trim_post", _root / "benches" / "trim_post.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)
_spec = importlib.util.spec_from_file_location("make_trim_deck", _root / "tools" / "make_trim_deck.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)


def ideal(code):
    return 150e-12 + 62.5e-12 * (code >> 6) + 1.5e-12 * (code & 63)


def test_ideal_trim_gives_its_steps():
    codes = list(range(256))
    figures = trim.trim_figures(codes, [ideal(code) for code in codes])
    assert figures["range_ps"] == pytest.approx(282.0)
    assert figures["delay0_ps"] == pytest.approx(150.0)
    assert figures["delay_max_ps"] == pytest.approx(432.0)
    assert figures["coarse_step_min_ps"] == pytest.approx(62.5)
    assert figures["coarse_step_max_ps"] == pytest.approx(62.5)
    assert figures["fine_carry_step_min_ps"] == pytest.approx(1.5)
    assert figures["fine_carry_step_max_ps"] == pytest.approx(1.5)
    assert figures["fine_mean_step_min_ps"] == pytest.approx(1.5)
    assert figures["fine_mean_step_max_ps"] == pytest.approx(1.5)
    assert figures["overlap_min_ps"] == pytest.approx(94.5 - 62.5)


def test_the_deck_codes_give_every_figure():
    codes = generator.CODES
    figures = trim.trim_figures(codes, [ideal(code) for code in codes])
    assert figures["range_ps"] == pytest.approx(282.0)
    assert figures["fine_carry_step_max_ps"] == pytest.approx(1.5)
    assert figures["overlap_min_ps"] == pytest.approx(94.5 - 62.5)


@pytest.mark.parametrize("small, large", [(60, 200), (200, 60)])
def test_worst_carry_steps_found_in_either_order(small, large):
    codes = generator.CODES
    delays = np.array([ideal(code) for code in codes])
    delays[np.array(codes) >= small] -= 1.0e-12
    delays[np.array(codes) >= large] += 2.0e-12
    figures = trim.trim_figures(codes, delays)
    assert figures["fine_carry_step_min_ps"] == pytest.approx(0.5)
    assert figures["fine_carry_step_max_ps"] == pytest.approx(3.5)


def test_steps_between_carries_are_left_out():
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[10:] -= 1.0e-12
    delays[230:] += 2.0e-12
    figures = trim.trim_figures(codes, delays)
    assert figures["fine_carry_step_min_ps"] == pytest.approx(1.5)
    assert figures["fine_carry_step_max_ps"] == pytest.approx(1.5)


def test_a_falling_step_shows_as_negative():
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[32:64] -= 2.0e-12
    assert trim.trim_figures(codes, delays)["fine_carry_step_min_ps"] == pytest.approx(-0.5)


@pytest.mark.parametrize("narrow, wide", [(0, 3), (3, 0)])
def test_mean_steps_take_each_coarse_code_span(narrow, wide):
    codes = generator.CODES
    delays = np.array([ideal(code) for code in codes])
    coarse = np.array(codes) >> 6
    fine = np.array(codes) & 63
    delays += np.where(coarse == narrow, -0.5e-12 * fine, 0) + np.where(coarse == wide, 1.5e-12 * fine, 0)
    figures = trim.trim_figures(codes, delays)
    assert figures["fine_mean_step_min_ps"] == pytest.approx(1.0)
    assert figures["fine_mean_step_max_ps"] == pytest.approx(3.0)


def test_coarse_steps_compare_equal_fine_codes():
    codes = generator.CODES
    delays = np.array([ideal(code) for code in codes])
    delays[np.isin(codes, [127, 128])] += 10e-12
    figures = trim.trim_figures(codes, delays)
    assert figures["coarse_step_min_ps"] == pytest.approx(52.5)
    assert figures["coarse_step_max_ps"] == pytest.approx(72.5)
    assert figures["fine_carry_step_min_ps"] == pytest.approx(1.5)
    assert figures["fine_carry_step_max_ps"] == pytest.approx(1.5)


@pytest.mark.parametrize("missing", [59, 199, 191])
def test_a_missing_carry_or_end_code_is_rejected(missing):
    codes = [code for code in generator.CODES if code != missing]
    with pytest.raises(trim.TrimError, match=f"code {missing} "):
        trim.trim_figures(codes, [ideal(code) for code in codes])


@pytest.mark.parametrize("coarse", [1, 3])
def test_overlap_takes_the_smallest_coarse_joint(coarse):
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[coarse * 64:] += 40e-12
    assert trim.trim_figures(codes, delays)["overlap_min_ps"] == pytest.approx(94.5 - 62.5 - 40.0)


def test_a_gap_between_coarse_codes_is_negative_overlap():
    codes = list(range(256))
    delays = np.array([ideal(code) for code in codes])
    delays[128:] += 50e-12
    assert trim.trim_figures(codes, delays)["overlap_min_ps"] < 0


def test_end_codes_are_required():
    with pytest.raises(trim.TrimError, match="255"):
        trim.trim_figures(list(range(255)), [ideal(code) for code in range(255)])


def test_codes_and_delays_must_pair():
    with pytest.raises(trim.TrimError, match="codes for"):
        trim.trim_figures([0, 255], [1e-10])


def test_edge_delays_pair_each_reference_edge():
    ref = np.array([1e-9, 9e-9, 17e-9])
    samp = ref + np.array([200e-12, 250e-12, 300e-12])
    assert trim.edge_delays(ref, samp) * 1e12 == pytest.approx([200, 250, 300])


def test_edge_delays_reject_a_swapped_edge():
    ref = np.array([1e-9, 9e-9, 17e-9])
    samp = ref - 100e-12
    with pytest.raises(trim.TrimError):
        trim.edge_delays(ref, samp)


def test_edge_delays_reject_a_missing_edge():
    ref = np.array([1e-9, 9e-9, 17e-9])
    with pytest.raises(trim.TrimError, match="no sample edge"):
        trim.edge_delays(ref, ref[:2] + 100e-12)


def test_decisions_take_the_slowest_cycle():
    samp = np.array([1e-9, 9e-9, 17e-9])
    early = samp + np.array([300e-12, 500e-12, 200e-12])
    assert trim.decisions(samp, early, [1, 0, 1], [1, 0, 1]) == (pytest.approx(500.0), 0)


def test_decisions_count_wrong_and_missing_cycles():
    samp = np.array([1e-9, 9e-9, 17e-9])
    early = np.array([1.3e-9, 17.2e-9])
    decide, wrong = trim.decisions(samp, early, [1, 1, 0], [1, 0, 0])
    assert decide == pytest.approx(300.0)
    assert wrong == 1


def test_decisions_need_matching_lengths():
    with pytest.raises(trim.TrimError):
        trim.decisions([1e-9, 9e-9], [1.2e-9], [1], [1, 0])


def bit_waves(time, codes, changes, vdd=1.8):
    """Bit waveforms that step to codes[i] at changes[i] with 50 ps edges, bit 0 first."""
    waves = []
    for bit in range(8):
        levels = np.array([vdd * ((code >> bit) & 1) for code in codes])
        wave = np.full(time.shape, levels[0])
        for change, before, after in zip(changes[1:], levels[:-1], levels[1:]):
            wave = np.where(time >= change + 50e-12, after, wave)
            ramp = (time > change) & (time < change + 50e-12)
            wave[ramp] = before + (after - before) * (time[ramp] - change) / 50e-12
        waves.append(wave)
    return waves


def test_codes_read_back_from_their_bits():
    time = np.arange(0, 40e-9, 10e-12)
    codes = [0, 0, 1, 128, 255]
    changes = [0, 6.5e-9, 14.5e-9, 22.5e-9, 30.5e-9]
    edges = np.array([1.3e-9, 9.3e-9, 17.3e-9, 25.3e-9, 33.3e-9])
    found = trim.applied_codes(time, bit_waves(time, codes, changes), edges, 1.8)
    assert list(found) == codes


def test_a_code_bit_moving_at_the_edge_is_rejected():
    time = np.arange(0, 20e-9, 10e-12)
    waves = bit_waves(time, [0, 5], [0, 9.3e-9 - 25e-12])
    with pytest.raises(trim.TrimError, match="bit 0"):
        trim.applied_codes(time, waves, np.array([1.3e-9, 9.3e-9]), 1.8)


def test_a_held_code_is_measured_in_its_last_cycle():
    assert list(trim.last_of_each([0, 0, 0, 1, 2, 64, 127, 127])) == [2, 3, 4, 5, 7]


def test_missing_waveform_file_says_so(tmp_path):
    with pytest.raises(trim.TrimError, match="can't read"):
        trim.read_wave(tmp_path / "trim.txt")


def test_waveform_without_a_column_is_rejected(tmp_path):
    path = tmp_path / "trim.txt"
    names = ["time"] + [name for name in trim.COLUMNS if name != "v(early)"]
    rows = np.zeros((200, len(names)))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join("0" for _ in names) for _ in rows) + "\n")
    with pytest.raises(trim.TrimError, match=r"v\(early\)"):
        trim.read_wave(path)


def test_garbled_waveform_row_is_rejected(tmp_path):
    path = tmp_path / "trim.txt"
    names = ["time", *trim.COLUMNS]
    lines = [" ".join(names)] + [" ".join(["1e-9"] * len(names))] * 150 + ["1e-9 nonsense"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError, match="can't read"):
        trim.read_wave(path)


def stepped(time, steps, first):
    """A waveform that starts at first and crosses to each new level at the step time with a 20 ps edge."""
    points, level = [(time[0], first)], first
    for when, after in steps:
        points += [(when - 10e-12, level), (when + 10e-12, after)]
        level = after
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


def test_whole_run_gives_the_figures_of_its_delays():
    vdd, period = 1.8, trim.PERIOD
    codes = [0, *generator.CODES]
    time = np.arange(0, len(codes) * period + 1e-9, 5e-12)
    refs = 1.3e-9 + period * np.arange(len(codes))
    samps = refs + np.array([ideal(code) for code in codes])
    signs = np.arange(len(codes)) % 2 == 0
    changes = [0.0] + list(refs[1:] - 2.5e-9)

    wave = {"time": time, "v(vdd)": np.full(time.shape, vdd)}
    wave["v(ref_buf)"] = stepped(time, sorted([(r, vdd) for r in refs] + [(r + 4e-9, 0) for r in refs]), 0)
    wave["v(samp_clk)"] = stepped(time, sorted([(s, vdd) for s in samps] + [(s + 2e-9, 0) for s in samps]), 0)
    wave["v(early)"] = stepped(time, [(s + 300e-12, vdd * sign) for s, sign in zip(samps, signs)], 0)
    half = [1e-3 if sign else -1e-3 for sign in signs]
    wave["v(div2_p)"] = stepped(time, list(zip(changes[1:], [1.35 + h for h in half[1:]])), 1.35 + half[0])
    wave["v(div2_n)"] = stepped(time, list(zip(changes[1:], [1.35 - h for h in half[1:]])), 1.35 - half[0])
    for bit, bits in enumerate(bit_waves(time, codes, changes, vdd)):
        wave[f"v(trim{bit})"] = bits

    figures = trim.analyse(wave)
    assert figures["delay0_ps"] == pytest.approx(150.0, abs=0.01)
    assert figures["range_ps"] == pytest.approx(282.0, abs=0.01)
    assert figures["fine_carry_step_min_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["coarse_step_max_ps"] == pytest.approx(62.5, abs=0.01)
    assert figures["overlap_min_ps"] == pytest.approx(94.5 - 62.5, abs=0.01)
    assert figures["decide_ps"] == pytest.approx(300.0, abs=0.01)
    assert figures["wrong_decisions"] == 0

    wave["v(early)"] = stepped(time, [(s + 300e-12, vdd * (not sign)) for s, sign in zip(samps, signs)], vdd)
    assert trim.analyse(wave)["wrong_decisions"] == len(codes) - 1


@pytest.mark.parametrize("kind, name", [(generator.TRIM, "trim.spice"), (generator.MODEL, "model_trim.spice")])
def test_the_committed_decks_are_the_generator_s(kind, name):
    assert generator.deck(kind) == (_root / "benches" / name).read_text()


def test_the_model_deck_s_codes_fit_the_trim_law():
    from turvane import parameters
    codes = generator.MODEL_CODES
    fixed, coarse, fine, misfit = parameters.trim_law(codes, [ideal(code) for code in codes])
    assert (fixed, coarse, fine) == pytest.approx((150e-12, 62.5e-12, 1.5e-12))
    assert misfit == pytest.approx(0, abs=1e-18)
