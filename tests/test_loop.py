import importlib
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from turvane.measure import MeasureError  # noqa: E402


def square(t, edges, width):
    """1.8 V pulses of the given width starting at each edge."""
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = 1.8
    return v


def table(sample_delay, pulse_delay):
    t = np.arange(0, 40e-9, 1e-12)
    refs = np.arange(4) * 8e-9 + 1e-9
    return {"time": t, "v(ref_src)": square(t, refs, 4e-9), "v(samp_clk)": square(t, refs + sample_delay, 2e-9)}, refs + pulse_delay


def test_margin_is_pulse_after_sample():
    data, centres = table(600e-12, 900e-12)
    assert loop.margin_of(data, centres, 1.8) == pytest.approx(300e-12, abs=2e-12)


def test_margin_is_negative_when_the_pulse_leads():
    data, centres = table(900e-12, 600e-12)
    assert loop.margin_of(data, centres, 1.8) == pytest.approx(-300e-12, abs=2e-12)


def test_margin_picks_the_smallest():
    data, centres = table(600e-12, 900e-12)
    centres = centres + np.array([0, -100e-12, 0, -50e-12])
    assert loop.margin_of(data, centres, 1.8) == pytest.approx(200e-12, abs=2e-12)
    assert loop.margin_of(data, centres[::-1][np.argsort(centres[::-1])], 1.8) == pytest.approx(200e-12, abs=2e-12)


def test_correction_sign():
    check = np.arange(6) * 8e-9
    phase = np.array([10, 10, 13, 11, 10.5, 10.2]) * 1e-12
    assert loop.correction_sign(check, phase, [check[1]], 1) == 1
    assert loop.correction_sign(check, phase, [check[1]], -1) == 0
    assert loop.correction_sign(check, -phase, [check[1]], -1) == 1
    running = np.array([10, 10, 13, 15, 17, 19]) * 1e-12
    assert loop.correction_sign(check, running, [check[1]], 1) == 0


def test_correction_sign_takes_pulses_skipped_in_a_row_as_one_gate():
    check = np.arange(7) * 8e-9
    phase = np.array([10, 10, 12, 14, 12, 11, 10.5]) * 1e-12
    assert loop.correction_sign(check, phase, [check[2], check[1]], 1) == 1
    assert loop.correction_sign(check, phase, [check[1], check[2]], -1) == 0
    # read as two gates, the second skipped pulse's drift would look like a wrong correction
    assert loop.correction_sign(check, phase, [check[1]], 1) == 0
    running = np.array([10, 10, 12, 14, 16, 18, 20]) * 1e-12
    assert loop.correction_sign(check, running, [check[1], check[2]], 1) == 0


def test_correction_sign_needs_a_skipped_pulse_inside():
    check = np.arange(6) * 8e-9
    with pytest.raises(MeasureError, match="no pulse was skipped"):
        loop.correction_sign(check, np.zeros(6), [], 1)
    with pytest.raises(MeasureError, match="too near the end"):
        loop.correction_sign(check, np.zeros(6), [check[4]], 1)


class FakeCorner:
    vdd = 1.8

    def includes(self, *more):
        return ".include header"


def test_settle_deck_takes_every_fitted_parameter():
    fitted = {key: 1.0 for key in ("f_zero", "coarse_zero", "fine_zero", "fine_slope", "coarse_slope", "c_offset", "c_sin",
                                   "c_cos", "c_offset_boost", "c_sin_boost", "c_cos_boost", "width", "div2_delay",
                                   "div2_cm", "div2_amp", "tank_cm")}
    values = loop.settle_values(fitted, 14, 30, 96, 0.1, 1e-6)
    text = loop.spice.compose(loop.SETTLE_DECK, FakeCorner(), values)
    assert ".param coarse=14 fine=30 trim=96 " in text
    assert "theta_start=0.1" in text and "stop=1e-06" in text
    assert "$ROOT" not in text and str(loop.COSIM) in text


def test_fit_and_transistor_decks_take_the_run_parameters():
    text = loop.spice.compose(loop.FIT_DECK, FakeCorner(), {"coarse": 3, "fine": 60, "trim": 255, "inj_on": 0,
                                                             "f_ref": 1.26e8, "ref_delay": 7.6e-8, "stop": 7.8e-8,
                                                             "step": 5e-12})
    assert ".param coarse=3 fine=60 trim=255 inj_on=0 boost=1 f_ref=126000000" in text
    text = loop.spice.compose(loop.TRANSISTOR_DECK, FakeCorner(), {"coarse": 3, "fine": 60, "trim": 7,
                                                                    "rst_release": 4e-8, "tank_cm": 0.61})
    assert ".param coarse=3 fine=60 trim=7 rst_release=4e-08" in text and "tank_cm=0.61" in text


def fake_runs(monkeypatch, frequency_of):
    """Replace the oscillator runs by sines at frequency_of(code), recording each run's step."""
    steps = []

    def run_code(corner, folder, code, settle, window, step, dvdd=0.0):
        steps.append(step)
        t = np.arange(settle, settle + window, step)
        v = np.sin(2 * np.pi * frequency_of(code) * t)
        return {"time": t, "v": v, "i": np.full(t.size, -2.5e-3), "s": np.full(t.size, 1.2)}, "fake.txt"

    monkeypatch.setattr(loop.tank, "run_code", run_code)
    return steps


def test_zero_code_uses_the_decks_step_and_finds_the_nearest_code(monkeypatch):
    # 4.4 GHz at coarse 0, 25 MHz a coarse code and 0.6 MHz a fine code: 4.000 GHz lies at coarse 15, fine 41.67
    steps = fake_runs(monkeypatch, lambda code: 4.4e9 - 25e6 * code[0] - 0.6e6 * code[1])
    zero = loop.zero_code(FakeCorner(), Path("unused"))
    assert (zero["coarse_zero"], zero["fine_zero"]) == (15, 42)
    assert zero["fine_slope"] == pytest.approx(-0.6e6, rel=1e-3)
    assert zero["f_search"] == pytest.approx(4.4e9 - 25e6 * 15 - 0.6e6 * 42, rel=1e-6)
    assert steps and all(step == loop.STEP for step in steps)


def test_zero_code_moves_the_coarse_code_when_the_fine_span_misses(monkeypatch):
    # a bent coarse curve, so the first estimate lands one code off
    fake_runs(monkeypatch, lambda code: 4.4e9 - 25e6 * code[0] - 0.3e6 * code[0] ** 2 + 4e6 * (code[0] > 11) - 0.5e6 * code[1])
    zero = loop.zero_code(FakeCorner(), Path("unused"))
    found = 4.4e9 - 25e6 * zero["coarse_zero"] - 0.3e6 * zero["coarse_zero"] ** 2 + 4e6 * (zero["coarse_zero"] > 11) \
        - 0.5e6 * zero["fine_zero"]
    assert abs(found - loop.TARGET) <= 0.25e6 + 1


def test_landing_puts_the_pulse_at_the_lock_phase_of_its_code():
    # the tank of the landing run, two fine codes slower than the zero code, read up to 0.4 ns before the pulse
    f_zero, slope, start, arrival = 4.0002e9, -0.5e6, 0.137, 71.3e-9
    frequency = f_zero + 2 * slope
    crossings = (np.arange(16) / 2 - start) / frequency + 67e-9
    terms = (0.004, -0.06, 0.015)
    fitted = {"f_zero": f_zero, "fine_slope": slope, "coarse_slope": -20e6, "fine_zero": 30, "coarse_zero": 14,
              "c_offset_boost": terms[0], "c_sin_boost": terms[1], "c_cos_boost": terms[2], "lock_phase": 0.31}
    shift, wanted = loop.landing(fitted, 14, 32, crossings, arrival)
    assert 0 <= shift < 0.5 / frequency
    # the shifted pulse finds the tank at the wanted phase
    phase = ((arrival + shift - 67e-9) * frequency + start) % 0.5
    assert loop.injection.wrap(phase - wanted) == pytest.approx(0.0, abs=1e-6)
    # two codes slower means a drift the pulse must undo, so the lock moves along the curve
    moved = loop.injection.stable_phase(terms, (f_zero + 2 * slope - loop.TARGET) / loop.F_REF) \
        - loop.injection.stable_phase(terms, (f_zero - loop.TARGET) / loop.F_REF)
    assert loop.injection.wrap(wanted - 0.31 - moved) == pytest.approx(0.0, abs=1e-9)


def test_landing_fails_without_enough_crossings():
    fitted = {"f_zero": 4e9, "fine_slope": -0.5e6, "coarse_slope": -20e6, "fine_zero": 30, "coarse_zero": 14,
              "c_offset_boost": 0.004, "c_sin_boost": -0.06, "c_cos_boost": 0.015, "lock_phase": 0.31}
    with pytest.raises(loop.measure.MeasureError):
        loop.landing(fitted, 14, 32, np.array([1e-9, 1.125e-9]), 2e-9)

def dump(changes):
    """An eprvcd-style dump of inj_en and sync_req from [(seconds, inj_en level)]."""
    lines = ["$timescale 1 fs $end", "$var wire 1 ! inj_en $end", '$var wire 1 " sync_req $end',
             "$enddefinitions $end", "$dumpvars", '0"']
    for time, level in changes:
        lines += [f"#{round(time * 1e15)}", f"{level}!"]
    return "\n".join(lines) + "\n"


class EnableRun:
    """A paused run whose logic raises inj_en at a set time."""

    def __init__(self, rise):
        self.rise = rise
        self.pauses = []

    def advance(self, until):
        self.pauses.append(until)

    def command(self, text):
        path = Path(text.split(" > ")[1])
        seen = [(0.0, 0)] + ([(self.rise, 1)] if self.rise < self.pauses[-1] else [])
        path.write_text(dump(seen))


def test_first_rise_reads_the_first_high_level(tmp_path):
    (tmp_path / "a.vcd").write_text(dump([(0.0, 0), (62.9e-9, 1), (80e-9, 0), (90e-9, 1)]))
    assert loop.first_rise(tmp_path / "a.vcd") == pytest.approx(62.9e-9)
    (tmp_path / "b.vcd").write_text(dump([(0.0, 0)]))
    assert loop.first_rise(tmp_path / "b.vcd") is None


def test_first_rise_refuses_a_dump_without_the_node(tmp_path):
    (tmp_path / "a.vcd").write_text(dump([(0.0, 0)]).replace("inj_en", "inj_boost"))
    with pytest.raises(loop.vcd.VcdError):
        loop.first_rise(tmp_path / "a.vcd")
    (tmp_path / "b.vcd").write_text("garbled\n")
    with pytest.raises(loop.vcd.VcdError):
        loop.first_rise(tmp_path / "b.vcd")


@pytest.mark.parametrize("edge", [8, 9])
def test_enabled_edge_lands_on_the_runs_own_first_enabled_pulse(tmp_path, edge):
    # inj_en rises 0.9 ns after the edge before, as in the ff_cold runs
    run = EnableRun(loop.reference_edge(edge - 1) + 0.9e-9)
    assert loop.enabled_edge(run, tmp_path / "enabled.vcd", 12) == edge
    assert run.pauses[-1] == pytest.approx(loop.reference_edge(edge) - loop.LANDING_LEAD)
    assert len(run.pauses) == edge


def test_enabled_edge_fails_when_the_logic_starts_too_early_or_never(tmp_path):
    with pytest.raises(loop.spice.SimulationError):
        loop.enabled_edge(EnableRun(loop.reference_edge(0) + 0.9e-9), tmp_path / "enabled.vcd", 12)
    with pytest.raises(loop.spice.SimulationError):
        loop.enabled_edge(EnableRun(loop.reference_edge(12) + 0.9e-9), tmp_path / "enabled.vcd", 12)


def test_acquire_boost_follows_the_logic_reset_value():
    package = (loop.spice.ROOT / "rtl" / "tvn_pkg.sv").read_text()
    match = re.search(r"AcquireBoost\s*=\s*1'b([01])", package)
    assert match, "tvn_pkg.sv defines no AcquireBoost"
    assert loop.ACQUIRE_BOOST == int(match.group(1))


def linear_tank(fine_step):
    """Frequency of a code: 4.4 GHz at coarse 0, 25 MHz a coarse code and fine_step (Hz) a fine code."""
    return lambda code: 4.4e9 - 25e6 * code[0] - fine_step * code[1]


def counted(frequency_of):
    calls = []

    def frequency(*codes):
        calls.extend(codes)
        return [frequency_of(code) for code in codes]

    return frequency, calls


@pytest.mark.parametrize("fine_step, fine", [(0.6e6, 42), (0.61e6, 41)])
def test_nearest_code_takes_the_nearer_of_the_bracketing_pair(fine_step, fine):
    # 4.000 GHz lies at coarse 15 and fine 41.67 (nearer 42) or 40.98 (nearer 41)
    frequency, calls = counted(linear_tank(fine_step))
    zero = loop.nearest_code(frequency)
    assert (zero["coarse_zero"], zero["fine_zero"]) == (15, fine)
    assert zero["fine_slope"] == pytest.approx(-fine_step, rel=1e-6)
    assert zero["coarse_slope"] == pytest.approx(-25e6, rel=1e-6)
    assert len(set(calls)) <= 7


def test_nearest_code_moves_the_coarse_code_past_a_fine_end():
    # a 25 MHz jump from coarse 16 on bends the sweep, so the search starts at coarse 14, whose last fine code
    # is still 18.5 MHz above 4.000 GHz, and finds it at coarse 15, fine 50
    frequency, calls = counted(lambda code: 4.4e9 - 25e6 * code[0] - 0.5e6 * code[1] - 25e6 * (code[0] >= 16))
    zero = loop.nearest_code(frequency)
    assert (zero["coarse_zero"], zero["fine_zero"]) == (15, 50)
    assert {code[0] for code in calls if code[1] != 32} == {14, 15}


def test_nearest_code_refuses_a_fine_code_that_raises_the_frequency():
    frequency, _ = counted(lambda code: 4.4e9 - 25e6 * code[0] + 0.6e6 * code[1])
    with pytest.raises(loop.spice.SimulationError, match="does not lower"):
        loop.nearest_code(frequency)


def test_nearest_code_refuses_a_band_that_misses_the_target():
    frequency, _ = counted(lambda code: 3.0e9 - 25e6 * code[0] - 0.6e6 * code[1])
    with pytest.raises(loop.spice.SimulationError, match="reaches"):
        loop.nearest_code(frequency)
    # fine spans of 19 MHz leave a gap at 4.000 GHz between coarse 14 and 15
    frequency, _ = counted(lambda code: 4.4e9 - 25e6 * code[0] - 0.3e6 * code[1] - 30e6 * (code[0] >= 15))
    with pytest.raises(loop.spice.SimulationError, match="spans"):
        loop.nearest_code(frequency)


def stepped_table(frequency, centres, jumps):
    """Time, tank and 45 ps injection pulses at centres, with the tank's phase jumping just after each pulse."""
    t = np.arange(0, 60e-9, 1e-12)
    phase = frequency * t + 0.1
    pulse = np.zeros_like(t)
    for centre, jump in zip(centres, jumps):
        phase = phase + np.where(t > centre + 20e-12, jump, 0.0)
        pulse[np.abs(t - centre) < 22.5e-12] = 1.8
    return {"time": t, "v(inj_pulse)": pulse, "v(tank_p)-v(tank_n)": np.sin(2 * np.pi * phase)}


def test_step_response_reads_the_lock_pulse_and_the_pulses_after_the_step(monkeypatch):
    monkeypatch.setattr(loop, "STEP_PULSES", 3)
    centres = np.array([3e-9, 11e-9, 18.988e-9, 26.988e-9, 34.988e-9])
    jumps = [0.0, 0.01, 0.03, 0.02, 0.01]
    table = stepped_table(4e9, centres, jumps)
    lock, after = loop.step_response(table, 1.8, 4e9, 13e-9)
    expected = (4e9 * centres + 0.1 + np.concatenate([[0], np.cumsum(jumps)[:-1]])) % 0.5
    assert lock == pytest.approx(expected[1], abs=1e-4)
    assert after == pytest.approx(expected[2:], abs=1e-4)
    with pytest.raises(MeasureError, match="after it"):
        loop.step_response(table, 1.8, 4e9, 20e-9)


@pytest.mark.parametrize("corner, side", [("tt", "early"), ("ff_cold", "early"), ("ss_hot", "early")])
def test_start_side_follows_the_corner(corner, side):
    assert loop.start_side(corner, {}) == side


def test_start_side_takes_either_side_by_name_and_refuses_others():
    assert loop.start_side("ss_hot", {"TURVANE_LOOP_START": "early"}) == "early"
    assert loop.start_side("tt", {"TURVANE_LOOP_START": "late"}) == "late"
    with pytest.raises(loop.spice.SimulationError, match="not one of"):
        loop.start_side("tt", {"TURVANE_LOOP_START": "sideways"})


def test_early_start_is_above_and_ahead_of_the_lock_and_late_the_opposite():
    # a higher fine code is a slower tank, and an early pulse finds the tank at a smaller phase
    assert loop.STARTS["early"] == (2, -0.125)
    assert loop.STARTS["late"] == (-2, 0.125)


@pytest.mark.parametrize("f_ref", ["122.5e6", "125e6", "127.5e6"])
def test_stops_follow_the_reference_and_miss_its_edges(monkeypatch, f_ref):
    monkeypatch.setenv("TURVANE_F_REF", f_ref)
    module = importlib.reload(loop)
    try:
        assert module.T_REF == pytest.approx(1 / float(f_ref))
        for stop in (module.SETTLE_STOP, module.SETTLE_PRE):
            # the deck's source rises at ref_delay and falls half a period later, each edge 100 ps long
            place = (stop - module.SETTLE_REF_DELAY) % (module.T_REF / 2)
            assert 0.2e-9 < place < module.T_REF / 2 - 0.2e-9
        assert module.SETTLE_STOP - module.SETTLE_REF_DELAY == pytest.approx(324.25 * module.T_REF)
        # the fit run's source rises at FIRST_EDGE, and the steps move it by 12.5 ps at most
        for stop in (module.STEP_PAUSE, module.STEP_STOP):
            place = (stop - module.FIRST_EDGE) % (module.T_REF / 2)
            assert 0.2e-9 < place < module.T_REF / 2 - 0.2e-9
        assert module.LANDING_LEAD == pytest.approx(module.T_REF / 40)
    finally:
        monkeypatch.delenv("TURVANE_F_REF")
        importlib.reload(loop)


@pytest.mark.parametrize("f_ref", ["122.5e6", "125e6", "127.5e6"])
def test_transistor_stop_covers_every_landing_that_the_settling_start_allows(monkeypatch, f_ref):
    monkeypatch.setenv("TURVANE_F_REF", f_ref)
    module = importlib.reload(loop)
    try:
        stop = module.transistor_stop()
        tank_half_cycle = 0.5 / module.TARGET
        for arrival in (module.reference_edge(1) + 0.3e-9, module.SETTLE_PRE - 1e-12):
            # the settling start's first pulse, the edge it follows, and the last edge the landing may take
            edge = int(np.floor((arrival - module.SETTLE_REF_DELAY) / module.T_REF))
            delay = arrival - module.reference_edge(edge)
            last = edge + module.LANDING_SPAN
            assert last <= module.LANDING_LAST
            end = module.reference_edge(last) + delay + tank_half_cycle + (module.TRANSISTOR_CYCLES + 0.125) * module.T_REF
            assert end < stop
        # the latest pulse sits one edge before SETTLE_PRE, so one cycle less would miss it
        assert module.reference_edge(module.LANDING_LAST - module.LANDING_SPAN + 1) > module.SETTLE_PRE
        assert stop - module.reference_edge(module.LANDING_LAST) < (module.TRANSISTOR_CYCLES + 2) * module.T_REF
    finally:
        monkeypatch.delenv("TURVANE_F_REF")
        importlib.reload(loop)


def fake_transistor(corner, folder, coarse, fine, trim, ready):
    figures, arrival = ready()
    return {"codes": (coarse, fine, trim), "arrival": arrival, "f_zero": figures["f_zero"]}


def test_transistor_process_takes_the_landing_in_and_gives_the_figures_back(monkeypatch):
    monkeypatch.setattr(loop, "transistor", fake_transistor)
    run = loop.TransistorProcess(None, None, 11, 40, 96)
    run.land({"f_zero": 4.0005e9}, 7.8e-8)
    assert run.result() == {"codes": (11, 40, 96), "arrival": 7.8e-8, "f_zero": 4.0005e9}


def test_transistor_process_fails_when_the_landing_fails(monkeypatch):
    monkeypatch.setattr(loop, "transistor", fake_transistor)
    run = loop.TransistorProcess(None, None, 11, 40, 96)
    run.fail(ValueError("the settling start found no pulse"))
    with pytest.raises(loop.spice.SimulationError, match="no landing.*no pulse"):
        run.result()


def test_transistor_process_fails_when_the_process_dies(monkeypatch):
    monkeypatch.setattr(loop, "transistor", lambda *arguments: os._exit(3))
    run = loop.TransistorProcess(None, None, 11, 40, 96)
    with pytest.raises(loop.spice.SimulationError, match="exit code 3"):
        run.result()


def test_settle_and_transistor_decks_take_the_reference_frequency():
    for deck in (loop.SETTLE_DECK, loop.TRANSISTOR_DECK):
        text = loop.spice.compose(deck, FakeCorner(), {"f_ref": 1.225e8})
        assert "f_ref=122500000 " in text
        assert "PULSE({vdd} 0 {ref_delay-0.5/f_ref} 100p 100p {0.5/f_ref-100p} {1/f_ref})" in text


class DeckCorner:
    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.header.write_text(".lib models tt\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("\n".join(path.read_text() for path in sorted((loop.spice.ROOT / "cells").glob("*.spice"))))

    def includes(self, *more):
        return f'.include "{self.header}"\n.include "{self.netlist}"'


def test_transistor_deck_devices_cover_every_block_and_the_logic_buffers(tmp_path):
    deck = loop.spice.compose(loop.TRANSISTOR_DECK, DeckCorner(tmp_path), {})
    found, nodes = loop.deck_devices(deck, DeckCorner(tmp_path))
    blocks = {path.split(".")[1] for path, _ in found if path.startswith("xtop.")}
    assert blocks == {"xbias", "xrefbuf", "xsamptrim", "xinj", "xcore", "xcoarse", "xfine", "xdiv2", "xdiv4", "xdiv8",
                      "xdiv16", "xdiv32", "xdiv64", "xretime", "xbbpd", "xoutbuf"}
    assert {"xbuf_fine5.x0", "xbuf_trim0.x5", "xbuf_inj_en.x3"} <= {path for path, _ in found}
    assert "xtop.tank_p" in nodes and "xbuf_fine5.a_27_47#" in nodes and "0" not in nodes


def test_transistor_deck_and_session_take_the_same_fallback_operating_point():
    text = loop.TRANSISTOR_DECK.read_text()
    found = re.findall(r"^optran 1 1 1 (\S+) (\S+) 0$", text, re.M)
    assert found == [("10p", "2n")]
    assert (loop.TRANSIENT_OP_STEP, loop.TRANSIENT_OP_STOP) == (10e-12, 2e-9)

def oscillator(**changes):
    """Fitted oscillator 0.3 of a 0.8 MHz fine step above 32 times the reference at its zero code."""
    figures = {"f_zero": loop.TARGET + 0.24e6, "fine_slope": -0.8e6, "coarse_slope": -20e6, "fine_zero": 30,
               "coarse_zero": 14}
    figures.update(changes)
    return figures


def test_final_distance_of_the_zero_code_and_its_neighbours():
    assert loop.final_distance(oscillator(), 14, 30) == pytest.approx(0.3, abs=1e-9)
    # one code up lowers the frequency past the target, one code down moves it further above
    assert loop.final_distance(oscillator(), 14, 31) == pytest.approx(0.7, abs=1e-9)
    assert loop.final_distance(oscillator(), 14, 29) == pytest.approx(1.3, abs=1e-9)


def test_final_distance_takes_the_coarse_code_at_its_own_slope():
    # a coarse code up is 25 fine codes at these slopes
    assert loop.final_distance(oscillator(), 15, 5) == pytest.approx(0.3, abs=1e-9)
    assert loop.final_distance(oscillator(), 13, 30) == pytest.approx(25.3, abs=1e-9)


@pytest.mark.parametrize("changes", [{"fine_slope": 0.0}, {"fine_slope": float("nan")}, {"f_zero": float("nan")},
                                     {"coarse_slope": float("inf")}])
def test_final_distance_refuses_a_garbled_fit(changes):
    with pytest.raises(MeasureError):
        loop.final_distance(oscillator(**changes), 14, 30)


def test_final_distance_needs_every_figure():
    figures = oscillator()
    del figures["coarse_slope"]
    with pytest.raises(KeyError):
        loop.final_distance(figures, 14, 30)


def test_phase_hold_reads_a_lock_phase_across_the_half_cycle_wrap():
    # 0.1 to 0.2 degrees, then 3 degrees earlier, which reads 177 degrees modulo a half cycle
    degrees = np.array([0.1, 0.1, 0.15, 0.18, 177.04, 178.78, 179.56, 179.91])
    assert loop.phase_hold(degrees / 360) * 360 == pytest.approx(2.965, abs=0.01)


@pytest.mark.parametrize("phases", [[0.01, 0.01, 0.03], [0.03, 0.01, 0.01]])
def test_phase_hold_is_the_same_in_either_order(phases):
    assert loop.phase_hold(np.array(phases)) == pytest.approx(0.02)


def test_phase_hold_catches_a_half_width_error():
    # a spread of 0.04 cycles around the median reads 0.04, not 0.02 or 0.08
    assert loop.phase_hold(np.array([0.10, 0.14, 0.06])) == pytest.approx(0.04)


@pytest.mark.parametrize("phases", [[], [0.1, np.nan]])
def test_phase_hold_refuses_missing_phases(phases):
    with pytest.raises(MeasureError):
        loop.phase_hold(np.array(phases, dtype=float))
