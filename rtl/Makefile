# Logic lint, testbenches and d_cosim builds (make -C rtl <target>)

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD   := $(ROOT)/build/logic
COSIM   := $(ROOT)/build/cosim
SOURCES := $(addprefix $(ROOT)/,$(shell cat $(ROOT)/rtl/files.f))
WRAPPER := $(ROOT)/rtl/cosim/tvn_logic_cosim.sv

.PHONY: all lint tb reset cosim clean

all: lint tb reset cosim

lint:
	verilator --lint-only -Wall --top-module tvn_logic $(SOURCES)
	verilator --lint-only -Wall --timescale 1ps/1ps --top-module tvn_logic_cosim $(SOURCES) $(WRAPPER)

# Self-checking testbench, last line "N passed, M failed"
tb: $(BUILD)/tb/tvn_logic_tb
	$(BUILD)/tb/tvn_logic_tb

$(BUILD)/tb/tvn_logic_tb: $(SOURCES) $(ROOT)/tb/tvn_logic_tb.sv
	mkdir -p $(BUILD)
	verilator --binary --timing -j 2 --no-sched-zero-delay --timescale 1ps/1ps \
	  --top-module tvn_logic_tb --Mdir $(BUILD)/tb -o tvn_logic_tb \
	  $(SOURCES) $(ROOT)/tb/tvn_logic_tb.sv

# Reset test in Icarus, prints reset_unknown
reset: $(SOURCES) $(ROOT)/tb/tvn_logic_reset_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s tvn_logic_reset_tb -o $(BUILD)/tvn_logic_reset_tb.vvp \
	  $(SOURCES) $(ROOT)/tb/tvn_logic_reset_tb.sv
	vvp -n $(BUILD)/tvn_logic_reset_tb.vvp

cosim: $(COSIM)/tvn_logic_cosim.vvp $(COSIM)/tvn_logic_cosim.so

$(COSIM)/tvn_logic_cosim.vvp: $(SOURCES) $(WRAPPER)
	mkdir -p $(COSIM)
	iverilog -g2012 -s tvn_logic_cosim -o $@ $(SOURCES) $(WRAPPER)

# vlnggen names its library after the last .v file and builds in the current
# directory, so we build in build/cosim from a .v link to the wrapper. It
# exits 0 when Verilator fails, so the library is checked afterwards.
$(COSIM)/tvn_logic_cosim.so: $(SOURCES) $(WRAPPER)
	mkdir -p $(COSIM)
	rm -rf $@ $(COSIM)/tvn_logic_cosim_obj_dir
	cd $(COSIM) && ln -sf $(WRAPPER) tvn_logic_cosim.v && \
	  ngspice vlnggen -- --top-module tvn_logic_cosim --timescale 1ps/1ps \
	  $(SOURCES) tvn_logic_cosim.v
	test -f $@

clean:
	rm -rf $(BUILD) $(COSIM)
