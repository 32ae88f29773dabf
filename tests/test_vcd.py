from pathlib import Path

import pytest

from turvane import vcd

CASE = Path(__file__).parent / "cases" / "eprvcd_two_bits.vcd"


def test_changes_and_times():
    changes = vcd.read(CASE.read_text())
    assert changes["da"][:3] == [(0.0, "0"), (pytest.approx(1.008e-9), "1"), (pytest.approx(3.018e-9), "0")]
    assert changes["db"][1] == (pytest.approx(2.008e-9), "1")


def test_bus_orders_bits_most_significant_first():
    changes = vcd.read(CASE.read_text())
    times, values = vcd.bus(changes, ["db", "da"])
    assert values[:4] == [0, 1, 3, 2]
    assert times[1] == pytest.approx(1.008e-9)
    times, values = vcd.bus(changes, ["da", "db"])
    assert values[:4] == [0, 2, 3, 1]


def test_bus_skips_changes_before_a_time():
    changes = vcd.read(CASE.read_text())
    times, _ = vcd.bus(changes, ["da"], at_least=4e-9)
    assert times[0] == pytest.approx(5.008e-9)


def test_garbled_dumps_fail():
    text = CASE.read_text()
    with pytest.raises(vcd.VcdError, match="timescale"):
        vcd.read(text.replace("$timescale 1 fs $end", ""))
    with pytest.raises(vcd.VcdError, match="undeclared"):
        vcd.read(text + "\n#99999999\n1?\n")
    with pytest.raises(vcd.VcdError, match="unreadable"):
        vcd.read(text + "\n#99999999\nhello\n")
    with pytest.raises(vcd.VcdError, match="lacks"):
        vcd.bus(vcd.read(text), ["dc"])
    with pytest.raises(vcd.VcdError, match="unknown"):
        vcd.bus(vcd.read(text.replace("0!\n0\"\n$end", "x!\n0\"\n$end", 1)), ["da"])
