from pathlib import Path

import pytest

from turvane import logic_power, logic_trace

TRACE = Path(__file__).resolve().parent.parent / "build" / "power_trace" / "logic_trace.vcd"

# clk_log at 16 ns and ref_clk at 8 ns, early high from 10 to 30 ns, a two-bit phase counting on ref_clk
DUMP = """$timescale 1ps $end
$scope module top $end
$scope module xlogic $end
$var wire 1 ! clk_log $end
$var wire 1 " ref_clk $end
$var wire 1 # early $end
$var wire 2 $ phase [1:0] $end
$var wire 1 ' rst_n $end
$var wire 1 ( spi_sclk $end
$var wire 1 ) spi_csn $end
$var wire 1 * spi_mosi $end
$scope module u_control $end
$var wire 3 % state [2:0] $end
$upscope $end
$upscope $end
$var wire 1 & outside $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
0#
b00 $
b011 %
0&
1'
0(
1)
0*
$end
#4000
1"
b01 $
#8000
1!
0"
#10000
1#
#12000
1"
b10 $
b100 %
#16000
0!
0"
#20000
1"
b11 $
#24000
1!
0"
#28000
1"
b00 $
#30000
0#
#32000
0!
0"
#40000
"""


def signals():
    return logic_trace.read(DUMP, "top.xlogic")


def test_read_keeps_the_scope_and_its_children_only():
    found = signals()
    assert sorted(found) == ["clk_log", "early", "phase", "ref_clk", "rst_n", "spi_csn", "spi_mosi", "spi_sclk",
                             "u_control.state"]
    assert found["phase"].width == 2
    assert found["u_control.state"].at(11e-9) == 3
    assert found["u_control.state"].at(12e-9) == 4


def test_locked_since_and_duration():
    assert logic_trace.locked_since(signals()) == pytest.approx(12e-9)
    assert logic_trace.duration(DUMP) == pytest.approx(40e-9)


def test_a_dump_not_ending_in_locked_fails():
    with pytest.raises(logic_trace.TraceError):
        logic_trace.locked_since(logic_trace.read(DUMP.replace("b100 %", "b010 %"), "top.xlogic"))


def test_quiet_start_finds_both_clocks_low():
    found = signals()
    start = logic_trace.quiet_start(found, 0.0, 1e-9)
    assert found["clk_log"].at(start) == 0 and found["ref_clk"].at(start) == 0
    assert start == pytest.approx(2e-9)
    # after 17 ns the next stretch with both low is 16 to 20 ns, and after its middle there is none
    assert logic_trace.quiet_start(found, 17e-9, 1e-9) == pytest.approx(18e-9)
    with pytest.raises(logic_trace.TraceError):
        logic_trace.quiet_start(found, 19e-9, 1e-9)
    with pytest.raises(logic_trace.TraceError):
        logic_trace.quiet_start(found, 0.0, 2.5e-9)


@pytest.mark.parametrize("text", ["", DUMP.replace("$timescale 1ps $end", ""), DUMP.replace("$enddefinitions", ""),
                                  DUMP.replace("b011 %", "q011 %")])
def test_a_garbled_dump_fails(text):
    with pytest.raises(logic_trace.TraceError):
        logic_trace.read(text, "top.xlogic")


def test_a_missing_scope_fails():
    with pytest.raises(logic_trace.TraceError):
        logic_trace.read(DUMP, "top.nothing")


def test_written_case_reads_back_from_its_start():
    found = signals()
    text = logic_trace.write(found, 8e-9, 40e-9, sorted(found), "test")
    again = logic_trace.read(text, "tvn_logic")
    assert logic_trace.duration(text) == pytest.approx(32e-9)
    assert again["clk_log"].at(0.0) == 1
    assert again["u_control.state"].at(0.0) == 3
    assert again["u_control.state"].at(4e-9) == 4
    assert again["early"].at(2e-9) == 1 and again["early"].at(22e-9) == 0


def test_bit_activity_counts_transitions_and_time_high():
    found = signals()
    assert logic_power.bit_activity(found["early"], 0, 40e-9) == (2, pytest.approx(0.5))
    assert logic_power.bit_activity(found["clk_log"], 0, 40e-9) == (4, pytest.approx(0.4))
    # phase counts 1, 2, 3, 0 on ref_clk: bit 0 toggles at every step, bit 1 at every second
    assert logic_power.bit_activity(found["phase"], 0, 40e-9)[0] == 4
    assert logic_power.bit_activity(found["phase"], 1, 40e-9)[0] == 2


def test_bit_activity_stops_at_the_window():
    found = signals()
    assert logic_power.bit_activity(found["early"], 0, 20e-9) == (1, pytest.approx(0.5))


NETLIST = r"""
  sky130_fd_sc_hd__dfrtp_1 \u_control.state[2]$_DFF_PN0_  (
    .CLK(clk_log),
  sky130_fd_sc_hd__dfrtn_1 \u_control.state[0]$_DFF_NN0_  (
  sky130_fd_sc_hd__nand2_1 _123_ (
  sky130_fd_sc_hd__dfstp_2 early_q (
"""


def test_flops_name_their_registers():
    assert logic_power.flops(NETLIST) == [("u_control.state[2]$_DFF_PN0_", "u_control.state", 2),
                                          ("u_control.state[0]$_DFF_NN0_", "u_control.state", 0),
                                          ("early_q", "early_q", 0)]


def test_a_netlist_without_flops_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.flops("sky130_fd_sc_hd__nand2_1 _1_ (")


def test_annotations_give_activity_per_clock_period():
    found = signals()
    lines = logic_power.annotations(found, [("u_control.state[2]$_DFF_PN0_", "u_control.state", 2)], 40e-9, 16e-9)
    # one transition of bit 2 in 40 ns is 0.4 a 16 ns period, high 28 of 40 ns
    assert "get_pins {u_control.state[2]$_DFF_PN0_/Q}] -activity 0.4 -clock clk_log -duty 0.7" in lines


def test_annotations_need_every_register_and_input():
    found = signals()
    with pytest.raises(logic_power.PowerError, match="u_control.count"):
        logic_power.annotations(found, [("x", "u_control.count", 0)], 40e-9, 16e-9)
    with pytest.raises(logic_power.PowerError):
        logic_power.annotations(found, [("x", "u_control.state", 3)], 40e-9, 16e-9)


REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
Sequential           2.0e-03 5.0e-05 8.0e-09 2.05e-03  77.2%
Total                2.5e-03 3.5e-04 2.0e-08 2.85e-03 100.0%
Net clk_log
 Pin capacitance: 0.873145-0.957576
 Wire capacitance: 0.000000
Net early
 Pin capacitance: 0.004
"""


def test_read_report_takes_the_total_line_and_the_larger_capacitance():
    figures, capacitance = logic_power.read_report(REPORT)
    assert figures["total"] == pytest.approx(2.85e-3)
    assert figures["leakage"] == pytest.approx(2.0e-8)
    assert capacitance == {"clk_log": pytest.approx(0.957576), "early": pytest.approx(0.004)}


@pytest.mark.parametrize("text", ["", REPORT.replace("Total  ", "Totals "), REPORT.replace("2.85e-03", "n/a")])
def test_a_report_without_a_readable_total_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.read_report(text)


def test_port_switching_is_half_c_v_squared_a_transition():
    # 1 pF toggling 125e6 times a second at 1.8 V: 0.2025 mW
    assert logic_power.port_switching({"clk_log": 1.0}, {"clk_log": 125e6}, 1.8) == pytest.approx(2.025e-4)
    with pytest.raises(logic_power.PowerError):
        logic_power.port_switching({"clk_log": 1.0}, {"clk_log": 125e6, "early": 1e6}, 1.8)


def test_the_built_trace_is_a_locked_gating_period():
    # made by make build (make power-trace); a missing trace fails here
    assert TRACE.is_file(), f"{TRACE} is missing: run make build"
    text = TRACE.read_text()
    found = logic_trace.read(text, "tvn_logic")
    assert logic_trace.duration(text) == pytest.approx(2048e-9)
    assert found["u_control.state"].at(0.0) == logic_trace.LOCKED
    assert logic_trace.steady(found, "u_control.state", 0.0, 2048e-9) == logic_trace.LOCKED
    assert logic_trace.steady(found, "spi_csn", 0.0, 2048e-9) == 1
    # 128 logic cycles and 256 reference cycles
    assert len(found["clk_log"].edges()) == 128
    assert len(found["ref_clk"].edges()) == 256
