import numpy as np
import pytest

from turvane import parameters
from turvane.measure import MeasureError

F_MID = 3.9e9


def law(coarse_shares, fine_shares, middle=parameters.MIDDLE):
    """Frequencies of the flipped codes from a line law with the given shares per bit."""
    found = {}
    for coarse, fine in parameters.flipped_codes(middle):
        added = sum((((coarse >> bit) & 1) - ((middle[0] >> bit) & 1)) * share for bit, share in enumerate(coarse_shares))
        added += sum((((fine >> bit) & 1) - ((middle[1] >> bit) & 1)) * share for bit, share in enumerate(fine_shares))
        found[(coarse, fine)] = F_MID / np.sqrt(1 + added)
    return found


BINARY_COARSE = [0.006 * 2 ** bit for bit in range(5)]
BINARY_FINE = [0.00015 * 2 ** bit for bit in range(6)]


def test_a_binary_bank_gives_its_drawn_units():
    found = parameters.tank_parameters(law(BINARY_COARSE, BINARY_FINE))
    assert found["f_mid_ghz"] == pytest.approx(3.9)
    assert found["coarse_units"] == pytest.approx([2, 4, 8, 16, 32])
    assert found["fine_units"] == pytest.approx([1, 2, 4, 8, 16, 32])
    # one coarse code is 0.012 of the tank, and a fine code 0.00015
    assert found["coarse_step_mhz"] == pytest.approx(3900 * 0.006 * 31 / 62)
    assert found["fine_per_coarse"] == pytest.approx(0.006 / 0.00015)


def test_a_bit_at_the_wrong_weight_shows():
    shares = list(BINARY_COARSE)
    shares[2] *= 0.5
    found = parameters.tank_parameters(law(shares, BINARY_FINE))
    units = found["coarse_units"]
    assert units[2] / units[1] == pytest.approx(1.0)
    assert units[3] / units[1] == pytest.approx(4.0)


def test_the_model_gives_back_every_run():
    coarse = [0.0055, 0.0121, 0.0239, 0.0482, 0.0950]
    fine = [0.00016, 0.00029, 0.00061, 0.00118, 0.0024, 0.0047]
    frequencies = law(coarse, fine)
    found = parameters.tank_parameters(frequencies)
    for (c, f), frequency in frequencies.items():
        assert parameters.model_frequency(found, c, f) == pytest.approx(frequency, rel=1e-12)


def test_a_bit_that_raises_the_frequency_fails():
    frequencies = law(BINARY_COARSE, BINARY_FINE)
    frequencies[(16, 34)] = frequencies[(16, 32)] * 1.0001
    with pytest.raises(MeasureError, match="fine bit 1"):
        parameters.tank_parameters(frequencies)
    frequencies = law(BINARY_COARSE, BINARY_FINE)
    frequencies[(0, 32)] = frequencies[(16, 32)] * 0.99
    with pytest.raises(MeasureError, match="coarse bit 4"):
        parameters.tank_parameters(frequencies)


@pytest.mark.parametrize("value", [None, 0.0, float("nan")])
def test_a_missing_or_bad_frequency_fails(value):
    frequencies = law(BINARY_COARSE, BINARY_FINE)
    if value is None:
        del frequencies[(24, 32)]
    else:
        frequencies[(24, 32)] = value
    with pytest.raises(MeasureError):
        parameters.tank_parameters(frequencies)


def test_the_trim_law_is_recovered():
    codes = [0, 63, 64, 127, 128, 191, 192, 255]
    delays = [280e-12 + 110e-12 * (code >> 6) + 2.2e-12 * (code & 63) for code in codes]
    fixed, coarse, fine, misfit = parameters.trim_law(codes, delays)
    assert (fixed, coarse, fine) == pytest.approx((280e-12, 110e-12, 2.2e-12), rel=1e-9)
    assert misfit == pytest.approx(0, abs=1e-18)


def test_a_trim_law_misfit_is_reported():
    codes = [0, 63, 64, 127, 128, 191, 192, 255]
    delays = np.array([280e-12 + 110e-12 * (code >> 6) + 2.2e-12 * (code & 63) for code in codes])
    delays[5] += 8e-12
    assert parameters.trim_law(codes, delays)[3] > 4e-12


@pytest.mark.parametrize("codes, delays", [
    ([0, 63, 64], [1e-10, 2e-10]),
    ([0, 1, 2, 3], [1e-10, 1.1e-10, 1.2e-10, 1.3e-10]),
    ([0, 63, 64, 127], [3e-10, 2e-10, 4e-10, 3e-10]),
    ([0, 63, 64, 127], [1e-10, float("nan"), 2e-10, 3e-10]),
])
def test_a_bad_trim_set_fails(codes, delays):
    with pytest.raises(MeasureError):
        parameters.trim_law(codes, delays)


def test_delays_pair_each_edge_with_its_neighbour():
    starts = [0.0, 10.0, 20.0]
    ends = [3.0, 14.0, 29.0]
    assert parameters.delays_after(starts, ends, 5.0) == pytest.approx([3.0, 4.0])
    assert parameters.delays_before(ends, starts, 5.0) == pytest.approx([3.0, 4.0])
    assert parameters.delays_before([-1.0], starts, 5.0).size == 0


# A divider deck's table drawn from known delays: CML 160 ps, converter 140 ps, output buffer 115 ps,
# TSPC 120 ps rising and 130 ps falling, phase capture 300 ps rising and 340 ps falling after the div2 edge
# that first finds ref_buf high.
PERIOD = 250e-12
STEP = 1e-12
TIME = np.arange(0.0, 12e-9, STEP)


def square(events, low, high, ramp=10e-12):
    level = np.full(TIME.size, low)
    sign = 1.0
    for event in events:
        level += sign * (high - low) * np.clip((TIME - event) / ramp + 0.5, 0.0, 1.0)
        sign = -sign
    return level


def toggles(clock_rises, rise, fall, every=1, first=0):
    events, high = [], False
    for edge in clock_rises[first::every]:
        events.append(edge + (fall if high else rise))
        high = not high
    return np.array(events)


def divider_table(phase_rise=300e-12):
    rising = np.arange(0.0, TIME[-1], PERIOD)
    tank = np.sin(2 * np.pi * TIME / PERIOD)
    cml = rising + 160e-12
    div2 = cml + 140e-12
    table = {"time": TIME, "v(tank_p)-v(tank_n)": tank, "v(div2_p)-v(div2_n)": square(cml, -0.4, 0.4),
             "v(div2)": square(div2, 0.0, 1.8), "v(clk_out)": square(np.sort(np.concatenate(
                 [rising + 115e-12, rising + PERIOD / 2 + 115e-12])), 0.0, 1.8), "v(rst)": np.zeros(TIME.size)}
    clock = div2[::2]
    for name in ("v(div4)", "v(div8)", "v(div16)", "v(div32)", "v(clk_log)"):
        edges = toggles(clock, 120e-12, 130e-12)
        table[name] = square(edges, 0.0, 1.8)
        clock = edges[::2]
    # ref_buf rises 0.3 ns before every third div2 edge, and the phase bits move on that div2 edge
    references = div2[::2][2::3] - 0.3e-9
    table["v(ref_buf)"] = square(np.sort(np.concatenate([references, references + 0.75e-9])), 0.0, 1.8)
    retimed = div2[::2][2::3]
    table["v(phase0)"] = square(toggles(retimed, phase_rise, 340e-12), 0.0, 1.8)
    table["v(phase1)"] = square(toggles(retimed, phase_rise, 340e-12, every=2), 0.0, 1.8)
    table["v(phase2)"] = np.zeros(TIME.size)
    return table


def test_divider_delays_of_a_known_chain():
    found = parameters.divider_delays(divider_table(), 1.8, 2e-9, PERIOD)
    assert found["div2_ps"] == pytest.approx(160, abs=0.5)
    assert found["converter_ps"] == pytest.approx(140, abs=0.5)
    assert found["outbuf_ps"] == pytest.approx(115, abs=0.5)
    assert found["tspc_ps"] == pytest.approx(125, abs=0.5)
    assert found["retime_ps"] == pytest.approx(320, abs=0.5)


def test_a_retimer_that_never_moves_fails():
    table = divider_table()
    table["v(phase0)"] = np.zeros(TIME.size)
    table["v(phase1)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError, match="retimer"):
        parameters.divider_delays(table, 1.8, 2e-9, PERIOD)


def test_a_slow_retimer_is_read_from_its_own_div2_edge():
    found = parameters.divider_delays(divider_table(phase_rise=560e-12), 1.8, 2e-9, PERIOD)
    assert found["retime_ps"] == pytest.approx((560 + 340) / 2, abs=0.5)
