# Logic power in LOCKED at tt from the kit's Liberty, with the recorded trace's activity
read_liberty $::env(TURVANE_LIBERTY)
read_verilog $::env(TURVANE_NETLIST)
link_design tvn_logic

# clocks at their rates in LOCKED
create_clock -name clk_log -period 16 [get_ports clk_log]
create_clock -name ref_clk -period 8 [get_ports ref_clk]
set_clock_groups -asynchronous -group clk_log -group ref_clk

# outputs: a kit buffer and the top netlist's wire estimate each
set buffer [get_lib_pins sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__buf_2/A]
set pin_pf [get_property $buffer capacitance]
set_load [expr {$pin_pf + 0.012}] [get_ports {coarse* fine*}]
set_load [expr {$pin_pf + 0.006}] [get_ports {trim* inj_en inj_boost sync_req lock fail spi_miso}]

source $::env(TURVANE_ACTIVITY)
report_power -digits 6

# input nets, whose pins no cell of the netlist charges
foreach port [get_ports -filter "direction == input" *] {
  report_net -digits 6 [get_full_name $port]
}
