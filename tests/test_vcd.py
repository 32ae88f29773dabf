from pathlib import Path

import pytest

from turvane import spice, vcd

DECK = Path(__file__).parent / "cases" / "eprvcd_two_bits.sp"


@pytest.fixture(scope="module")
def dump(tmp_path_factory):
    """The change dump that ngspice writes for the two-bit deck."""
    folder = tmp_path_factory.mktemp("vcd")
    spice.run(DECK.read_text(), folder, "two_bits")
    return (folder / "two_bits.vcd").read_text()


def test_changes_and_times(dump):
    changes = vcd.read(dump)
    assert changes["da"][:3] == [(0.0, "0"), (pytest.approx(1.008e-9), "1"), (pytest.approx(3.018e-9), "0")]
    assert changes["db"][1] == (pytest.approx(2.008e-9), "1")


def test_bus_orders_bits_most_significant_first(dump):
    changes = vcd.read(dump)
    times, values = vcd.bus(changes, ["db", "da"])
    assert values[:4] == [0, 1, 3, 2]
    assert times[1] == pytest.approx(1.008e-9)
    times, values = vcd.bus(changes, ["da", "db"])
    assert values[:4] == [0, 2, 3, 1]


def test_bus_skips_changes_before_a_time(dump):
    changes = vcd.read(dump)
    times, _ = vcd.bus(changes, ["da"], at_least=4e-9)
    assert times[0] == pytest.approx(5.008e-9)


def test_garbled_dumps_fail(dump):
    text = dump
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
