# Closed-loop model testbench with the tracking logic, in Verilator

ROOT      := $(abspath ..)
BUILD     := $(ROOT)/build/model
BENCH     := $(BUILD)/Vtvn_ilcm_model_tb
VERILATOR ?= verilator
VFLAGS    ?=
SOURCES   := $(shell cat $(ROOT)/rtl/files.f $(ROOT)/model/files.f)

# The models update state with blocking assignments inside edge processes on purpose, so the
# style warnings meant for synthesisable logic are off.
LINT := -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET

.PHONY: run build icarus clean

run: $(BENCH)
	$(BENCH)

build: $(BENCH)

$(BENCH): $(addprefix $(ROOT)/,$(SOURCES)) $(ROOT)/rtl/files.f files.f tvn_exit.cpp
	cd $(ROOT) && $(VERILATOR) --binary --timing -j 2 $(LINT) --timescale 1ps/1fs \
	  --top-module tvn_ilcm_model_tb --Mdir $(BUILD) -o $(notdir $(BENCH)) $(VFLAGS) \
	  -f rtl/files.f -f model/files.f model/tvn_exit.cpp

# the same testbench in Icarus
icarus:
	mkdir -p $(BUILD)
	cd $(ROOT) && iverilog -g2012 -s tvn_ilcm_model_tb -o $(BUILD)/tvn_ilcm_model_tb.vvp $(SOURCES)
	vvp -n $(BUILD)/tvn_ilcm_model_tb.vvp

clean:
	rm -rf $(BUILD)
