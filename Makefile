# Turvane build and test entry points
CORNER ?= tt
PYTHON ?= python3
# the Python that has the klayout module
PYTHON_EXE ?= $(PYTHON)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build logic logic-test logic-bench logic-bench-build model-test test pytest loop loop-cases osc osc_mono inj spur trim div bias model noise finestep layout merged pictures signoff datasheet clean

build: logic layout merged

logic:
	$(MAKE) -C rtl cosim

logic-test:
	$(MAKE) -C rtl lint tb reset

model-test:
	$(MAKE) -C model run

# The logic bench: every case of tb/tvn_logic_bench.sv on the block models, one after another.
# Loops are unrolled only up to 8 passes, because the code-table sweeps took minutes to unroll.
# The model bench builds its own copy in its run folder, with the corner's figures as -G overrides
# in LOGIC_BENCH_FLAGS.
LOGIC_BENCH_DIR ?= build/logic_bench
LOGIC_BENCH_FLAGS ?=
LOGIC_BENCH := $(LOGIC_BENCH_DIR)/Vtvn_logic_bench
LOGIC_BENCH_SOURCES := $(shell cat rtl/files.f) $(filter-out %_tb.sv,$(shell cat model/files.f)) \
  tb/tvn_logic_bench_cases.sv tb/tvn_logic_bench.sv

$(LOGIC_BENCH): $(LOGIC_BENCH_SOURCES) model/tvn_exit.cpp
	mkdir -p $(dir $(LOGIC_BENCH))
	verilator --binary --timing --unroll-count 8 -j 2 -Wall -Wno-DECLFILENAME -Wno-ZERODLY \
	  -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET --timescale 1ps/1fs --top-module tvn_logic_bench \
	  --Mdir $(LOGIC_BENCH_DIR) -o Vtvn_logic_bench $(LOGIC_BENCH_FLAGS) $(LOGIC_BENCH_SOURCES) model/tvn_exit.cpp

logic-bench-build: $(LOGIC_BENCH)

logic-bench: $(LOGIC_BENCH)
	$(LOGIC_BENCH) $(LOGIC_BENCH_ARGS)

test: pytest logic-test model-test

pytest:
	$(PYTHON) -m pytest -q tests

# main job: the transistor loop at one corner
loop:
	signoff sim signoff/turvane.toml loop --corner $(CORNER)

osc inj spur trim div bias model noise:
	signoff sim signoff/turvane.toml $@ --corner $(CORNER)

# the fine sweep with the three mismatch samples of its row
osc_mono:
	signoff sim signoff/turvane.toml $@ --corner $(CORNER) --samples 3

# Both settling starts at every corner, and the loop at 122.5 and 127.5 MHz at tt
# Each case is a whole loop bench of 30 to 40 minutes with up to TURVANE_JOBS ngspice runs, so make -j2
# with TURVANE_JOBS=3 keeps within 8 cores. A failed case is recorded as well.
LOOP_CASES_DIR := build/loop_cases
LOOP_CASES := tt_early tt_late ss_hot_early ss_hot_late ff_cold_early ff_cold_late tt_early_122.5MHz tt_early_127.5MHz

define loop_case
$(LOOP_CASES_DIR)/$(1).txt:
	mkdir -p $(LOOP_CASES_DIR)
	TURVANE_LOOP_START=$(3) TURVANE_F_REF=$(4) signoff sim signoff/turvane.toml loop --corner $(2) \
	  --out $(LOOP_CASES_DIR)/$(1) > $(LOOP_CASES_DIR)/$(1).log 2>&1; \
	  status=$$$$?; { echo "$(1): corner $(2), start $(3), reference $(4) Hz, revision $$$$(git rev-parse --short HEAD), signoff sim exit $$$$status"; \
	  grep -h ' = ' $(LOOP_CASES_DIR)/$(1)/spec/loop/$(2)/command.log; \
	  grep -h 'loop bench failed\|largest terminal voltage' $(LOOP_CASES_DIR)/$(1)/spec/loop/$(2)/command.log \
	  $(LOOP_CASES_DIR)/$(1).log; echo; } > $$@
endef

$(eval $(call loop_case,tt_early,tt,early,125e6))
$(eval $(call loop_case,tt_late,tt,late,125e6))
$(eval $(call loop_case,ss_hot_early,ss_hot,early,125e6))
$(eval $(call loop_case,ss_hot_late,ss_hot,late,125e6))
$(eval $(call loop_case,ff_cold_early,ff_cold,early,125e6))
$(eval $(call loop_case,ff_cold_late,ff_cold,late,125e6))
$(eval $(call loop_case,tt_early_122.5MHz,tt,early,122.5e6))
$(eval $(call loop_case,tt_early_127.5MHz,tt,early,127.5e6))

loop-cases: $(LOOP_CASES:%=$(LOOP_CASES_DIR)/%.txt)
	{ echo "# Loop bench cases, written by make loop-cases (schematic)"; echo; cat $^; } > doc/loop_cases.txt
	grep -H '^locked = ' $^

# The noise bench's recorded code sequences: 20 ms of LOCKED at each corner on the model with the real
# logic, at constant conditions and with a drifting sample path, about 2,500 CPU-seconds a case, which is
# too long for CI. Each corner runs its two cases side by side, so make -j3 finestep takes six cores.
FINESTEP_DIR ?= build/finestep
FINESTEP_CORNERS ?= tt ss_hot ff_cold
FINESTEP_FLAGS ?=

finestep: $(FINESTEP_CORNERS:%=finestep-%)

finestep-%:
	$(PYTHON) tools/finestep.py $* --folder $(FINESTEP_DIR)/$* --out doc/finestep_$*.txt $(FINESTEP_FLAGS)

# drawn banks, from the kit's device generators in Magic
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BANKS := tvn_bank_coarse tvn_bank_fine

layout: $(BANKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/bank.tcl cells/%.spice
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# The netlist that signoff simulates for each bank: Magic's extraction of the flattened layout, with
# every capacitance kept and each bit's parallel switches merged into one device.
merged: $(BANKS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/merged.tcl
	mkdir -p build/merged
	rm -f $@
	cd build/merged && BANK=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/merged.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# pictures of the drawn banks for the documents
pictures: layout
	for bank in $(BANKS); do $(PYTHON_EXE) doc/plot_bank.py build/layout/$$bank.gds doc/$$bank.png || exit 1; done

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# The datasheet's results tables and plots, from the run folders of a whole sign-off run (by default the
# ones that make signoff leaves). RUN_DATE is the date of that run and REVISION the commit it ran on.
# EXTRACTED lists the benches that simulated the drawn banks' extraction.
SIGNOFF_OUT ?= build/signoff
REVISION ?= $(shell git rev-parse --short HEAD)
RUN_DATE ?=
EXTRACTED ?=
LOOP_CORNER ?= tt
DATASHEET_CORNERS := tt ss_hot ff_cold
DATASHEET_RUNS := $(SIGNOFF_OUT)/turvane $(SIGNOFF_OUT)/tvn_bank_coarse $(SIGNOFF_OUT)/tvn_bank_fine
TURVANE_RUNS := $(SIGNOFF_OUT)/turvane/spec

datasheet: pictures
	@test -n "$(RUN_DATE)" || { echo "make datasheet needs RUN_DATE, the date of the sign-off run"; exit 1; }
	$(PYTHON) tools/make_datasheet_tables.py $(DATASHEET_RUNS) --revision $(REVISION) --date $(RUN_DATE) \
	  $(EXTRACTED:%=--extracted %) --out doc/datasheet_results.rst
	$(PYTHON) doc/plot_tuning.py $(foreach corner,$(DATASHEET_CORNERS),$(corner)=$(TURVANE_RUNS)/osc/$(corner)) \
	  doc/datasheet_tuning.png \
	  --title "osc bench, sign-off run of $(REVISION) ($(RUN_DATE)), $(if $(filter osc,$(EXTRACTED)),extracted,schematic) banks"
	$(PYTHON) doc/plot_lock.py $(TURVANE_RUNS)/loop/$(LOOP_CORNER)/loop doc/datasheet_lock.png \
	  --title "loop bench settling run at $(LOOP_CORNER), sign-off run of $(REVISION) ($(RUN_DATE)), $(if $(filter loop,$(EXTRACTED)),extracted,schematic) banks"
	$(PYTHON) doc/plot_blocks.py doc/datasheet_blocks.png

clean:
	rm -rf build
