# Tracking logic constraints: clk_log at its shortest cycle, the reference at 127.5 MHz

# Clocks
#
# A sync request can cut one clk_log cycle short, and the retimer bench's
# shortest such cycle is above 8 ns at every corner, so 8 ns is the worst case.
create_clock -name clk_log -period 8.0 [get_ports clk_log]
create_clock -name ref_clk -period 7.843 [get_ports ref_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only through two-flop synchronizers, toggle handshakes and
# Gray words, so every path between them is cut.
set_clock_groups -asynchronous -group clk_log -group ref_clk

# Derate, 5% early and late on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Asynchronous inputs
#
# rst_n only reaches reset synchronizers. The SPI pins are oversampled by
# two-flop synchronizers on clk_log, with spi_sclk at most an eighth of
# clk_log, so spi_sclk is a data input here and never a clock.
set_false_path -from [get_ports {rst_n spi_sclk spi_csn spi_mosi}]

# Reference-domain inputs
#
# The detector decides at most 4 ns after the trimmed sample edge, which
# trails ref_buf by up to 0.6 ns. The divider phase is captured on ref_buf
# retimed by div2, within 1 ns of the edge.
set_input_delay -clock ref_clk -max 5.0 [get_ports early]
set_input_delay -clock ref_clk -min 0.3 [get_ports early]
set_input_delay -clock ref_clk -max 1.0 [get_ports {phase[*]}]
set_input_delay -clock ref_clk -min 0.2 [get_ports {phase[*]}]

# Reference-domain outputs
#
# The reference buffer retimes inj_en and inj_boost on the falling edge, and
# the sample trim must settle 1 ns before the rising edge after its change.
set_output_delay -clock ref_clk -clock_fall -max 1.0 [get_ports {inj_en inj_boost}]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {inj_en inj_boost}]
set_output_delay -clock ref_clk -max 1.0 [get_ports {trim[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {trim[*]}]

# Logic-domain outputs
#
# The codes, the sync request, the status pins and MISO go to blocks or pins
# that are not clocked by clk_log. A quarter of the cycle covers the kit
# buffers and wires on the way.
set_output_delay -clock clk_log -max 2.0 [get_ports {coarse[*] fine[*] sync_req lock fail spi_miso}]
set_output_delay -clock clk_log -min 0.0 [get_ports {coarse[*] fine[*] sync_req lock fail spi_miso}]
