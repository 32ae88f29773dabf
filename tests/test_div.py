import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("div_bench", Path(__file__).resolve().parent.parent / "benches" / "div_post.py")
div = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(div)

VDD = 1.8


def square(t, frequency, delay=30e-12):
    """A rail-to-rail square wave with finite edges."""
    return VDD * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * frequency * (t - delay))))


MASTER_TAIL = "v(xdiv2.xmaster.tail)"
SLAVE_TAIL = "v(xdiv2.xslave.tail)"
MASTER_VDSAT = "@m.xdiv2.xmaster.xmtail.msky130_fd_pr__nfet_01v8[vdsat]"
SLAVE_VDSAT = "@m.xdiv2.xslave.xmtail.msky130_fd_pr__nfet_01v8[vdsat]"


def sweep_columns(fin, ratio=2.0, master_tail=0.35, slave_tail=0.35):
    """Columns of one sweep file: tank at fin, div2 at fin/ratio, div4 at half of div2, the lone TSPC halving.

    Each latch tail ripples by 50 mV at twice fin about its given mean, over a VDSAT of 0.2 V."""
    t = np.arange(0, 4e-9 + 32 / (0.75 * fin), 1 / (64 * fin))
    tank = 0.4 * np.sin(2 * np.pi * fin * t)
    div2 = np.sin(2 * np.pi * fin / ratio * t)
    clock = 0.75 * fin
    ripple = 0.05 * np.cos(4 * np.pi * fin * t)
    return t, {
        MASTER_TAIL: master_tail + ripple, SLAVE_TAIL: slave_tail + ripple,
        MASTER_VDSAT: np.full(t.shape, 0.2), SLAVE_VDSAT: np.full(t.shape, 0.2),
        "v(tank_p)": 0.6 + tank, "v(tank_n)": 0.6 - tank,
        "v(xdiv2.ck_p)": 1.0 + 0.9 * tank, "v(xdiv2.ck_n)": 1.0 - 0.9 * tank,
        "v(div2_p)": 1.56 + 0.23 * div2, "v(div2_n)": 1.56 - 0.23 * div2,
        "v(div2)": square(t, fin / ratio), "v(div4)": square(t, fin / ratio / 2),
        "v(clock)": square(t, clock), "v(tspc_q)": square(t, clock / 2),
        "i(vdd_cml)": np.full(t.shape, -0.9e-3), "v(vdd)": np.full(t.shape, VDD),
    }


def write_sweep(folder, label, t, columns):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    np.savetxt(folder / f"sweep_{label}", data, header=" ".join(names), comments="")


def test_halving_divides():
    t, columns = sweep_columns(4e9)
    tank = columns["v(tank_p)"] - columns["v(tank_n)"]
    assert div.divides(t, tank, columns["v(div2)"], 0.0, VDD / 2, rails=(0.36, 1.44))


@pytest.mark.parametrize("ratio", [1.0, 4.0])
def test_wrong_ratio_fails(ratio):
    t, columns = sweep_columns(4e9, ratio)
    tank = columns["v(tank_p)"] - columns["v(tank_n)"]
    assert not div.divides(t, tank, columns["v(div2)"], 0.0, VDD / 2)


def test_slipped_cycle_fails():
    t, columns = sweep_columns(4e9)
    tank = columns["v(tank_p)"] - columns["v(tank_n)"]
    # one input cycle lost halfway: the output's phase jumps by half a period
    slip = t > t[-1] / 2
    out = np.where(slip, square(t + 0.25e-9, 2e9), columns["v(div2)"])
    assert not div.divides(t, tank, out, 0.0, VDD / 2)


def test_runt_output_fails_rails():
    t, columns = sweep_columns(4e9)
    tank = columns["v(tank_p)"] - columns["v(tank_n)"]
    runt = 0.9 + 0.3 * (columns["v(div2)"] / VDD - 0.5)
    assert div.divides(t, tank, runt, 0.0, 0.9)
    assert not div.divides(t, tank, runt, 0.0, 0.9, rails=(0.36, 1.44))


def test_band_top_stops_at_first_failure():
    results = [(3e9, True), (4e9, True), (5e9, False), (6e9, True)]
    assert div.band_top(results) == 4e9
    assert div.band_top([(3e9, False), (4e9, True)]) == 0.0


def test_analyse_finds_the_band(tmp_path):
    for fin in (3.0, 4.0, 5.0, 6.0):
        # the divider stops halving above 5 GHz and follows its input instead
        t, columns = sweep_columns(fin * 1e9, 2.0 if fin <= 5.0 else 1.0)
        write_sweep(tmp_path, f"{fin:.2f}", t, columns)
    figures, _, _ = div.analyse(tmp_path)
    assert figures["cml_max_ghz"] == pytest.approx(5.0)
    assert figures["tspc_max_ghz"] == pytest.approx(4.5)
    assert figures["ck_bias_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["coupling_ratio"] == pytest.approx(0.9, abs=0.01)
    assert figures["div2_swing_v"] == pytest.approx(0.46, abs=0.01)
    assert figures["div_idd_ma"] == pytest.approx(0.9)


def test_rails_are_judged_against_the_supply_not_the_shaped_clock(tmp_path):
    for fin in (3.0, 4.0, 5.0, 6.0):
        t, columns = sweep_columns(fin * 1e9)
        if fin > 4.0:
            # a shaped clock and a divided output that both swing to only 70% of the supply
            columns["v(clock)"] = 0.7 * columns["v(clock)"]
            columns["v(div2)"] = 0.7 * columns["v(div2)"]
        write_sweep(tmp_path, f"{fin:.2f}", t, columns)
    figures, _, _ = div.analyse(tmp_path)
    assert figures["cml_max_ghz"] == pytest.approx(4.0)


def test_empty_folder_fails_clearly(tmp_path):
    with pytest.raises(div.MeasureError, match="no sweep_"):
        div.analyse(tmp_path)


def test_garbled_file_fails_clearly(tmp_path):
    t, columns = sweep_columns(4e9)
    write_sweep(tmp_path, "4.00", t, columns)
    (tmp_path / "sweep_3.00").write_text("time v(tank_p)\n1.0 abc\n")
    with pytest.raises(div.MeasureError, match="sweep_3.00"):
        div.analyse(tmp_path)


def test_missing_column_fails_clearly(tmp_path):
    t, columns = sweep_columns(4e9)
    del columns["v(div4)"]
    write_sweep(tmp_path, "4.00", t, columns)
    with pytest.raises(div.MeasureError, match=r"v\(div4\)"):
        div.analyse(tmp_path)


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert div.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_tail_margin_known_answer():
    t, columns = sweep_columns(4e9, master_tail=0.35, slave_tail=0.45)
    smallest, mean = div.tail_margin(t, columns)
    # 0.35 V less 50 mV of ripple, over 0.2 V of VDSAT
    assert smallest == pytest.approx(0.10, abs=2e-3)
    assert mean == pytest.approx(0.15, abs=2e-3)


@pytest.mark.parametrize("master, slave", [(0.30, 0.40), (0.40, 0.30)])
def test_tail_margin_takes_the_worse_latch(master, slave):
    t, columns = sweep_columns(4e9, master_tail=master, slave_tail=slave)
    smallest, mean = div.tail_margin(t, columns)
    assert smallest == pytest.approx(0.05, abs=2e-3)
    assert mean == pytest.approx(0.10, abs=2e-3)


def test_tail_in_triode_reads_negative():
    t, columns = sweep_columns(4e9, master_tail=0.18, slave_tail=0.18)
    smallest, _ = div.tail_margin(t, columns)
    assert smallest == pytest.approx(-0.07, abs=2e-3)


def test_latch_margin_is_the_worst_step_inside_the_band(tmp_path):
    tails = {3.0: 0.40, 4.0: 0.32, 4.5: 0.36, 6.0: 0.20}
    for fin, tail in tails.items():
        t, columns = sweep_columns(fin * 1e9, master_tail=tail, slave_tail=tail + 0.05)
        write_sweep(tmp_path, f"{fin:.2f}", t, columns)
    figures, _, _ = div.analyse(tmp_path)
    # 6 GHz lies above the tank's band, so its worse tail is left out
    assert figures["latch_margin_mv"] == pytest.approx(70, abs=2)
    assert figures["latch_mean_margin_mv"] == pytest.approx(120, abs=2)


def test_missing_tail_column_fails_clearly(tmp_path):
    t, columns = sweep_columns(4e9)
    del columns[SLAVE_VDSAT]
    write_sweep(tmp_path, "4.00", t, columns)
    with pytest.raises(div.MeasureError, match="vdsat"):
        div.analyse(tmp_path)


def test_unreadable_tail_margin_fails():
    t, columns = sweep_columns(4e9)
    columns[MASTER_VDSAT][-5] = np.nan
    with pytest.raises(div.MeasureError, match="master"):
        div.tail_margin(t, columns)

