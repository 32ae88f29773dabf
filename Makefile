# Turvane build and test entry points
CORNER ?= tt
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build logic logic-test logic-bench logic-bench-build model-test test pytest loop osc inj trim div bias signoff clean

build: logic

logic:
	$(MAKE) -C rtl cosim

logic-test:
	$(MAKE) -C rtl lint tb reset

model-test:
	$(MAKE) -C model run

# The logic bench: every case of tb/tvn_logic_bench.sv on the block models, one after another.
# Loops are unrolled only up to 8 passes, because the code-table sweeps took minutes to unroll.
LOGIC_BENCH := build/logic_bench/Vtvn_logic_bench
LOGIC_BENCH_SOURCES := $(shell cat rtl/files.f) $(filter-out %_tb.sv,$(shell cat model/files.f)) \
  tb/tvn_logic_bench_cases.sv tb/tvn_logic_bench.sv

$(LOGIC_BENCH): $(LOGIC_BENCH_SOURCES) model/tvn_exit.cpp
	verilator --binary --timing --unroll-count 8 -j 2 -Wall -Wno-DECLFILENAME -Wno-ZERODLY \
	  -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET --timescale 1ps/1fs --top-module tvn_logic_bench \
	  --Mdir build/logic_bench -o Vtvn_logic_bench $(LOGIC_BENCH_SOURCES) model/tvn_exit.cpp

logic-bench-build: $(LOGIC_BENCH)

logic-bench: $(LOGIC_BENCH)
	$(LOGIC_BENCH) $(LOGIC_BENCH_ARGS)

test: pytest logic-test model-test

pytest:
	$(PYTHON) -m pytest -q tests

# main job: the transistor loop at one corner
loop:
	signoff sim signoff/turvane.toml loop --corner $(CORNER)

osc inj trim div bias:
	signoff sim signoff/turvane.toml $@ --corner $(CORNER)

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
