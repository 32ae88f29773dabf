import numpy as np
import pytest

from turvane import stress
from turvane.measure import MeasureError

NETLIST = """
* two levels, a continuation line and a comment after a device
.subckt pair a b vdd vss
XM1 a b mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; switch
XM2 mid b
+ vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends pair
.subckt bank tp tn vdd vss
Xhalf tp tn vdd vss pair
XM3 tp tn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends bank
"""


def test_devices_follow_ports_and_inner_nodes():
    cells = stress.library(NETLIST)
    found = dict(stress.devices(cells, "Xb t_p t_n vdd vss bank"))
    assert found == {"xb.xhalf.xm1": ["t_p", "t_n", "xb.xhalf.mid", "vss"],
                     "xb.xhalf.xm2": ["xb.xhalf.mid", "t_n", "vdd", "vdd"],
                     "xb.xm3": ["t_p", "t_n", "vss", "vss"]}


def test_largest_pair_in_either_order():
    cells = stress.library(NETLIST)
    found = stress.devices(cells, "Xb t_p t_n vdd vss bank")
    time = np.linspace(0, 1, 5)
    table = {"t_p": 0.6 + 0.7 * np.sin(6 * time), "t_n": 0.6 - 0.7 * np.sin(6 * time), "vdd": np.full(5, 1.8),
             "vss": np.zeros(5), "xb.xhalf.mid": np.full(5, 1.2)}
    volts, device = stress.largest(table, found)
    expected = max(np.max(np.abs(table["t_p"] - table["t_n"])), np.max(np.abs(1.8 - table["t_n"])))
    assert volts == pytest.approx(expected)
    table["xb.xhalf.mid"] = np.full(5, -0.5)
    volts, device = stress.largest(table, found)
    assert volts == pytest.approx(2.3) and device == "xb.xhalf.xm2"


def test_missing_node_or_device_fails():
    cells = stress.library(NETLIST)
    found = stress.devices(cells, "Xb t_p t_n vdd vss bank")
    with pytest.raises(MeasureError, match="no saved voltage"):
        stress.largest({"t_p": np.zeros(3)}, found)
    with pytest.raises(MeasureError, match="no device"):
        stress.largest({}, [])
    with pytest.raises(MeasureError, match="ports"):
        stress.devices(cells, "Xb t_p t_n vdd bank")
    with pytest.raises(MeasureError, match="no .ends"):
        stress.library(".subckt open a b\nR1 a b 1k\n")


DECK = """Deck with a kit cell at the top and a cell of the project
.include "{cells}"
.include "{header}"
Vdd vdd 0 1.8
Xb t_p t_n vdd vss bank
Xr t_p vss vss sky130_fd_pr__res_high_po_0p35 l=4
.control
save all
.endc
.end
"""


def write_deck(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\nX1 d g s b hidden\n.ends\n")
    return DECK.format(cells=tmp_path / "cells.spice", header=tmp_path / "header.spice")


def test_whole_deck_takes_every_kit_device_through_its_includes(tmp_path):
    text = stress.expand(write_deck(tmp_path), skip=[tmp_path / "header.spice"])
    found = dict(stress.whole_deck(text))
    assert set(found) == {"xb.xhalf.xm1", "xb.xhalf.xm2", "xb.xhalf.xc1", "xb.xm3", "xr"}
    assert found["xb.xhalf.xc1"] == ["t_p", "t_n"]
    assert found["xr"] == ["t_p", "vss", "vss"]
    assert stress.nodes(found.items()) == ["t_n", "t_p", "vdd", "vss", "xb.xhalf.mid"]


def test_whole_deck_reads_a_two_terminal_device_in_either_order(tmp_path):
    deck = write_deck(tmp_path).replace("Xr t_p", "Xc t_p t_q sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nXr t_p")
    found = stress.whole_deck(stress.expand(deck, skip=[tmp_path / "header.spice"]))
    ramp = np.linspace(0, 1, 5)
    table = {"t_p": np.full(5, 0.6), "t_n": np.full(5, 0.6), "vdd": np.full(5, 1.8), "vss": np.zeros(5),
             "xb.xhalf.mid": np.full(5, 0.9), "t_q": 0.6 - 2.1 * ramp}
    assert stress.largest(table, found) == (pytest.approx(2.1), "xc")
    table["t_q"] = 0.6 + 1.9 * ramp[::-1]
    assert stress.largest(table, found) == (pytest.approx(1.9), "xc")
    table["t_q"] = np.full(5, 0.6)
    assert stress.largest(table, found) == (pytest.approx(1.2), "xb.xhalf.xm2")


def test_whole_deck_fails_without_a_device_or_an_include(tmp_path):
    with pytest.raises(MeasureError, match="no kit device"):
        stress.whole_deck("Deck\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="does not exist"):
        stress.expand(f'Deck\n.include "{tmp_path / "missing.spice"}"\n')
    with pytest.raises(MeasureError, match="no saved voltage"):
        found = stress.whole_deck(stress.expand(write_deck(tmp_path), skip=[tmp_path / "header.spice"]))
        stress.largest({"t_p": np.zeros(3)}, found)
